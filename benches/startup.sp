* startup: supply ramp from 0 V with every node at 0 V

.include $ROOT/cells/integrator.spice
.include $ROOT/cells/flash.spice
.include $ROOT/cells/trident.spice
.include $ROOT/benches/macro_harness.inc

* input at common mode
RSRC vcm vin 500

.save v(vdda) v(xdut.p1) v(xdut.p2) v(xdut.p3) v(xdut.vo) v(vrp) v(vrn)

* reltol 1e-3 and KLU: at the configuration's 1e-4 the run took longer than its 30-minute limit.
* chgtol 1e-16: at the default 1e-14 the runs at tt and ss_cold stopped with 'timestep too small', and once the
* flash outputs got their buffers and filters 1e-15 stopped at tt, ss_cold and ff_hot too (node vcm, 0.98 to
* 4.31 us). 1e-16 ran all three through.
.option reltol=1e-3 klu chgtol=1e-16

.control
tran 5n 8u uic
let p1 = v(xdut.p1)
let p2 = v(xdut.p2)
let p3 = v(xdut.p3)
let vo = v(xdut.vo)
set wr_singlescale
set wr_vecnames
wrdata waves.txt vdda p1 p2 p3 vo vrp vrn
.endc
