* startup: supply ramp from 0 V with every node at 0 V

.include $ROOT/cells/integrator.spice
.include $ROOT/cells/flash.spice
.include $ROOT/cells/trident.spice
.include $ROOT/benches/macro_harness.inc

* input at common mode
RSRC vcm vin 500

* spare phase generator and wrap comparators at 1 mV, alternating sign each cycle
XSPARE clk s1 s1b s1e s1eb s2 s2b s3 s3b sstw sstf sclka vdda 0 phasegen
VODU odu vrp pulse(-1m 1m 0 1n 1n 499n 1u)
VODD odd vrn pulse(-1m 1m 0 1n 1n 499n 1u)
XCMPU odu vrp sstw upo upn vdda 0 strongarm
XCMPD vrn odd sstw dno dnn vdda 0 strongarm_p
CSU upo 0 10f
CSD dno 0 10f

.save v(vdda) v(xdut.p1) v(xdut.p2) v(xdut.p3) v(xdut.vo) v(vrp) v(vrn) v(sstw) v(s3) v(upo) v(dno)

* reltol 1e-3 and KLU: at the configuration's 1e-4 the run took longer than its 30-minute limit.
* chgtol 1e-15: at the default 1e-14 the runs at tt and ss_cold stopped with 'timestep too small' (at 4.64 and
* 0.22 us), and the tighter charge tolerance runs every corner through at 1.5 to 1.9 times the CPU time.
.option reltol=1e-3 klu chgtol=1e-15

.control
tran 5n 8u uic
let p1 = v(xdut.p1)
let p2 = v(xdut.p2)
let p3 = v(xdut.p3)
let vo = v(xdut.vo)
let stw_spare = v(sstw)
let p3_spare = v(s3)
let up_spare = v(upo)
let down_spare = v(dno)
set wr_singlescale
set wr_vecnames
wrdata waves.txt vdda p1 p2 p3 vo vrp vrn stw_spare p3_spare up_spare down_spare
.endc
