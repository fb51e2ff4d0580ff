* core clock

* macro timing by default; a bench may stretch slot 3, which holds P3
.param tslot={1/6meg} tslot3={1/6meg} tedge=2n
.param period={2*tslot+tslot3}

* CLK at VDDA through 50 Ohm, each edge ending on its slot time
* It starts high, just after the edge that opens slot 1, so that the
* operating point finds P1 on and every capacitor plate on a source.
VCLK clk_source 0 pwl(0 {vdd} {tslot/2-tedge} {vdd} {tslot/2} 0 {tslot-tedge} 0 {tslot} {vdd}
+ {1.5*tslot-tedge} {vdd} {1.5*tslot} 0 {2*tslot-tedge} 0 {2*tslot} {vdd}
+ {2*tslot+tslot3/2-tedge} {vdd} {2*tslot+tslot3/2} 0 {period-tedge} 0 {period} {vdd}) r=0
RCLK clk_source clk 50
XCCLK clk 0 cparasitic c=20f

* phase generator
XPHASE clk p1 p1b p1e p1eb p2 p2b p3 p3b stw stf clka vdda 0 phasegen

* logic clock load as in the macro
* STF is left unloaded here: a bench puts the flash or its strobe load on it.
XCCLKA clka 0 cparasitic c=30f

* hold the ring in slot 1 and the switches in P1 at the operating point
.ic v(xphase.slot1)={vdd} v(xphase.xslot1.m1)={vdd} v(xphase.xslot1.s1)=0
.ic v(xphase.slot2)=0 v(xphase.xslot2.m1)=0 v(xphase.xslot2.s1)={vdd}
.ic v(xphase.slot3)=0 v(xphase.xslot3.m1)=0 v(xphase.xslot3.s1)={vdd}
.ic v(xphase.flash_on)=0
.ic v(p1)={vdd} v(p1b)=0 v(p1e)={vdd} v(p1eb)=0 v(p2)=0 v(p2b)={vdd} v(p3)=0 v(p3b)={vdd} v(stw)=0
