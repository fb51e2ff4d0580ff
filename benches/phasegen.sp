* phase generator from a supply ramp, with the wrap gating as its load

.include $ROOT/cells/integrator.spice
.include $ROOT/benches/flash_strobe.inc

.param tclk = {1/6meg}

* supply ramp from 0 V and a clock that follows it
Vdda vdda 0 pwl(0 0 1u {vdd})
Vclk clock01 0 pulse(0 1 20n 2n 2n {tclk/2 - 2n} {tclk})
Bclk clock_source 0 v = v(vdda) * v(clock01)
Rclk clock_source clk 100
XCclk clk 0 cparasitic c=20f
Bvcm vcm 0 v = v(vdda) / 2

* references through 20 Ohm with local decoupling
Bvrp vrp_source 0 v = v(vdda) / 2 + 0.6
Rvrp vrp_source vrp 20
Cvrp vrp 0 50p
Bvrn vrn_source 0 v = v(vdda) / 2 - 0.6
Rvrn vrn_source vrn 20
Cvrn vrn 0 50p

* pre-wrap output 6 mV beyond VRP, 6 mV beyond VRN, then at VCM
* 1 mV beyond the 5 mV within which the comparators' threshold in the circuit may lie (wrap_threshold), so that
* every enable gets its turn at every corner: at 1 mV the UP enable never rose at ff_hot, where that threshold
* sits 1.2 mV above VRP. The decision time 1 mV beyond each threshold is the wrap_threshold bench's.
.param overdrive=6m
* The steps fall 40 ns after a clock edge, never between a strobe and its
* decision, whichever slot that edge starts.
Vpattern pattern 0 pwl(0 0 60n 0 62n {0.6+overdrive} 560n {0.6+overdrive} 562n {-0.6-overdrive} 1060n {-0.6-overdrive} 1062n 0 1560n 0
+ 1562n {0.6+overdrive} 2060n {0.6+overdrive} 2062n {-0.6-overdrive} 2560n {-0.6-overdrive} 2562n 0 3060n 0
+ 3062n {0.6+overdrive} 3560n {0.6+overdrive} 3562n {-0.6-overdrive} 4060n {-0.6-overdrive} 4062n 0 4560n 0)
Bvo vo_source 0 v = v(vdda) / 2 + v(pattern)
Rvo vo_source vo 100
Cvo vo 0 0.8p

Xdut clk p1 p1b p1e p1eb p2 p2b p3 p3b stw stf clka vdda 0 phasegen

* wrap comparators, hold latches and enables of the integrator
Xwrap vo vrp vrn stw p3 p3b wup wupb wdn wdnb wno wnob vdda 0 wrapgate

* switch loads of the integrator
Xload1_1 vcm vcm p1 p1b vdda 0 tgate
Xload1_2 vcm vcm p1 p1b vdda 0 tgate
Xload1_3 vcm vcm p1 p1b vdda 0 tgate
Xload1_4 vcm vcm p1 p1b vdda 0 tgate
Xload1_5 vcm vcm p1 p1b vdda 0 tgate
Xload1e_1 vcm vcm p1e p1eb vdda 0 tgate
Xload2_1 vcm vcm p2 p2b vdda 0 tgate
Xload2_2 vcm vcm p2 p2b vdda 0 tgate
Xloadu_1 vcm vcm wup wupb vdda 0 tgate
Xloadu_2 vcm vcm wup wupb vdda 0 tgate
Xloadd_1 vcm vcm wdn wdnb vdda 0 tgate
Xloadd_2 vcm vcm wdn wdnb vdda 0 tgate
Xloadn_1 vcm vcm wno wnob vdda 0 tgate
Xloadn_2 vcm vcm wno wnob vdda 0 tgate

* wire loads
XCw1 p1 0 cparasitic c=20f
XCw1b p1b 0 cparasitic c=20f
XCw1e p1e 0 cparasitic c=10f
XCw1eb p1eb 0 cparasitic c=10f
XCw2 p2 0 cparasitic c=20f
XCw2b p2b 0 cparasitic c=20f
XCw3 p3 0 cparasitic c=20f
XCw3b p3b 0 cparasitic c=20f
XCwu wup 0 cparasitic c=10f
XCwub wupb 0 cparasitic c=10f
XCwd wdn 0 cparasitic c=10f
XCwdb wdnb 0 cparasitic c=10f
XCwn wno 0 cparasitic c=10f
XCwnb wnob 0 cparasitic c=10f
XCstw stw 0 cparasitic c=40f
XCclka clka 0 cparasitic c=30f

.control
* run from every node at 0 V
save v(vdda) v(clk) v(p1) v(p1b) v(p1e) v(p1eb) v(p2) v(p2b) v(p3) v(p3b) v(stw) v(stf) v(stfb) v(clka) i(vdda) i(vstrobe)
save v(wup) v(wupb) v(wdn) v(wdnb) v(wno) v(wnob) v(xwrap.up) v(xwrap.dn)
tran 0.5n 4.6u

let vdd_final = v(vdda)[length(v(vdda)) - 1]
let vh = vdd_final / 2
let period = 500n
let failed = 0

* find supply at 90 %
let t90 = -1
meas tran t90 when v(vdda)=$&vdd_final*0.9 rise=1 > /dev/null
if t90 lt 0
  let failed = 1
end

* find the first correct sequence after the ramp
let start = t90
let startup = -1
let tries = 0
while tries lt 6
  let c1r = -1
  let c1f = -1
  let c2r = -1
  let c2f = -1
  let c3r = -1
  let c3f = -1
  meas tran c1r when v(p1)=$&vh rise=1 td=$&start > /dev/null
  meas tran c1f when v(p1)=$&vh fall=1 td=$&c1r > /dev/null
  meas tran c2r when v(p2)=$&vh rise=1 td=$&c1r > /dev/null
  meas tran c2f when v(p2)=$&vh fall=1 td=$&c2r > /dev/null
  meas tran c3r when v(p3)=$&vh rise=1 td=$&c2r > /dev/null
  meas tran c3f when v(p3)=$&vh fall=1 td=$&c3r > /dev/null
  if c3f lt 0
    break
  end
  let good = (c1r gt 0) & (c2r gt c1f) & (c3r gt c2f) & (c1f - c1r gt 100n) & (c2f - c2r gt 100n) & (c3f - c3r gt 100n)
  let good = good & (c2r - c1f lt 30n) & (c3r - c2f lt 30n)
  if good
    let startup = ceil((c1r - t90) / period)
    break
  end
  let start = c1f
  let tries = tries + 1
end
if startup lt 0
  let failed = 1
end

* measure one cycle after start-up
let t1r = -1
let t1f = -1
let t1ef = -1
let t2r = -1
let t2f = -1
let t3r = -1
let t3f = -1
let t1r2 = -1
meas tran t1r when v(p1)=$&vh rise=1 td=2.4u > /dev/null
meas tran t1f when v(p1)=$&vh fall=1 td=$&t1r > /dev/null
meas tran t1ef when v(p1e)=$&vh fall=1 td=$&t1r > /dev/null
meas tran t2r when v(p2)=$&vh rise=1 td=$&t1f > /dev/null
meas tran t2f when v(p2)=$&vh fall=1 td=$&t2r > /dev/null
meas tran t3r when v(p3)=$&vh rise=1 td=$&t2f > /dev/null
meas tran t3f when v(p3)=$&vh fall=1 td=$&t3r > /dev/null
meas tran t1r2 when v(p1)=$&vh rise=1 td=$&t3f > /dev/null
compose cycle values $&t1r $&t1f $&t1ef $&t2r $&t2f $&t3r $&t3f $&t1r2
if vecmin(cycle) lt 0
  let failed = 1
end

* measure the complements in the same cycle
let b1r = -1
let b1er = -1
let b2f = -1
let b2r = -1
let b3f = -1
let b3r = -1
let b1f = -1
meas tran b1r when v(p1b)=$&vh rise=1 td=$&t1r > /dev/null
meas tran b1er when v(p1eb)=$&vh rise=1 td=$&t1r > /dev/null
meas tran b2f when v(p2b)=$&vh fall=1 td=$&b1r > /dev/null
meas tran b2r when v(p2b)=$&vh rise=1 td=$&b2f > /dev/null
meas tran b3f when v(p3b)=$&vh fall=1 td=$&b2r > /dev/null
meas tran b3r when v(p3b)=$&vh rise=1 td=$&b3f > /dev/null
meas tran b1f when v(p1b)=$&vh fall=1 td=$&b3r > /dev/null
compose complements values $&b1r $&b1er $&b2f $&b2r $&b3f $&b3r $&b1f
if vecmin(complements) lt 0
  let failed = 1
end

* measure the strobes against the switch edges that they follow
let sfr = -1
let sff = -1
let sbf = -1
let sbr = -1
let swr = -1
let swf = -1
meas tran sfr when v(stf)=$&vh rise=1 td=$&t1r > /dev/null
meas tran sff when v(stf)=$&vh fall=1 td=$&sfr > /dev/null
meas tran sbf when v(stfb)=$&vh fall=1 td=$&t1r > /dev/null
meas tran sbr when v(stfb)=$&vh rise=1 td=$&sbf > /dev/null
meas tran swr when v(stw)=$&vh rise=1 td=$&t2r > /dev/null
meas tran swf when v(stw)=$&vh fall=1 td=$&swr > /dev/null
compose strobes values $&sfr $&sff $&sbf $&sbr $&swr $&swf
if vecmin(strobes) lt 0
  let failed = 1
end
let p1_open = max(max(t1f, t1ef), max(b1r, b1er))
let p2_open = max(t2f, b2r)

* time the wrap enables' fall and the STW fall after each, over three cycles
* Exactly one enable is on in each P3, and the pattern gives each one a turn.
let enable_margin = 1
let enable_count = 0
foreach enable wup wdn wno
  let er = -1
  let ef = -1
  let ebr = -1
  let esf = -1
  meas tran er when v($enable)=$&vh rise=1 td=$&t1r > /dev/null
  meas tran ef when v($enable)=$&vh fall=1 td=$&er > /dev/null
  meas tran ebr when v({$enable}b)=$&vh rise=1 td=$&er > /dev/null
  meas tran esf when v(stw)=$&vh fall=1 td=$&ef > /dev/null
  compose enable_edges values $&er $&ef $&ebr $&esf
  if vecmin(enable_edges) lt 0
    let failed = 1
  else
    let margin = esf - max(ef, ebr)
    if margin gt 50n
      let failed = 1
    end
    let enable_margin = min(enable_margin, margin)
    let enable_count = enable_count + 1
  end
end

* time each comparator's decision at this overdrive against the P3 rise of its cycle
let decision_lead = 1
let decision_time = 0
foreach output xwrap.up xwrap.dn
  let decided = -1
  meas tran decided when v($output)=$&vh rise=1 td=$&t1r > /dev/null
  if decided lt 0
    let failed = 1
  end
  let found = 0
  let cycle_index = 1
  while cycle_index le 3
    let strobe = -1
    let rise3 = -1
    meas tran strobe when v(stw)=$&vh rise=$&cycle_index td=$&t1r > /dev/null
    meas tran rise3 when v(p3)=$&vh rise=$&cycle_index td=$&t1r > /dev/null
    if (strobe gt 0) & (rise3 gt strobe) & (decided gt strobe) & (decided lt strobe + 100n)
      let decision_lead = min(decision_lead, rise3 - decided)
      let decision_time = max(decision_time, decided - strobe)
      let found = 1
    end
    let cycle_index = cycle_index + 1
  end
  if found eq 0
    let failed = 1
  end
end

* average the supply current over two whole cycles
* The flash's strobe inverter draws through Vstrobe, which is left out.
let iavg = 1
let istrobe = -1
meas tran iavg avg i(vdda) from=$&t1r to=$&t1r+1u > /dev/null
meas tran istrobe avg i(vstrobe) from=$&t1r to=$&t1r+1u > /dev/null
if (iavg ge 0) | (istrobe le 0)
  let failed = 1
end

* report, or nothing when a measure failed
if failed
  echo "phasegen: a measure failed, no figures"
else
  let gap12 = t2r - t1f
  let gap23 = t3r - t2f
  let gap31 = t1r2 - t3f
  let gapb12 = b2f - b1r
  let gapb23 = b3f - b2r
  let gapb31 = b1f - b3r
  let gap_min_ns = min(min(min(gap12, gap23), min(gap31, gapb12)), min(gapb23, gapb31)) / 1n
  let gap_max_ns = max(max(max(gap12, gap23), max(gap31, gapb12)), max(gapb23, gapb31)) / 1n
  let p1_ns = (t1f - t1r) / 1n
  let p2_ns = (t2f - t2r) / 1n
  let p3_ns = (t3f - t3r) / 1n
  let phase_min_ns = min(min(p1_ns, p2_ns), p3_ns)
  let p1e_lead_ns = (t1f - t1ef) / 1n
  let stf_ns = (sff - sfr) / 1n
  let stf_fall_margin_ns = (sff - p1_open) / 1n
  let stfb_rise_margin_ns = (sbr - p1_open) / 1n
  let stw_rise_margin_ns = (swr - p2_open) / 1n
  let stw_fall_margin_ns = enable_margin / 1n
  let stw_in_p1 = (swf gt t1r2) & (swf lt t1r2 + 100n)
  let stw_lead_ns = (t3r - swr) / 1n
  let decision_ns = decision_time / 1n
  let decision_lead_ns = decision_lead / 1n
  let startup_cycles = startup
  let idd_ua = -(iavg + istrobe) / 1u
  let strobe_idd_ua = istrobe / 1u
  let gap_p1p2_ns = gap12 / 1n
  let gap_p2p3_ns = gap23 / 1n
  let gap_p3p1_ns = gap31 / 1n
  let gap_p1bp2b_ns = gapb12 / 1n
  let gap_p2bp3b_ns = gapb23 / 1n
  let gap_p3bp1b_ns = gapb31 / 1n
  print gap_p1p2_ns gap_p2p3_ns gap_p3p1_ns gap_p1bp2b_ns gap_p2bp3b_ns gap_p3bp1b_ns
  print gap_min_ns gap_max_ns p1_ns p2_ns p3_ns phase_min_ns p1e_lead_ns stf_ns
  print stf_fall_margin_ns stfb_rise_margin_ns stw_rise_margin_ns stw_fall_margin_ns stw_in_p1 stw_lead_ns decision_ns decision_lead_ns
  print startup_cycles idd_ua strobe_idd_ua
end
.endc
.end
