* wrap_threshold: in-circuit thresholds and decision times of the wrap comparators

.include $ROOT/cells/integrator.spice
.include $ROOT/benches/core_supplies.inc
.include $ROOT/benches/core_clock.inc
.include $ROOT/benches/flash_strobe.inc

* VO starts at place from VCM with the input at VCM
.param place=0
RSRC vcm vin 500

* integrator with the flash's input capacitance in reset on VO (flash_cin)
XCORE vin vcm vrp vrn vo ibias trim0 trim1 trim2 trim3 trim4 trim5 p1 p1b p1e p1eb p2 p2b p3 p3b stw vdda 0 integrator
CFLASH vo 0 1.18p

* start after a cycle without a wrap
.ic v(vo)={vdd/2+place} v(xcore.vx)={vdd/2}
.ic v(xcore.xwrap.up)=0 v(xcore.xwrap.upn)={vdd} v(xcore.xwrap.dn)=0 v(xcore.xwrap.dnn)={vdd}
.ic v(xcore.xwrap.upd)=0 v(xcore.xwrap.updn)={vdd} v(xcore.xwrap.dnd)=0 v(xcore.xwrap.dndn)={vdd}

* chgtol 1e-15: with the default, the earlier walk of this bench in 5 mV steps stopped with 'timestep too small'
* at node vcm at tt. The search below also ran through at tt without it, on the same grid points and with
* decision times within 0.012 ns, in 277 against 414 CPU-s.
.option chgtol=1e-15
.option noinit

.csparam supply={vdd}
.csparam stop_time={2*tslot+tslot3/2}

.control
save v(vo) v(vrp) v(vrn) v(p2) v(p3) v(stw) v(xcore.wup) v(xcore.wdn) v(xcore.wno)
save v(xcore.xwrap.up) v(xcore.xwrap.dn) v(xcore.xwrap.upd) v(xcore.xwrap.dnd)
set failed = 0

* search each threshold on a 1 mV grid of overdrive, then time 1 mV beyond it
* Each run is one cycle from the operating point. VO is placed by its initial
* condition, and every run corrects the placement by what the last one missed,
* so that VO read 1 ns before P2 opens lies on the grid. The search starts
* from -9 mV, which must hold, and +9 mV, which must wrap. The search state
* is kept in shell variables, since vectors stay with the plot of their own run.
foreach side 1 -1
  set correction = 0
  set low = -9
  set high = 9
  set held = 0
  set wrapped_at = 0
  set stage = 0
  set timing = 0
  set runs = 0
  set side_failed = 0
  set target = 0
  set landed = 0
  while $runs lt 16
    let next = $runs + 1
    set runs = "$&next"
    if $timing gt 0
      let next = $high + 1
    else
      if $stage eq 0
        let next = $low
      else
        if $stage eq 1
          let next = $high
        else
          let next = floor(($low + $high) / 2)
        end
      end
    end
    set target = "$&next"
    let place_now = $side * (0.6 + $target * 1e-3) + $correction
    alterparam place=$&place_now
    reset
    if $timing gt 0
      tran 0.2n $&stop_time
    else
      tran 1n $&stop_time
    end
    let half = supply / 2
    let stop = stop_time
    let sign = $side
    let target_mv = $target

    * read the reference, VO 1 ns before P2 opens and at the end, and the enables in P3
    let vrp_mean = -1
    let vrn_mean = -1
    let fall2 = -1
    let rise3 = -1
    meas tran vrp_mean avg v(vrp) from=50n to=$&stop > /dev/null
    meas tran vrn_mean avg v(vrn) from=50n to=$&stop > /dev/null
    meas tran fall2 when v(p2)=$&half fall=1 > /dev/null
    meas tran rise3 when v(p3)=$&half rise=1 > /dev/null
    if (vrp_mean le 0) | (vrn_mean le 0) | (fall2 le 0) | (rise3 le fall2)
      set side_failed = 1
      break
    end
    let reference = vrp_mean
    if sign lt 0
      let reference = vrn_mean
    end
    let at_pre = fall2 - 1n
    let sample_pre = -1
    let sample_end = -1
    let enable_peak = -1
    let other_peak = -1
    meas tran sample_pre find v(vo) at=$&at_pre > /dev/null
    meas tran sample_end find v(vo) at=$&stop > /dev/null
    if sign gt 0
      meas tran enable_peak max v(xcore.wup) from=$&rise3 to=$&stop > /dev/null
    else
      meas tran enable_peak max v(xcore.wdn) from=$&rise3 to=$&stop > /dev/null
    end
    meas tran other_peak max v(xcore.wno) from=$&rise3 to=$&stop > /dev/null
    if (sample_pre le 0) | (sample_end le 0) | (enable_peak lt 0) | (other_peak lt 0)
      set side_failed = 1
      break
    end
    let overdrive_mv = (sample_pre - reference) * sign * 1e3
    let next = $correction + (target_mv - overdrive_mv) * 1e-3 * sign
    set correction = "$&next"
    let wrapped = enable_peak gt half
    let jumped = (sample_end - sample_pre) * sign lt -0.3
    if (wrapped ne jumped) | ((other_peak gt half) eq wrapped)
      echo "wrap_threshold: the enables and the step of VO disagree on side $side at $target mV"
      set side_failed = 1
      break
    end
    let on_grid = abs(target_mv - overdrive_mv) le 0.1
    set landed = "$&on_grid"
    echo "wrap_threshold: side $side run $runs aimed at $target mV, VO $&overdrive_mv mV beyond, wrap $&wrapped"

    * keep a run only where VO landed on its grid point
    if on_grid
      if $timing gt 0
        break
      end
      if $stage eq 0
        if wrapped
          echo "wrap_threshold: side $side wraps at $target mV, below the search"
          set side_failed = 1
          break
        end
        set held = "$&overdrive_mv"
      else
        if $stage eq 1
          if wrapped eq 0
            echo "wrap_threshold: side $side holds at $target mV, above the search"
            set side_failed = 1
            break
          end
          set wrapped_at = "$&overdrive_mv"
        else
          if wrapped
            set high = $target
            set wrapped_at = "$&overdrive_mv"
          else
            set low = $target
            set held = "$&overdrive_mv"
          end
        end
      end
      let next = $stage + 1
      set stage = "$&next"
      if ($stage ge 2) & ($high - $low le 1)
        set timing = 1
      end
    end
  end
  if ($timing eq 0) | ($landed eq 0)
    set side_failed = 1
  end
  if $side_failed gt 0
    echo "wrap_threshold: the search on side $side failed"
    set failed = 1
  else

    * time the strobe, comparator output, hold latch, P3 and enable at mid-rail
    let strobe = -1
    let decided = -1
    let latched = -1
    let enabled = -1
    meas tran strobe when v(stw)=$&half rise=1 > /dev/null
    if sign gt 0
      meas tran decided when v(xcore.xwrap.up)=$&half rise=1 td=$&strobe > /dev/null
      meas tran latched when v(xcore.xwrap.upd)=$&half rise=1 td=$&strobe > /dev/null
      meas tran enabled when v(xcore.wup)=$&half rise=1 td=$&strobe > /dev/null
    else
      meas tran decided when v(xcore.xwrap.dn)=$&half rise=1 td=$&strobe > /dev/null
      meas tran latched when v(xcore.xwrap.dnd)=$&half rise=1 td=$&strobe > /dev/null
      meas tran enabled when v(xcore.wdn)=$&half rise=1 td=$&strobe > /dev/null
    end
    if (strobe le 0) | (decided le strobe) | (latched le strobe) | (enabled le rise3) | (wrapped eq 0)
      echo "wrap_threshold: a decision edge is missing on side $side"
      set failed = 1
    end
    let decision_ns = (decided - strobe) / 1n
    let hold_ns = (latched - strobe) / 1n
    let enable_ns = (enabled - strobe) / 1n
    let lead_ns = (rise3 - latched) / 1n
    let window_ns = (rise3 - strobe) / 1n
    if sign gt 0
      set up_threshold = "$wrapped_at"
      set up_held = "$held"
      set up_overdrive = "$&overdrive_mv"
      set up_decision = "$&decision_ns"
      set up_hold = "$&hold_ns"
      set up_enable = "$&enable_ns"
      set up_lead = "$&lead_ns"
      set up_window = "$&window_ns"
      set up_runs = "$runs"
    else
      set down_threshold = "$wrapped_at"
      set down_held = "$held"
      set down_overdrive = "$&overdrive_mv"
      set down_decision = "$&decision_ns"
      set down_hold = "$&hold_ns"
      set down_enable = "$&enable_ns"
      set down_lead = "$&lead_ns"
      set down_window = "$&window_ns"
      set down_runs = "$runs"
    end
  end
end

* report mV beyond VRP or VRN and ns from the STW rise, or nothing when a measure failed
* A threshold is the smallest overdrive on the grid, read 1 ns before P2
* opens, whose enable rose, and held the largest one whose enable stayed low.
* The decision runs 1 mV beyond the threshold, and a lead is the hold latch's
* output ahead of P3's rise.
if $failed gt 0
  echo "wrap_threshold: a measure failed, no figures"
else
  echo "up_threshold_mv = $up_threshold"
  echo "up_held_mv = $up_held"
  echo "down_threshold_mv = $down_threshold"
  echo "down_held_mv = $down_held"
  echo "up_runs = $up_runs"
  echo "down_runs = $down_runs"
  echo "up_overdrive_mv = $up_overdrive"
  echo "up_decision_ns = $up_decision"
  echo "up_hold_ns = $up_hold"
  echo "up_enable_ns = $up_enable"
  echo "up_lead_ns = $up_lead"
  echo "up_strobe_to_p3_ns = $up_window"
  echo "down_overdrive_mv = $down_overdrive"
  echo "down_decision_ns = $down_decision"
  echo "down_hold_ns = $down_hold"
  echo "down_enable_ns = $down_enable"
  echo "down_lead_ns = $down_lead"
  echo "down_strobe_to_p3_ns = $down_window"
end
.endc
.end
