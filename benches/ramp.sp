* ramp: -0.55 V to +0.55 V over 128 cycles

.include $ROOT/cells/integrator.spice
.include $ROOT/cells/flash.spice
.include $ROOT/cells/trident.spice
.include $ROOT/benches/macro_harness.inc
.include $ROOT/benches/logic_cosim.inc

* ramp from t0 over 128 cycles
.param t0=3.25u
.param cycles=128
VINR vin_src 0 pwl({-tshift} 0 {tramp-tshift} {vdd/2-0.55} {t0-tshift} {vdd/2-0.55} {t0+64u-tshift} {vdd/2+0.55})
RSRC vin_src vin 500

.save v(vin) v(vin_src) v(vcm) v(vrp) v(vrn) v(xdut.p1e) v(xdut.p2) v(xdut.stf) v(xdut.vo) v(clkd) i(vdda)
.save v(y0) v(y1) v(y2) v(y3) v(y4) v(y5) v(ovr)
.save v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15)
.save v(t16) v(t17) v(t18) v(t19) v(t20) v(t21) v(t22) v(t23) v(t24) v(t25) v(t26) v(t27) v(t28) v(t29) v(t30)
* reltol 2e-3 with KLU: 23.5 CPU-s a cycle against 126 at the configuration's 1e-4; over a 4-cycle convert at tt
* VO before each flash strobe moved by 0.03 mV at most from reltol 1e-3, and y did not change
.option reltol=2e-3 klu
.csparam tstop={t0+cycles*500n+1.25u}
.csparam tseg={min(t0+cycles*500n+1.25u-tshift, lseg)}
.csparam restart={restart}
.csparam half={vddd/2}

.control
echo segment_plan $&tseg $&tstop
if $&restart
  tran 5n $&tseg
else
  tran 5n $&tseg uic
end
set filetype=binary
write state.raw
let p1e = v(xdut.p1e)
let p2 = v(xdut.p2)
let stf = v(xdut.stf)
let vo = v(xdut.vo)
let idda = -i(vdda)

* count the flash's ones as the logic reads them
let ones = (v(t0) gt half)
let ones = ones + (v(t1) gt half)
let ones = ones + (v(t2) gt half)
let ones = ones + (v(t3) gt half)
let ones = ones + (v(t4) gt half)
let ones = ones + (v(t5) gt half)
let ones = ones + (v(t6) gt half)
let ones = ones + (v(t7) gt half)
let ones = ones + (v(t8) gt half)
let ones = ones + (v(t9) gt half)
let ones = ones + (v(t10) gt half)
let ones = ones + (v(t11) gt half)
let ones = ones + (v(t12) gt half)
let ones = ones + (v(t13) gt half)
let ones = ones + (v(t14) gt half)
let ones = ones + (v(t15) gt half)
let ones = ones + (v(t16) gt half)
let ones = ones + (v(t17) gt half)
let ones = ones + (v(t18) gt half)
let ones = ones + (v(t19) gt half)
let ones = ones + (v(t20) gt half)
let ones = ones + (v(t21) gt half)
let ones = ones + (v(t22) gt half)
let ones = ones + (v(t23) gt half)
let ones = ones + (v(t24) gt half)
let ones = ones + (v(t25) gt half)
let ones = ones + (v(t26) gt half)
let ones = ones + (v(t27) gt half)
let ones = ones + (v(t28) gt half)
let ones = ones + (v(t29) gt half)
let ones = ones + (v(t30) gt half)

set wr_singlescale
set wr_vecnames
wrdata waves.txt vin vin_src vcm vrp vrn p1e clkd y0 y1 y2 y3 y4 y5 ovr idda
wrdata flash.txt vo vrp vrn stf clkd p2 ones
rusage time totiter traniter tranpoints tranaccept tranrej
.endc
