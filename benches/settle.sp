* settle: wrap steps of the integrator

.include $ROOT/cells/integrator.spice
.include $ROOT/benches/core_supplies.inc
.include $ROOT/benches/core_phases.inc

* P3 held for 1 us, so its end is the settled value
.param tp3=1000n period=1356n

* input +0.2 V, then -0.2 V, then 0: an up wrap, a down wrap and a cycle without one
VINS vin_src 0 pwl(0 {vdd/2+0.2} 1.2u {vdd/2+0.2} 1.25u {vdd/2-0.2} 2.55u {vdd/2-0.2} 2.6u {vdd/2})
RSRC vin_src vin 500

* integrator loaded by the flash as in P3
XCORE vin vcm vrp vrn vo ibias trim0 trim1 trim2 trim3 trim4 trim5 p1 p1b p1e p1eb p2 p2b p3 p3b stw vdda 0 integrator
CFLASH vo 0 0.55p

* start 0.45 V above common mode
.ic v(vo)={vdd/2+0.45} v(xcore.vx)={vdd/2}

.control
tran 1n 4.1u

* sample before, 150 ns into and at the end of each P3
meas tran vrp_mean avg v(vrp) from=0.2u to=4u
meas tran vrn_mean avg v(vrn) from=0.2u to=4u
let vr = vrp_mean - vrn_mean
meas tran pre_up find v(vo) at=330n
meas tran mid_up find v(vo) at=486n
meas tran end_up find v(vo) at=1330n
meas tran pre_dn find v(vo) at=1686n
meas tran mid_dn find v(vo) at=1842n
meas tran end_dn find v(vo) at=2686n
meas tran pre_no find v(vo) at=3042n
meas tran end_no find v(vo) at=4042n

* report errors in mV
let err_up = abs(mid_up - end_up) * 1e3
let err_dn = abs(mid_dn - end_dn) * 1e3
let err = max(err_up, err_dn)
let step_up = (end_up - pre_up) * 1e3
let step_dn = (end_dn - pre_dn) * 1e3
let step_no = (end_no - pre_no) * 1e3
let up_err = -step_up - vr * 1e3
let dn_err = step_dn - vr * 1e3
let half_sum = (step_up + step_dn) / 2
let even = half_sum - step_no
echo "err_mv = $&err"
echo "err_up_mv = $&err_up"
echo "err_dn_mv = $&err_dn"
echo "step_up_mv = $&step_up"
echo "step_dn_mv = $&step_dn"
echo "step_none_mv = $&step_no"
echo "up_vs_vr_mv = $&up_err"
echo "down_vs_vr_mv = $&dn_err"
echo "half_sum_mv = $&half_sum"
echo "wrap_even_mv = $&even"
.endc
