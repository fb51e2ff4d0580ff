* convert_short: the first 28 cycles of the convert run

.include $ROOT/cells/integrator.spice
.include $ROOT/cells/flash.spice
.include $ROOT/cells/trident.spice
.include $ROOT/benches/macro_harness.inc

* -1 dBFS at 15.625 kHz, one period in 128 cycles, from t0
.param t0=3.25u
.param amplitude=0.50134
VINDC vin_mid 0 pwl(0 0 {tramp} {vdd/2})
VINAC vin_src vin_mid sin(0 {amplitude} 15.625k {t0})
RSRC vin_src vin 500

.save v(vin) v(vcm) v(vrp) v(vrn) v(xdut.p1e) v(clkd) v(y0) v(y1) v(y2) v(y3) v(y4) v(y5) v(ovr) i(vdda)

.control
tran 5n 17.5u uic
let p1e = v(xdut.p1e)
let idda = -i(vdda)
set wr_singlescale
set wr_vecnames
wrdata waves.txt vin vcm vrp vrn p1e clkd y0 y1 y2 y3 y4 y5 ovr idda
.endc
