* flash unit decisions and output excursions at fine time steps

* supplies
VDD vdda 0 {vdd}
VDL vddd 0 {vddd}

* strobe at 2 MHz through the flash's shared inverter and its load
VSTF stf_src 0 pulse(0 {vdd} 20n 2n 2n 146n 500n)
RSTF stf_src stf 100
XMsn stfb stf 0 0 sg13_hv_nmos w=1u l=0.45u
XMsp stfb stf vdda vdda sg13_hv_pmos w=2.5u l=0.45u
XCWstrobe stfb 0 cparasitic c=400f

* taps at both ends of the ladder
.param low={vdd/2-0.6+1.2/32}
.param high={vdd/2-0.6+31*1.2/32}
VTAPL tapl_src 0 {low}
RTAPL tapl_src tapl 600
XCTAPL tapl 0 cap_cmim w=11.5u l=11.5u
VTAPH taph_src 0 {high}
RTAPH taph_src taph 600
XCTAPH taph 0 cap_cmim w=11.5u l=11.5u

* VO 1 mV either side of each tap, the sign flipped in every reset
VVOL vol_src 0 pwl(0 {low+1m} 300n {low+1m} 305n {low-1m} 800n {low-1m} 805n {low+1m})
VVOH voh_src 0 pwl(0 {high+1m} 300n {high+1m} 305n {high-1m} 800n {high-1m} 805n {high+1m})
ROTAL vol_src vol 500
XCVOL vol 0 cparasitic c=1p
ROTAH voh_src voh 500
XCVOH voh 0 cparasitic c=1p

* units under test, as in the flash
XB vbn vbp vdda 0 preamp_bias
XPL vol tapl outpl outnl vbp vdda 0 preamp_p
XLL outpl outnl stfb tl vdda vddd 0 flashlatch
XPH voh taph outph outnh vbn vdda 0 preamp_n
XLH outph outnh stfb th vdda vddd 0 flashlatch
* routed logic inputs as in benches/macro_harness.inc: an sg13g2_xor2_1 input (pin A, 5.745 fF,
* sg13g2_stdcell_typ_1p20V_25C.lib) and 15 fF of wire
XCTL tl 0 cparasitic c=20.75f
XCTH th 0 cparasitic c=20.75f

* A coarse step makes the latch edges overshoot by a millivolt or two in the
* integration alone, so this bench steps at 10 ps.
.tran 10p 1100n
.save v(stf) v(tl) v(th) v(xll.ti) v(xll.tbi) v(xlh.ti) v(xlh.tbi)
.csparam supply={vdd}
.csparam logic={vddd}

.control
run
let half = supply/2
let logic_half = logic/2

* time both units on the falling and the rising decision
let tdec = 0
let timed = 0
foreach node tl th
  foreach strobe 2 3
    let t = -1
    let t_start = ($strobe - 1)*500n
    meas tran t trig v(stf) val=$&half rise=$strobe targ v($node) val=$&logic_half cross=1 td=$&t_start > /dev/null
    if t > 0
      let tdec = max(tdec, t)
      let timed = timed + 1
    end
  end
end
let tdec_1mv_ns = 1e9*tdec
if timed ne 4
  echo "ERROR: a unit missed a decision at 1 mV"
  let tdec_1mv_ns = 1e6
end

* take the largest excursion past the VDDD rails
* The units hold no thin-oxide device (scripts/devices.tcl). T drives the logic's thin-oxide inputs,
* so its excursion past VDDD or VSS is printed, with that of the latch nodes.
let t_past_rail_mv = 0
let latch_past_rail_mv = 0
foreach unit l h
  let to = v(t$unit)
  let t_past_rail_mv = max(t_past_rail_mv, 1e3*max(vecmax(to - logic), vecmax(-to)))
  let ti = v(xl{$unit}.ti)
  let tbi = v(xl{$unit}.tbi)
  let s = max(max(vecmax(ti - logic), vecmax(-ti)), max(vecmax(tbi - logic), vecmax(-tbi)))
  let latch_past_rail_mv = max(latch_past_rail_mv, 1e3*s)
end

echo "tdec_1mv_ns = $&tdec_1mv_ns"
echo "t_past_rail_mv = $&t_past_rail_mv"
echo "latch_past_rail_mv = $&latch_past_rail_mv"
.endc
.end
