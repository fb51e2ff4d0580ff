* ramp: -0.55 V to +0.55 V over 128 cycles

.include $ROOT/cells/integrator.spice
.include $ROOT/cells/flash.spice
.include $ROOT/cells/trident.spice
.include $ROOT/benches/macro_harness.inc

* ramp from t0 over 128 cycles
.param t0=3.25u
VINR vin_src 0 pwl(0 0 {tramp} {vdd/2-0.55} {t0} {vdd/2-0.55} {t0+64u} {vdd/2+0.55})
RSRC vin_src vin 500

.save v(vin) v(vcm) v(vrp) v(vrn) v(xdut.p1e) v(clkd) v(y0) v(y1) v(y2) v(y3) v(y4) v(y5) v(ovr) i(vdda)

.control
tran 5n 68.5u uic
let p1e = v(xdut.p1e)
let idda = -i(vdda)
set wr_singlescale
set wr_vecnames
wrdata waves.txt vin vcm vrp vrn p1e clkd y0 y1 y2 y3 y4 y5 ovr idda
.endc
