* macro harness

* A long run goes in segments (scripts/long_run.py): each restarts at tshift from the node voltages
* that an earlier segment held there, runs for lseg at most, and every source is shifted by tshift.
* The defaults run the deck whole from 0 V.
.param tshift=0 lseg=1 restart=0

* supplies and references ramp up together from 0 V
.param tramp=0.5u
VDDA vdda 0 pwl({-tshift} 0 {tramp-tshift} {vdd})
VDDD vddd 0 pwl({-tshift} 0 {tramp-tshift} {vddd})
VBENCH vbench 0 pwl({-tshift} 0 {tramp-tshift} {vdd})
VCMS vcm_src 0 pwl({-tshift} 0 {tramp-tshift} {vdd/2})
VRPS vrp_src 0 pwl({-tshift} 0 {tramp-tshift} {vdd/2+0.6})
VRNS vrn_src 0 pwl({-tshift} 0 {tramp-tshift} {vdd/2-0.6})

* reference and common-mode buffers, 20 Ohm out with local decoupling
* The common-mode buffer has 2 Ohm: with 20 Ohm, runs stopped with 'timestep too small' at node vcm.
RCM vcm_src vcm 2
CCM vcm 0 50p
RRP vrp_src vrp 20
CRP vrp 0 50p
RRN vrn_src vrn 20
CRN vrn 0 50p

* bias current into the macro
IBIAS vbench ibias 10u

* 6 MHz clock with 2 ns edges through 50 Ohm
VCLK clk_src 0 pulse(0 {vdd} {0.8u-tshift} 2n 2n 81.33n 166.667n)
RCLK clk_src clk 50

* trim code 32
RT0 trim0 0 1k
RT1 trim1 0 1k
RT2 trim2 0 1k
RT3 trim3 0 1k
RT4 trim4 0 1k
RT5 trim5 vbench 1k

* macro
XDUT vdda 0 vddd vin vcm vrp vrn ibias clk trim0 trim1 trim2 trim3 trim4 trim5
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 clkd
+ trident

* output loads of the logic's inputs
* Each T feeds the ones count: an sg13g2_xor2_1 input, pin A 5.745 fF in sg13g2_stdcell_typ_1p20V_25C.lib,
* plus 15 fF of wire. CLKD clocks the registers: an sg13g2_dfrbp_1 input, pin CLK 2.796 fF in the same
* Liberty, plus 15 fF of wire.
CL0 t0 0 20.75f
CL1 t1 0 20.75f
CL2 t2 0 20.75f
CL3 t3 0 20.75f
CL4 t4 0 20.75f
CL5 t5 0 20.75f
CL6 t6 0 20.75f
CL7 t7 0 20.75f
CL8 t8 0 20.75f
CL9 t9 0 20.75f
CL10 t10 0 20.75f
CL11 t11 0 20.75f
CL12 t12 0 20.75f
CL13 t13 0 20.75f
CL14 t14 0 20.75f
CL15 t15 0 20.75f
CL16 t16 0 20.75f
CL17 t17 0 20.75f
CL18 t18 0 20.75f
CL19 t19 0 20.75f
CL20 t20 0 20.75f
CL21 t21 0 20.75f
CL22 t22 0 20.75f
CL23 t23 0 20.75f
CL24 t24 0 20.75f
CL25 t25 0 20.75f
CL26 t26 0 20.75f
CL27 t27 0 20.75f
CL28 t28 0 20.75f
CL29 t29 0 20.75f
CL30 t30 0 20.75f
CLD clkd 0 17.8f

* logic reset, released once the phases run; a segment that restarts later loads the logic's registers instead
* The logic itself is included by the benches that read it (benches/logic_cosim.inc).
VRST rst 0 pwl({-tshift} 0 {2u-tshift} 0 {2.002u-tshift} {vddd})
