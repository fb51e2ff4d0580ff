* settle: wrap steps of the integrator on the generator's phases

.include $ROOT/cells/integrator.spice
.include $ROOT/cells/flash.spice
.include $ROOT/benches/core_supplies.inc
.include $ROOT/benches/core_clock.inc

* slot 3 stretched to 1 us, so the end of P3 is the settled value
.param tslot3=1000n

* input, one level a cycle, changed inside P3 so that the next P1 samples it
* From VO = VCM + 0.45 V: an up wrap from +0.68 V, a down wrap from -1.15 V, cycles without a wrap
* at +0.30 and -0.30 V, a down wrap from -0.68 V and an up wrap from +1.15 V. Each edge wrap follows
* a mid-range wrap, so no cycle without a wrap comes near a threshold, and mid-range wraps start
* 80 mV beyond it: an untrimmed OTA offset under mismatch moves VO by several mV a cycle.
.param x1=0.23 x2=-0.63 x3=0.25 x4=-0.60 x5=-0.38 x6=0.63
VINS vin_src 0 pwl(0 {vdd/2+x1} {period-300n} {vdd/2+x1} {period-250n} {vdd/2+x2}
+ {2*period-300n} {vdd/2+x2} {2*period-250n} {vdd/2+x3}
+ {3*period-300n} {vdd/2+x3} {3*period-250n} {vdd/2+x4}
+ {4*period-300n} {vdd/2+x4} {4*period-250n} {vdd/2+x5}
+ {5*period-300n} {vdd/2+x5} {5*period-250n} {vdd/2+x6})
RSRC vin_src vin 500

* integrator
XCORE vin vcm vrp vrn vo ibias trim0 trim1 trim2 trim3 trim4 trim5 p1 p1b p1e p1eb p2 p2b p3 p3b stw vdda 0 integrator

* flash on VO, VRP, VRN and STF, its outputs loaded as in the macro
VDDD vddd 0 {vddd}
XFLASH vo vrp vrn stf
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30
+ vdda vddd 0 flash
CT0 t0 0 20.75f
CT1 t1 0 20.75f
CT2 t2 0 20.75f
CT3 t3 0 20.75f
CT4 t4 0 20.75f
CT5 t5 0 20.75f
CT6 t6 0 20.75f
CT7 t7 0 20.75f
CT8 t8 0 20.75f
CT9 t9 0 20.75f
CT10 t10 0 20.75f
CT11 t11 0 20.75f
CT12 t12 0 20.75f
CT13 t13 0 20.75f
CT14 t14 0 20.75f
CT15 t15 0 20.75f
CT16 t16 0 20.75f
CT17 t17 0 20.75f
CT18 t18 0 20.75f
CT19 t19 0 20.75f
CT20 t20 0 20.75f
CT21 t21 0 20.75f
CT22 t22 0 20.75f
CT23 t23 0 20.75f
CT24 t24 0 20.75f
CT25 t25 0 20.75f
CT26 t26 0 20.75f
CT27 t27 0 20.75f
CT28 t28 0 20.75f
CT29 t29 0 20.75f
CT30 t30 0 20.75f

* start 0.45 V above common mode
.ic v(vo)={vdd/2+0.45} v(xcore.vx)={vdd/2}

* chgtol 1e-15: at the default, the run at tt stopped with 'timestep too small' at node vcm (1.34 us)
.option chgtol=1e-15

.csparam supply={vdd}
.csparam cycle={period}

.control
save v(vo) v(vrp) v(vrn) v(p2) v(p3) v(xcore.wup) v(xcore.wdn) v(xcore.wno) v(xcore.c3a) v(xcore.c3b)
let cycles = 6
let stop = cycles * cycle + 60n
tran 1n $&stop 0 5n
let half = supply / 2
let failed = 0

* find each cycle's P3 and the enable that it turned on
let p2_fall = vector(cycles)
let p3_rise = vector(cycles)
let p3_fall = vector(cycles)
let step_start = vector(cycles)
let index = 0
foreach enable xcore.wup xcore.wdn xcore.wno xcore.wno xcore.wdn xcore.wup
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
let average_end = cycles * cycle
meas tran vrp_mean avg v(vrp) from=0.2u to=$&average_end > /dev/null
meas tran vrn_mean avg v(vrn) from=0.2u to=$&average_end > /dev/null
if (vrp_mean le 0) | (vrn_mean le 0)
  let failed = 1
end
let vr = vrp_mean - vrn_mean
let pre = vector(cycles)
let mid = vector(cycles)
let finish = vector(cycles)
let charged = vector(cycles)
let index = 0
while index lt cycles
  let at_pre = p2_fall[index] - 1n
  let at_mid = step_start[index] + 150n
  let at_finish = p3_fall[index] - 5n
  if (at_pre le 0) | (at_mid ge at_finish)
    let failed = 1
  else
    let sample_pre = -1
    let sample_mid = -1
    let sample_finish = -1
    let sample_c3a = -1
    let sample_c3b = -1
    meas tran sample_pre find v(vo) at=$&at_pre > /dev/null
    meas tran sample_mid find v(vo) at=$&at_mid > /dev/null
    meas tran sample_finish find v(vo) at=$&at_finish > /dev/null
    meas tran sample_c3a find v(xcore.c3a) at=$&at_pre > /dev/null
    meas tran sample_c3b find v(xcore.c3b) at=$&at_pre > /dev/null
    if (sample_pre le 0) | (sample_mid le 0) | (sample_finish le 0) | (sample_c3a le 0) | (sample_c3b le 0)
      let failed = 1
    end
    let pre[index] = sample_pre
    let mid[index] = sample_mid
    let finish[index] = sample_finish
    let charged[index] = sample_c3a - sample_c3b
  end
  let index = index + 1
end

* report errors in mV, or nothing when a measure failed
* Steps are taken against the mean of the two cycles without a wrap, which carry the part that
* every cycle shares. C3's charge is compared after a wrap and after a cycle without one.
if failed
  echo "settle: a measure failed, no figures"
else
  let step = (finish - pre) * 1e3
  let none = (step[2] + step[3]) / 2
  let settling = abs(mid - finish) * 1e3
  let err = max(max(settling[0], settling[4]), max(settling[5], settling[1]))
  let up_err = -(step[0] - none) - vr * 1e3
  let dn_err = (step[4] - none) - vr * 1e3
  let up_edge_err = -(step[5] - none) - vr * 1e3
  let dn_edge_err = (step[1] - none) - vr * 1e3
  let even_mid = (step[0] + step[4]) / 2 - none
  let even_edge = (step[5] + step[1]) / 2 - none
  let even = even_mid
  if abs(even_edge) gt abs(even_mid)
    let even = even_edge
  end
  let precharge = max(abs(charged[2] - charged[3]), abs(charged[5] - charged[4])) * 1e3
  let pre_edge_up = (pre[5] - supply / 2) * 1e3
  let pre_edge_dn = (pre[1] - supply / 2) * 1e3
  let p3_ns = (p3_fall[0] - p3_rise[0]) / 1n
  echo "err_mv = $&err"
  let err_up = settling[0]
  let err_dn = settling[4]
  let err_up_edge = settling[5]
  let err_dn_edge = settling[1]
  echo "err_up_mv = $&err_up"
  echo "err_dn_mv = $&err_dn"
  echo "err_up_edge_mv = $&err_up_edge"
  echo "err_dn_edge_mv = $&err_dn_edge"
  echo "step_none_mv = $&none"
  echo "up_vs_vr_mv = $&up_err"
  echo "down_vs_vr_mv = $&dn_err"
  echo "up_edge_vs_vr_mv = $&up_edge_err"
  echo "down_edge_vs_vr_mv = $&dn_edge_err"
  echo "wrap_even_mid_mv = $&even_mid"
  echo "wrap_even_edge_mv = $&even_edge"
  echo "wrap_even_mv = $&even"
  echo "precharge_mv = $&precharge"
  echo "pre_edge_up_mv = $&pre_edge_up"
  echo "pre_edge_down_mv = $&pre_edge_dn"
  echo "p3_stretched_ns = $&p3_ns"
end
.endc
