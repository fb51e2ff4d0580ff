* settle: wrap steps of the integrator on the generator's phases

.include $ROOT/cells/integrator.spice
.include $ROOT/benches/core_supplies.inc
.include $ROOT/benches/core_clock.inc

* slot 3 stretched to 1 us, so the end of P3 is the settled value
.param tslot3=1000n

* input +0.2 V, then -0.2 V, then 0: an up wrap, a down wrap and a cycle without one
* Each step falls inside P3, so the next P1 samples it.
VINS vin_src 0 pwl(0 {vdd/2+0.2} {period-300n} {vdd/2+0.2} {period-250n} {vdd/2-0.2}
+ {2*period-300n} {vdd/2-0.2} {2*period-250n} {vdd/2})
RSRC vin_src vin 500

* integrator loaded by the flash as in P3
XCORE vin vcm vrp vrn vo ibias trim0 trim1 trim2 trim3 trim4 trim5 p1 p1b p1e p1eb p2 p2b p3 p3b stw vdda 0 integrator
CFLASH vo 0 1.2p

* start 0.45 V above common mode
.ic v(vo)={vdd/2+0.45} v(xcore.vx)={vdd/2}

.csparam supply={vdd}
.csparam cycle={period}

.control
save v(vo) v(vrp) v(vrn) v(p2) v(p3) v(xcore.wup) v(xcore.wdn) v(xcore.wno)
let stop = 3 * cycle + 60n
tran 1n $&stop
let half = supply / 2
let failed = 0

* find each cycle's P3 and the enable that it turned on
let p2_fall = vector(3)
let p3_rise = vector(3)
let p3_fall = vector(3)
let step_start = vector(3)
let index = 0
foreach enable xcore.wup xcore.wdn xcore.wno
  let cycle_number = index + 1
  let fall2 = -1
  let rise3 = -1
  let fall3 = -1
  let enabled = -1
  meas tran fall2 when v(p2)=$&half fall=$&cycle_number > /dev/null
  meas tran rise3 when v(p3)=$&half rise=1 td=$&fall2 > /dev/null
  meas tran fall3 when v(p3)=$&half fall=1 td=$&rise3 > /dev/null
  meas tran enabled when v($enable)=$&half rise=1 td=$&rise3 > /dev/null
  if (fall2 le 0) | (rise3 le fall2) | (fall3 le rise3) | (enabled le rise3) | (enabled ge fall3)
    echo "settle: cycle $&cycle_number did not turn $enable on in its own P3"
    let failed = 1
  end
  let p2_fall[index] = fall2
  let p3_rise[index] = rise3
  let p3_fall[index] = fall3
  let step_start[index] = enabled
  let index = index + 1
end

* sample 1 ns before P2 opens, 150 ns into the step and 5 ns before P3 ends
* The wrap comparators' strobe kicks VO by a few mV until P3, so the value
* before the step is read before that strobe.
let vrp_mean = -1
let vrn_mean = -1
let average_end = 3 * cycle
meas tran vrp_mean avg v(vrp) from=0.2u to=$&average_end > /dev/null
meas tran vrn_mean avg v(vrn) from=0.2u to=$&average_end > /dev/null
if (vrp_mean le 0) | (vrn_mean le 0)
  let failed = 1
end
let vr = vrp_mean - vrn_mean
let pre = vector(3)
let mid = vector(3)
let finish = vector(3)
let index = 0
while index lt 3
  let at_pre = p2_fall[index] - 1n
  let at_mid = step_start[index] + 150n
  let at_finish = p3_fall[index] - 5n
  if (at_pre le 0) | (at_mid ge at_finish)
    let failed = 1
  else
    let sample_pre = -1
    let sample_mid = -1
    let sample_finish = -1
    meas tran sample_pre find v(vo) at=$&at_pre > /dev/null
    meas tran sample_mid find v(vo) at=$&at_mid > /dev/null
    meas tran sample_finish find v(vo) at=$&at_finish > /dev/null
    if (sample_pre le 0) | (sample_mid le 0) | (sample_finish le 0)
      let failed = 1
    end
    let pre[index] = sample_pre
    let mid[index] = sample_mid
    let finish[index] = sample_finish
  end
  let index = index + 1
end

* report errors in mV, or nothing when a measure failed
if failed
  echo "settle: a measure failed, no figures"
else
  let err_up = abs(mid[0] - finish[0]) * 1e3
  let err_dn = abs(mid[1] - finish[1]) * 1e3
  let err = max(err_up, err_dn)
  let step_up = (finish[0] - pre[0]) * 1e3
  let step_dn = (finish[1] - pre[1]) * 1e3
  let step_no = (finish[2] - pre[2]) * 1e3
  let up_err = -step_up - vr * 1e3
  let dn_err = step_dn - vr * 1e3
  let half_sum = (step_up + step_dn) / 2
  let even = half_sum - step_no
  let p3_ns = (p3_fall[0] - p3_rise[0]) / 1n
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
  echo "p3_stretched_ns = $&p3_ns"
end
.endc
