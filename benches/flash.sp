* flash thresholds, decisions and supply current

* supplies and reference with the bench's source resistance
VDD vdda 0 {vdd}
VDL vddd 0 {vddd}
VRPS vrp_src 0 {vdd/2+0.6}
VRNS vrn_src 0 {vdd/2-0.6}
RRP vrp_src vrp 10
RRN vrn_src vrn 10

* strobe at 2 MHz, high for 146 ns inside P1
VSTF stf_src 0 pulse(0 {vdd} 20n 2n 2n 146n 500n)
RSTF stf_src stf 100

* input levels, one a cycle, changed during reset
* Four cycles sit below VRN, a quarter LSB either side of VCM and above VRP. Then five taps
* (both ends, the middle and both sides of the PMOS to NMOS split) are read at -0.75, +0.75,
* -0.25 and +0.25 mV from their ideal level, so that each unit starts from both held states.
.param lsb={1.2/32}
VVO vo_src 0 pwl(0 {vdd/2-0.65}
+ 300n {vdd/2-0.65} 305n {vdd/2-0.25*lsb}
+ 800n {vdd/2-0.25*lsb} 805n {vdd/2+0.25*lsb}
+ 1300n {vdd/2+0.25*lsb} 1305n {vdd/2+0.65}
+ 1800n {vdd/2+0.65} 1805n {vdd/2-0.6+1*lsb-0.75m}
+ 2300n {vdd/2-0.6+1*lsb-0.75m} 2305n {vdd/2-0.6+1*lsb+0.75m}
+ 2800n {vdd/2-0.6+1*lsb+0.75m} 2805n {vdd/2-0.6+1*lsb-0.25m}
+ 3300n {vdd/2-0.6+1*lsb-0.25m} 3305n {vdd/2-0.6+1*lsb+0.25m}
+ 3800n {vdd/2-0.6+1*lsb+0.25m} 3805n {vdd/2-0.6+16*lsb-0.75m}
+ 4300n {vdd/2-0.6+16*lsb-0.75m} 4305n {vdd/2-0.6+16*lsb+0.75m}
+ 4800n {vdd/2-0.6+16*lsb+0.75m} 4805n {vdd/2-0.6+16*lsb-0.25m}
+ 5300n {vdd/2-0.6+16*lsb-0.25m} 5305n {vdd/2-0.6+16*lsb+0.25m}
+ 5800n {vdd/2-0.6+16*lsb+0.25m} 5805n {vdd/2-0.6+20*lsb-0.75m}
+ 6300n {vdd/2-0.6+20*lsb-0.75m} 6305n {vdd/2-0.6+20*lsb+0.75m}
+ 6800n {vdd/2-0.6+20*lsb+0.75m} 6805n {vdd/2-0.6+20*lsb-0.25m}
+ 7300n {vdd/2-0.6+20*lsb-0.25m} 7305n {vdd/2-0.6+20*lsb+0.25m}
+ 7800n {vdd/2-0.6+20*lsb+0.25m} 7805n {vdd/2-0.6+21*lsb-0.75m}
+ 8300n {vdd/2-0.6+21*lsb-0.75m} 8305n {vdd/2-0.6+21*lsb+0.75m}
+ 8800n {vdd/2-0.6+21*lsb+0.75m} 8805n {vdd/2-0.6+21*lsb-0.25m}
+ 9300n {vdd/2-0.6+21*lsb-0.25m} 9305n {vdd/2-0.6+21*lsb+0.25m}
+ 9800n {vdd/2-0.6+21*lsb+0.25m} 9805n {vdd/2-0.6+31*lsb-0.75m}
+ 10300n {vdd/2-0.6+31*lsb-0.75m} 10305n {vdd/2-0.6+31*lsb+0.75m}
+ 10800n {vdd/2-0.6+31*lsb+0.75m} 10805n {vdd/2-0.6+31*lsb-0.25m}
+ 11300n {vdd/2-0.6+31*lsb-0.25m} 11305n {vdd/2-0.6+31*lsb+0.25m})

* OTA output as seen by the flash while it holds VO
ROTA vo_src vo 500
XCVO vo 0 cparasitic c=1p

* flash under test
XF vo vrp vrn stf
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30
+ vdda vddd 0 flash
.include $ROOT/cells/flash.spice

* logic inputs and wiring on the outputs
* as in benches/macro_harness.inc: an sg13g2_xor2_1 input (pin A, 5.745 fF, sg13g2_stdcell_typ_1p20V_25C.lib)
* and 15 fF of wire
XCT0 t0 0 cparasitic c=20.75f
XCT1 t1 0 cparasitic c=20.75f
XCT2 t2 0 cparasitic c=20.75f
XCT3 t3 0 cparasitic c=20.75f
XCT4 t4 0 cparasitic c=20.75f
XCT5 t5 0 cparasitic c=20.75f
XCT6 t6 0 cparasitic c=20.75f
XCT7 t7 0 cparasitic c=20.75f
XCT8 t8 0 cparasitic c=20.75f
XCT9 t9 0 cparasitic c=20.75f
XCT10 t10 0 cparasitic c=20.75f
XCT11 t11 0 cparasitic c=20.75f
XCT12 t12 0 cparasitic c=20.75f
XCT13 t13 0 cparasitic c=20.75f
XCT14 t14 0 cparasitic c=20.75f
XCT15 t15 0 cparasitic c=20.75f
XCT16 t16 0 cparasitic c=20.75f
XCT17 t17 0 cparasitic c=20.75f
XCT18 t18 0 cparasitic c=20.75f
XCT19 t19 0 cparasitic c=20.75f
XCT20 t20 0 cparasitic c=20.75f
XCT21 t21 0 cparasitic c=20.75f
XCT22 t22 0 cparasitic c=20.75f
XCT23 t23 0 cparasitic c=20.75f
XCT24 t24 0 cparasitic c=20.75f
XCT25 t25 0 cparasitic c=20.75f
XCT26 t26 0 cparasitic c=20.75f
XCT27 t27 0 cparasitic c=20.75f
XCT28 t28 0 cparasitic c=20.75f
XCT29 t29 0 cparasitic c=20.75f
XCT30 t30 0 cparasitic c=20.75f

* chgtol 1e-15: at the default, the run at tt with an 80 kOhm filter on each unit's output stopped with
* 'timestep too small' at node vrp at the first strobe (23.6 ns)
.option chgtol=1e-15
.tran 20n 12000n
.save v(vo) v(vrp) v(vrn) v(stf) i(VDD) i(VDL) i(VRPS)
.save v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15)
.save v(t16) v(t17) v(t18) v(t19) v(t20) v(t21) v(t22) v(t23) v(t24) v(t25) v(t26) v(t27) v(t28) v(t29) v(t30)
.save v(xf.tap1) v(xf.tap2) v(xf.tap3) v(xf.tap4) v(xf.tap5) v(xf.tap6) v(xf.tap7) v(xf.tap8)
.save v(xf.tap9) v(xf.tap10) v(xf.tap11) v(xf.tap12) v(xf.tap13) v(xf.tap14) v(xf.tap15) v(xf.tap16)
.save v(xf.tap17) v(xf.tap18) v(xf.tap19) v(xf.tap20) v(xf.tap21) v(xf.tap22) v(xf.tap23) v(xf.tap24)
.save v(xf.tap25) v(xf.tap26) v(xf.tap27) v(xf.tap28) v(xf.tap29) v(xf.tap30) v(xf.tap31)
.save v(xf.xlatch1.ti) v(xf.xlatch2.ti) v(xf.xlatch3.ti) v(xf.xlatch4.ti) v(xf.xlatch5.ti) v(xf.xlatch6.ti) v(xf.xlatch7.ti) v(xf.xlatch8.ti) v(xf.xlatch9.ti) v(xf.xlatch10.ti) v(xf.xlatch11.ti) v(xf.xlatch12.ti) v(xf.xlatch13.ti) v(xf.xlatch14.ti) v(xf.xlatch15.ti) v(xf.xlatch16.ti) v(xf.xlatch17.ti) v(xf.xlatch18.ti) v(xf.xlatch19.ti) v(xf.xlatch20.ti) v(xf.xlatch21.ti) v(xf.xlatch22.ti) v(xf.xlatch23.ti) v(xf.xlatch24.ti) v(xf.xlatch25.ti) v(xf.xlatch26.ti) v(xf.xlatch27.ti) v(xf.xlatch28.ti) v(xf.xlatch29.ti) v(xf.xlatch30.ti) v(xf.xlatch31.ti)
.save v(xf.xlatch1.tbi) v(xf.xlatch2.tbi) v(xf.xlatch3.tbi) v(xf.xlatch4.tbi) v(xf.xlatch5.tbi) v(xf.xlatch6.tbi) v(xf.xlatch7.tbi) v(xf.xlatch8.tbi) v(xf.xlatch9.tbi) v(xf.xlatch10.tbi) v(xf.xlatch11.tbi) v(xf.xlatch12.tbi) v(xf.xlatch13.tbi) v(xf.xlatch14.tbi) v(xf.xlatch15.tbi) v(xf.xlatch16.tbi) v(xf.xlatch17.tbi) v(xf.xlatch18.tbi) v(xf.xlatch19.tbi) v(xf.xlatch20.tbi) v(xf.xlatch21.tbi) v(xf.xlatch22.tbi) v(xf.xlatch23.tbi) v(xf.xlatch24.tbi) v(xf.xlatch25.tbi) v(xf.xlatch26.tbi) v(xf.xlatch27.tbi) v(xf.xlatch28.tbi) v(xf.xlatch29.tbi) v(xf.xlatch30.tbi) v(xf.xlatch31.tbi)
.csparam supply={vdd}
.csparam logic={vddd}
.csparam cycles=24

.control
run
rusage time totiter traniter tranpoints trantime
let half = supply/2
let logic_half = logic/2
let period = 500n

* read every output 20 ns after each strobe's midpoint, at the strobe's end and at the end of reset
let decision = vector(cycles*31)
let ones = vector(cycles)
let bad_levels = 0
let late_or_lost = 0
let bubbles = 0
let n = 0
while n < cycles
  let t_early = n*period + 41n
  let t_end = n*period + 160n
  let t_hold = n*period + 490n
  let count = 0
  let above = 1
  let k = 0
  while k < 31
    meas tran early find v(t$&k) at=$&t_early > /dev/null
    meas tran late find v(t$&k) at=$&t_end > /dev/null
    meas tran held find v(t$&k) at=$&t_hold > /dev/null
    let bit = early gt logic_half
    let late_bit = late gt logic_half
    let held_bit = held gt logic_half
    if (early > 0.1*logic & early < 0.9*logic) | (held > 0.1*logic & held < 0.9*logic)
      let bad_levels = bad_levels + 1
    end
    if late_bit ne bit | held_bit ne bit
      let late_or_lost = late_or_lost + 1
    end
    if bit > above
      let bubbles = bubbles + 1
    end
    let above = bit
    let decision[n*31 + k] = bit
    let count = count + bit
    let k = k + 1
  end
  let ones[n] = count
  let n = n + 1
end
let ones_below_vrn = ones[0]
let ones_below_mid = ones[1]
let ones_at_mid = ones[2]
let ones_above_vrp = ones[3]

* compare the ladder taps with their ideal levels between the reference pins
let t_quiet = 2*period + 18n
meas tran pin_p find v(vrp) at=$&t_quiet > /dev/null
meas tran pin_n find v(vrn) at=$&t_quiet > /dev/null
let ladder_err = 0
let k = 1
while k < 32
  meas tran tap find v(xf.tap$&k) at=$&t_quiet > /dev/null
  let ladder_err = max(ladder_err, abs(tap - pin_n - k*(pin_p - pin_n)/32))
  let k = k + 1
end
let ladder_err_mv = 1e3*ladder_err

* bracket each tested unit's threshold between the offsets that read 0 and 1
* An offset is taken from VO and the reference pins just before the strobe, so the
* reference's own source drop does not count as threshold error.
let tested = vector(5)
let tested[0] = 1
let tested[1] = 16
let tested[2] = 20
let tested[3] = 21
let tested[4] = 31
let thr_err = 0
let wrong_codes = 0
let tdec_max = 0
let timed = 0
let i = 0
while i < 5
  let tap = tested[i]
  let below = -1
  let above = 1
  let j = 0
  while j < 4
    let n = 4 + 4*i + j
    let t_before = n*period + 18n
    meas tran vo_now find v(vo) at=$&t_before > /dev/null
    meas tran p_now find v(vrp) at=$&t_before > /dev/null
    meas tran n_now find v(vrn) at=$&t_before > /dev/null
    let offset = vo_now - n_now - tap*(p_now - n_now)/32
    let bit = decision[n*31 + tap - 1]
    if bit = 1
      let above = min(above, offset)
    else
      let below = max(below, offset)
    end
    if ones[n] ne tap - 1 + bit
      let wrong_codes = wrong_codes + 1
    end

    * time the tested unit where it changed its decision at 0.75 mV
    if (bit ne decision[(n - 1)*31 + tap - 1]) & (j < 2)
      let t_start = n*period + 15n
      let strobe = n + 1
      let unit = tap - 1
      let tcross = -1
      meas tran tcross trig v(stf) val=$&half rise=$&strobe targ v(t$&unit) val=$&logic_half cross=1 td=$&t_start > /dev/null
      if tcross > 0
        let tdec_max = max(tdec_max, tcross)
        let timed = timed + 1
      end
    end
    let j = j + 1
  end

  * take the bracket's midpoint, or its outer edge when no offset read the other way or the reads disagree
  if below > -1 & above < 1 & below < above
    let err = abs(below + above)/2
  else
    if below > -1 & above < 1
      let err = max(abs(below), abs(above))
    else
      let err = 1e-3
      if below = -1
        let err = max(err, abs(above) + 0.5m)
      end
      if above = 1
        let err = max(err, abs(below) + 0.5m)
      end
    end
  end
  let thr_err = max(thr_err, err)
  let i = i + 1
end
let thr_err_mv = 1e3*thr_err
let tdec_flash_ns = 1e9*tdec_max

* average the supplies over the whole cycles after the first
let t_last = cycles*period
let q_vdda = 1
let q_vddd = 1
let q_ref = 1
meas tran q_vdda integ i(VDD) from=$&period to=$&t_last > /dev/null
meas tran q_vddd integ i(VDL) from=$&period to=$&t_last > /dev/null
meas tran q_ref integ i(VRPS) from=$&period to=$&t_last > /dev/null
let idda_ua = -1e6*q_vdda/(t_last - period)
let iddd_ua = -1e6*q_vddd/(t_last - period)
let iladder_ua = -1e6*q_ref/(t_last - period)
let idda_unit_ua = idda_ua/31

* take the largest move of VO and of any tap from just before each strobe to the next input step
* The input steps 300 ns into each cycle, so the window holds the strobe, the decision and the reset.
let kick = 0
let tap_kick = 0
let kick_failed = 0
let n = 1
while n < cycles
  let t_before = n*period + 18n
  let t_stop = n*period + 295n
  let ref = 1e6
  let top = 1e6
  let bottom = 1e6
  meas tran ref find v(vo) at=$&t_before > /dev/null
  meas tran top max v(vo) from=$&t_before to=$&t_stop > /dev/null
  meas tran bottom min v(vo) from=$&t_before to=$&t_stop > /dev/null
  if ref = 1e6 | top = 1e6 | bottom = 1e6
    let kick_failed = kick_failed + 1
  end
  let kick = max(kick, max(top - ref, ref - bottom))
  let k = 1
  while k < 32
    let ref = 1e6
    let top = 1e6
    let bottom = 1e6
    meas tran ref find v(xf.tap$&k) at=$&t_before > /dev/null
    meas tran top max v(xf.tap$&k) from=$&t_before to=$&t_stop > /dev/null
    meas tran bottom min v(xf.tap$&k) from=$&t_before to=$&t_stop > /dev/null
    if ref = 1e6 | top = 1e6 | bottom = 1e6
      let kick_failed = kick_failed + 1
    end
    let tap_kick = max(tap_kick, max(top - ref, ref - bottom))
    let k = k + 1
  end
  let n = n + 1
end
let kick_mv = 1e3*kick
let tap_kick_mv = 1e3*tap_kick
if kick_failed > 0
  echo "ERROR: a kick measure failed"
  let kick_mv = 1e6
  let tap_kick_mv = 1e6
end

* take the largest excursion of the outputs and latch nodes past the VDDD rails
* The units hold no thin-oxide device (scripts/devices.tcl). T drives the logic's thin-oxide inputs.
* The step follows the run's error control, so benches/flash_stress.sp, at 10 ps steps, gives the
* figures that count.
let t_past_rail_mv = 0
let latch_past_rail_mv = 0
let k = 0
while k < 31
  let u = k + 1
  set un = "$&u"
  let to = v(t$&k)
  let t_past_rail_mv = max(t_past_rail_mv, 1e3*max(vecmax(to - logic), vecmax(-to)))
  let ti = v(xf.xlatch{$un}.ti)
  let tbi = v(xf.xlatch{$un}.tbi)
  let s = max(max(vecmax(ti - logic), vecmax(-ti)), max(vecmax(tbi - logic), vecmax(-tbi)))
  let latch_past_rail_mv = max(latch_past_rail_mv, 1e3*s)
  let k = k + 1
end

* fail loudly on any wrong or missing reading
if bad_levels > 0 | late_or_lost > 0 | bubbles > 0 | wrong_codes > 0
  echo "ERROR: flash outputs wrong, late, not held or not at VDDD levels"
  let ones_at_mid = -1
end
if ones_below_vrn ne 0 | ones_below_mid ne 15 | ones_at_mid ne 16 | ones_above_vrp ne 31
  echo "ERROR: flash code wrong at a fixed level"
end
if timed = 0
  echo "ERROR: no tested unit changed its decision, so none was timed"
  let tdec_flash_ns = 1e6
end

echo "ones_below_vrn = $&ones_below_vrn"
echo "ones_below_mid = $&ones_below_mid"
echo "ones_at_mid = $&ones_at_mid"
echo "ones_above_vrp = $&ones_above_vrp"
echo "bad_levels = $&bad_levels"
echo "late_or_lost = $&late_or_lost"
echo "bubbles = $&bubbles"
echo "wrong_codes = $&wrong_codes"
echo "thr_err_mv = $&thr_err_mv"
echo "ladder_err_mv = $&ladder_err_mv"
echo "tdec_flash_ns = $&tdec_flash_ns"
echo "iladder_ua = $&iladder_ua"
echo "idda_ua = $&idda_ua"
echo "idda_unit_ua = $&idda_unit_ua"
echo "iddd_ua = $&iddd_ua"
echo "kick_mv = $&kick_mv"
echo "tap_kick_mv = $&tap_kick_mv"
echo "t_past_rail_mv = $&t_past_rail_mv"
echo "latch_past_rail_mv = $&latch_past_rail_mv"
.endc
.end
