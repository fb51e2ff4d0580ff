* phase generator from a supply ramp
.param tclk = {1/6meg}

* supply ramp from 0 V and a clock that follows it
Vdda vdda 0 pwl(0 0 1u {vdd})
Vclk clock01 0 pulse(0 1 20n 2n 2n {tclk/2 - 2n} {tclk})
Bclk clock_source 0 v = v(vdda) * v(clock01)
Rclk clock_source clk 100
Bvcm vcm 0 v = v(vdda) / 2

Xdut clk p1 p1b p1e p1eb p2 p2b p3 p3b stw stf clka vdda 0 phasegen

* switch loads
Xload1_1 vcm vcm p1 p1b vdda 0 tgate
Xload1_2 vcm vcm p1 p1b vdda 0 tgate
Xload1_3 vcm vcm p1 p1b vdda 0 tgate
Xload1_4 vcm vcm p1 p1b vdda 0 tgate
Xload1_5 vcm vcm p1 p1b vdda 0 tgate
Xload1_6 vcm vcm p1 p1b vdda 0 tgate
Xload1_7 vcm vcm p1 p1b vdda 0 tgate
Xload1_8 vcm vcm p1 p1b vdda 0 tgate
Xload1e_1 vcm vcm p1e p1eb vdda 0 tgate
Xload1e_2 vcm vcm p1e p1eb vdda 0 tgate
Xload2_1 vcm vcm p2 p2b vdda 0 tgate
Xload2_2 vcm vcm p2 p2b vdda 0 tgate
Xload2_3 vcm vcm p2 p2b vdda 0 tgate
Xload2_4 vcm vcm p2 p2b vdda 0 tgate
Xload2_5 vcm vcm p2 p2b vdda 0 tgate
Xload2_6 vcm vcm p2 p2b vdda 0 tgate
Xload2_7 vcm vcm p2 p2b vdda 0 tgate
Xload2_8 vcm vcm p2 p2b vdda 0 tgate
Xload3_1 vcm vcm p3 p3b vdda 0 tgate
Xload3_2 vcm vcm p3 p3b vdda 0 tgate
Xload3_3 vcm vcm p3 p3b vdda 0 tgate
Xload3_4 vcm vcm p3 p3b vdda 0 tgate
Xload3_5 vcm vcm p3 p3b vdda 0 tgate
Xload3_6 vcm vcm p3 p3b vdda 0 tgate
Xload3_7 vcm vcm p3 p3b vdda 0 tgate
Xload3_8 vcm vcm p3 p3b vdda 0 tgate

* wire and strobe loads
* STF carries an estimate of the clock inputs of the 31 flash units.
XCw1 p1 0 cparasitic c=20f
XCw1b p1b 0 cparasitic c=20f
XCw1e p1e 0 cparasitic c=10f
XCw1eb p1eb 0 cparasitic c=10f
XCw2 p2 0 cparasitic c=20f
XCw2b p2b 0 cparasitic c=20f
XCw3 p3 0 cparasitic c=20f
XCw3b p3b 0 cparasitic c=20f
XCstf stf 0 cparasitic c=600f
XCstw stw 0 cparasitic c=40f
XCclka clka 0 cparasitic c=30f

.control
* run from every node at 0 V
save v(vdda) v(clk) v(p1) v(p1b) v(p1e) v(p2) v(p2b) v(p3) v(p3b) v(stw) v(stf) v(clka) i(vdda)
tran 0.5n 4.2u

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
let b2f = -1
let b2r = -1
let b3f = -1
let b3r = -1
let b1f = -1
meas tran b1r when v(p1b)=$&vh rise=1 td=$&t1r > /dev/null
meas tran b2f when v(p2b)=$&vh fall=1 td=$&b1r > /dev/null
meas tran b2r when v(p2b)=$&vh rise=1 td=$&b2f > /dev/null
meas tran b3f when v(p3b)=$&vh fall=1 td=$&b2r > /dev/null
meas tran b3r when v(p3b)=$&vh rise=1 td=$&b3f > /dev/null
meas tran b1f when v(p1b)=$&vh fall=1 td=$&b3r > /dev/null
compose complements values $&b1r $&b2f $&b2r $&b3f $&b3r $&b1f
if vecmin(complements) lt 0
  let failed = 1
end

* measure the strobes
let sfr = -1
let sff = -1
let swr = -1
meas tran sfr when v(stf)=$&vh rise=1 td=$&t1r > /dev/null
meas tran sff when v(stf)=$&vh fall=1 td=$&sfr > /dev/null
meas tran swr when v(stw)=$&vh rise=1 td=$&t2r > /dev/null
compose strobes values $&sfr $&sff $&swr
if vecmin(strobes) lt 0
  let failed = 1
end

* average the supply current over two whole cycles
let iavg = 1
meas tran iavg avg i(vdda) from=$&t1r to=$&t1r+1u > /dev/null
if iavg ge 0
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
  let p1e_lead_ns = (t1f - t1ef) / 1n
  let stf_ns = (sff - sfr) / 1n
  let stf_in_p1 = (sfr gt t1r) & (sff lt t1f)
  let stf_end_lead_ns = (t1f - sff) / 1n
  let stw_lead_ns = (t3r - swr) / 1n
  let startup_cycles = startup
  let idd_ua = -iavg / 1u
  let gap_p1p2_ns = gap12 / 1n
  let gap_p2p3_ns = gap23 / 1n
  let gap_p3p1_ns = gap31 / 1n
  let gap_p1bp2b_ns = gapb12 / 1n
  let gap_p2bp3b_ns = gapb23 / 1n
  let gap_p3bp1b_ns = gapb31 / 1n
  print gap_p1p2_ns gap_p2p3_ns gap_p3p1_ns gap_p1bp2b_ns gap_p2bp3b_ns gap_p3bp1b_ns
  print gap_min_ns gap_max_ns p1_ns p2_ns p3_ns p1e_lead_ns stf_ns stf_in_p1 stf_end_lead_ns stw_lead_ns startup_cycles idd_ua
end
.endc
.end
