* macro harness

* supplies and references ramp up together from 0 V
.param tramp=0.5u
VDDA vdda 0 pwl(0 0 {tramp} {vdd})
VDDD vddd 0 pwl(0 0 {tramp} {vddd})
VBENCH vbench 0 pwl(0 0 {tramp} {vdd})
VCMS vcm_src 0 pwl(0 0 {tramp} {vdd/2})
VRPS vrp_src 0 pwl(0 0 {tramp} {vdd/2+0.6})
VRNS vrn_src 0 pwl(0 0 {tramp} {vdd/2-0.6})

* reference and common-mode buffers, 20 Ohm out with local decoupling
RCM vcm_src vcm 20
CCM vcm 0 50p
RRP vrp_src vrp 20
CRP vrp 0 50p
RRN vrn_src vrn 20
CRN vrn 0 50p

* bias current into the macro
IBIAS vbench ibias 10u

* 6 MHz clock with 2 ns edges through 50 Ohm
VCLK clk_src 0 pulse(0 {vdd} 0.8u 2n 2n 81.33n 166.667n)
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
CL0 t0 0 5f
CL1 t1 0 5f
CL2 t2 0 5f
CL3 t3 0 5f
CL4 t4 0 5f
CL5 t5 0 5f
CL6 t6 0 5f
CL7 t7 0 5f
CL8 t8 0 5f
CL9 t9 0 5f
CL10 t10 0 5f
CL11 t11 0 5f
CL12 t12 0 5f
CL13 t13 0 5f
CL14 t14 0 5f
CL15 t15 0 5f
CL16 t16 0 5f
CL17 t17 0 5f
CL18 t18 0 5f
CL19 t19 0 5f
CL20 t20 0 5f
CL21 t21 0 5f
CL22 t22 0 5f
CL23 t23 0 5f
CL24 t24 0 5f
CL25 t25 0 5f
CL26 t26 0 5f
CL27 t27 0 5f
CL28 t28 0 5f
CL29 t29 0 5f
CL30 t30 0 5f
CLD clkd 0 5f

* logic reset, released once the phases run
VRST rst 0 pwl(0 0 2u 0 2.002u {vddd})

* logic: ones count and modulo differentiator in Icarus
ATHERM [rst clkd t30 t29 t28 t27 t26 t25 t24 t23 t22 t21 t20 t19 t18 t17 t16 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0]
+ [drst dclk d30 d29 d28 d27 d26 d25 d24 d23 d22 d21 d20 d19 d18 d17 d16 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] tologic
.model tologic adc_bridge in_low={0.45*vddd} in_high={0.55*vddd} rise_delay=1p fall_delay=1p
ALOGIC [drst dclk d30 d29 d28 d27 d26 d25 d24 d23 d22 d21 d20 d19 d18 d17 d16 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0]
+ [dovr dy5 dy4 dy3 dy2 dy1 dy0] logic
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trident_cosim.vvp"]
AOUT [dovr dy5 dy4 dy3 dy2 dy1 dy0] [ovr y5 y4 y3 y2 y1 y0] fromlogic
.model fromlogic dac_bridge out_low=0 out_high=1 t_rise=1p t_fall=1p
