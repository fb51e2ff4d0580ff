* logic in Icarus through d_cosim

* ones count and modulo differentiator
ATHERM [rst clkd t30 t29 t28 t27 t26 t25 t24 t23 t22 t21 t20 t19 t18 t17 t16 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0]
+ [drst dclk d30 d29 d28 d27 d26 d25 d24 d23 d22 d21 d20 d19 d18 d17 d16 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] tologic
* Give both thresholds at mid-rail: an input between them reads as unknown, and 0 to x to 1 is two rising
* edges in Verilog, so each CLKD edge clocked the logic twice.
.model tologic adc_bridge in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=1p fall_delay=1p
ALOGIC [drst dclk d30 d29 d28 d27 d26 d25 d24 d23 d22 d21 d20 d19 d18 d17 d16 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0]
+ [dcl4 dcl3 dcl2 dcl1 dcl0 dovr dy5 dy4 dy3 dy2 dy1 dy0] logic
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trident_cosim.vvp"]
AOUT [dovr dy5 dy4 dy3 dy2 dy1 dy0] [ovr y5 y4 y3 y2 y1 y0] fromlogic
* the differentiator's last count, read by a segmented run to restart the logic (scripts/long_run.py)
ACOUNT [dcl4 dcl3 dcl2 dcl1 dcl0] [cl4 cl3 cl2 cl1 cl0] fromlogic
.model fromlogic dac_bridge out_low=0 out_high=1 t_rise=1p t_fall=1p
