* wrap_threshold: in-circuit thresholds of the wrap comparators

.include $ROOT/cells/integrator.spice
.include $ROOT/benches/core_supplies.inc
.include $ROOT/benches/core_clock.inc

* direction 1 walks VO up across VRP, -1 down across VRN, 0 holds it at VCM
* The input is lowered by offset, the integrator's own drift per cycle, so
* that each walk steps VO by the given step.
.param direction=0 offset=0 start=12m step=5m

* first cycle to 12 mV inside the reference, then a step a cycle outwards
* The input changes inside P3, so the next P1 samples it.
VINS vin_src 0 pwl(0 {vdd/2+direction*(0.6-start)-offset} {period-300n} {vdd/2+direction*(0.6-start)-offset}
+ {period-250n} {vdd/2+direction*step-offset})
RSRC vin_src vin 500

* integrator with a stand-in for the flash on VO
XCORE vin vcm vrp vrn vo ibias trim0 trim1 trim2 trim3 trim4 trim5 p1 p1b p1e p1eb p2 p2b p3 p3b stw vdda 0 integrator
CFLASH vo 0 1p

* start at common mode
.ic v(vo)={vdd/2} v(xcore.vx)={vdd/2}

.csparam supply={vdd}
.csparam cycle={period}

.control
save v(vo) v(vrp) v(vrn) v(p1) v(p2)
set failed = 0
set up_threshold = none
set down_threshold = none
set up_bracket = none
set down_bracket = none
set offset = 0

* hold VO at VCM for the drift, then walk up and down
* Each run leaves its figures in shell variables, since vectors stay with
* the plot of their own run.
foreach direction 0 1 -1
  if $direction ne 0
    alterparam offset=$offset
    alterparam direction=$direction
    reset
  end
  let count = 8
  if $direction eq 0
    let count = 4
  end
  let stop = count * cycle + 60n
  tran 1n $&stop
  let half = supply / 2
  let run_failed = 0

  let vrp_mean = -1
  let vrn_mean = -1
  meas tran vrp_mean avg v(vrp) from=0.2u to=$&stop > /dev/null
  meas tran vrn_mean avg v(vrn) from=0.2u to=$&stop > /dev/null
  if (vrp_mean le 0) | (vrn_mean le 0)
    let run_failed = 1
  end
  let vr = vrp_mean - vrn_mean

  * read VO 1 ns before P2 opens and again as the next P1 starts
  * The operating point lies in P1, so the first P1 rise starts cycle 2.
  let pre = vector(count)
  let post = vector(count)
  let index = 0
  while index lt count
    let cycle_number = index + 1
    let fall2 = -1
    let rise1 = -1
    meas tran fall2 when v(p2)=$&half fall=$&cycle_number > /dev/null
    meas tran rise1 when v(p1)=$&half rise=$&cycle_number > /dev/null
    if (fall2 le 0) | (rise1 le fall2)
      let run_failed = 1
    else
      let at_pre = fall2 - 1n
      let sample_pre = -1
      let sample_post = -1
      meas tran sample_pre find v(vo) at=$&at_pre > /dev/null
      meas tran sample_post find v(vo) at=$&rise1 > /dev/null
      if (sample_pre le 0) | (sample_post le 0)
        let run_failed = 1
      end
      let pre[index] = sample_pre
      let post[index] = sample_post
    end
    let index = index + 1
  end
  if run_failed
    echo "wrap_threshold: a cycle could not be read in direction $direction"
    set failed = 1
  end

  * take the drift from the cycles after the first
  if $direction eq 0
    let drift = (pre[3] - pre[1]) / 2
    set offset = "$&drift"
    let drift_mv = drift * 1e3
    set drift_figure = "$&drift_mv"
  else

    * find the first cycle that wrapped, after one or more that did not
    let sign = $direction
    let first = -1
    let index = 0
    while index lt count
      let jump = (post[index] - pre[index]) * sign
      if (first lt 0) & (jump lt -vr / 2)
        let first = index
      end
      let index = index + 1
    end
    if first lt 1
      echo "wrap_threshold: no bracketed wrap in direction $direction"
      print pre post
      set failed = 1
    else
      let inside = pre[first - 1]
      let outside = pre[first]
      let reference = vrp_mean
      if sign lt 0
        let reference = vrn_mean
      end
      let beyond_mv = ((inside + outside) / 2 - reference) * sign * 1e3
      let bracket_mv = abs(outside - inside) * 1e3
      if sign gt 0
        set up_threshold = "$&beyond_mv"
        set up_bracket = "$&bracket_mv"
      else
        set down_threshold = "$&beyond_mv"
        set down_bracket = "$&bracket_mv"
      end
    end
  end
end

* report in mV beyond the reference, or nothing when a measure failed
if $failed gt 0
  echo "wrap_threshold: a measure failed, no figures"
else
  echo "up_threshold_mv = $up_threshold"
  echo "down_threshold_mv = $down_threshold"
  echo "up_bracket_mv = $up_bracket"
  echo "down_bracket_mv = $down_bracket"
  echo "drift_mv = $drift_figure"
end
.endc
