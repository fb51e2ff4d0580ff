* flash unit thresholds under mismatch

* supplies
VDD vdda 0 {vdd}
VDL vddd 0 {vddd}

* strobe at 2 MHz, high for 146 ns, through the flash's shared inverter
VSTF stf_src 0 pulse(0 {vdd} 20n 2n 2n 146n 500n)
RSTF stf_src stf 100
XMsn stfb stf 0 0 sg13_hv_nmos w=3u l=0.45u
XMsp stfb stf vdda vdda sg13_hv_pmos w=8u l=0.45u
XCWstrobe stfb 0 cparasitic c=300f

* taps at both ends of the ladder, through the ladder's resistance
.param low={vdd/2-0.6+1.2/32}
.param high={vdd/2-0.6+31*1.2/32}
VTAPL tapl_src 0 {low}
RTAPL tapl_src tapl 600
XCTAPL tapl 0 cap_cmim w=11.5u l=11.5u
VTAPH taph_src 0 {high}
RTAPH taph_src taph 600
XCTAPH taph 0 cap_cmim w=11.5u l=11.5u

* input staircase from -12 to +12 mV about each tap, 0.5 mV a cycle, stepped in reset
VVOL vol_src 0 pwl(
+ 0 {low-12.0m} 800n {low-12.0m}
+ 805n {low-11.5m} 1300n {low-11.5m}
+ 1305n {low-11.0m} 1800n {low-11.0m}
+ 1805n {low-10.5m} 2300n {low-10.5m}
+ 2305n {low-10.0m} 2800n {low-10.0m}
+ 2805n {low-9.5m} 3300n {low-9.5m}
+ 3305n {low-9.0m} 3800n {low-9.0m}
+ 3805n {low-8.5m} 4300n {low-8.5m}
+ 4305n {low-8.0m} 4800n {low-8.0m}
+ 4805n {low-7.5m} 5300n {low-7.5m}
+ 5305n {low-7.0m} 5800n {low-7.0m}
+ 5805n {low-6.5m} 6300n {low-6.5m}
+ 6305n {low-6.0m} 6800n {low-6.0m}
+ 6805n {low-5.5m} 7300n {low-5.5m}
+ 7305n {low-5.0m} 7800n {low-5.0m}
+ 7805n {low-4.5m} 8300n {low-4.5m}
+ 8305n {low-4.0m} 8800n {low-4.0m}
+ 8805n {low-3.5m} 9300n {low-3.5m}
+ 9305n {low-3.0m} 9800n {low-3.0m}
+ 9805n {low-2.5m} 10300n {low-2.5m}
+ 10305n {low-2.0m} 10800n {low-2.0m}
+ 10805n {low-1.5m} 11300n {low-1.5m}
+ 11305n {low-1.0m} 11800n {low-1.0m}
+ 11805n {low-0.5m} 12300n {low-0.5m}
+ 12305n {low+0.0m} 12800n {low+0.0m}
+ 12805n {low+0.5m} 13300n {low+0.5m}
+ 13305n {low+1.0m} 13800n {low+1.0m}
+ 13805n {low+1.5m} 14300n {low+1.5m}
+ 14305n {low+2.0m} 14800n {low+2.0m}
+ 14805n {low+2.5m} 15300n {low+2.5m}
+ 15305n {low+3.0m} 15800n {low+3.0m}
+ 15805n {low+3.5m} 16300n {low+3.5m}
+ 16305n {low+4.0m} 16800n {low+4.0m}
+ 16805n {low+4.5m} 17300n {low+4.5m}
+ 17305n {low+5.0m} 17800n {low+5.0m}
+ 17805n {low+5.5m} 18300n {low+5.5m}
+ 18305n {low+6.0m} 18800n {low+6.0m}
+ 18805n {low+6.5m} 19300n {low+6.5m}
+ 19305n {low+7.0m} 19800n {low+7.0m}
+ 19805n {low+7.5m} 20300n {low+7.5m}
+ 20305n {low+8.0m} 20800n {low+8.0m}
+ 20805n {low+8.5m} 21300n {low+8.5m}
+ 21305n {low+9.0m} 21800n {low+9.0m}
+ 21805n {low+9.5m} 22300n {low+9.5m}
+ 22305n {low+10.0m} 22800n {low+10.0m}
+ 22805n {low+10.5m} 23300n {low+10.5m}
+ 23305n {low+11.0m} 23800n {low+11.0m}
+ 23805n {low+11.5m} 24300n {low+11.5m}
+ 24305n {low+12.0m} 24500n {low+12.0m})
VVOH voh_src 0 pwl(
+ 0 {high-12.0m} 800n {high-12.0m}
+ 805n {high-11.5m} 1300n {high-11.5m}
+ 1305n {high-11.0m} 1800n {high-11.0m}
+ 1805n {high-10.5m} 2300n {high-10.5m}
+ 2305n {high-10.0m} 2800n {high-10.0m}
+ 2805n {high-9.5m} 3300n {high-9.5m}
+ 3305n {high-9.0m} 3800n {high-9.0m}
+ 3805n {high-8.5m} 4300n {high-8.5m}
+ 4305n {high-8.0m} 4800n {high-8.0m}
+ 4805n {high-7.5m} 5300n {high-7.5m}
+ 5305n {high-7.0m} 5800n {high-7.0m}
+ 5805n {high-6.5m} 6300n {high-6.5m}
+ 6305n {high-6.0m} 6800n {high-6.0m}
+ 6805n {high-5.5m} 7300n {high-5.5m}
+ 7305n {high-5.0m} 7800n {high-5.0m}
+ 7805n {high-4.5m} 8300n {high-4.5m}
+ 8305n {high-4.0m} 8800n {high-4.0m}
+ 8805n {high-3.5m} 9300n {high-3.5m}
+ 9305n {high-3.0m} 9800n {high-3.0m}
+ 9805n {high-2.5m} 10300n {high-2.5m}
+ 10305n {high-2.0m} 10800n {high-2.0m}
+ 10805n {high-1.5m} 11300n {high-1.5m}
+ 11305n {high-1.0m} 11800n {high-1.0m}
+ 11805n {high-0.5m} 12300n {high-0.5m}
+ 12305n {high+0.0m} 12800n {high+0.0m}
+ 12805n {high+0.5m} 13300n {high+0.5m}
+ 13305n {high+1.0m} 13800n {high+1.0m}
+ 13805n {high+1.5m} 14300n {high+1.5m}
+ 14305n {high+2.0m} 14800n {high+2.0m}
+ 14805n {high+2.5m} 15300n {high+2.5m}
+ 15305n {high+3.0m} 15800n {high+3.0m}
+ 15805n {high+3.5m} 16300n {high+3.5m}
+ 16305n {high+4.0m} 16800n {high+4.0m}
+ 16805n {high+4.5m} 17300n {high+4.5m}
+ 17305n {high+5.0m} 17800n {high+5.0m}
+ 17805n {high+5.5m} 18300n {high+5.5m}
+ 18305n {high+6.0m} 18800n {high+6.0m}
+ 18805n {high+6.5m} 19300n {high+6.5m}
+ 19305n {high+7.0m} 19800n {high+7.0m}
+ 19805n {high+7.5m} 20300n {high+7.5m}
+ 20305n {high+8.0m} 20800n {high+8.0m}
+ 20805n {high+8.5m} 21300n {high+8.5m}
+ 21305n {high+9.0m} 21800n {high+9.0m}
+ 21805n {high+9.5m} 22300n {high+9.5m}
+ 22305n {high+10.0m} 22800n {high+10.0m}
+ 22805n {high+10.5m} 23300n {high+10.5m}
+ 23305n {high+11.0m} 23800n {high+11.0m}
+ 23805n {high+11.5m} 24300n {high+11.5m}
+ 24305n {high+12.0m} 24500n {high+12.0m})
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

.tran 5n 24500n
.save v(vol) v(voh) v(tapl) v(taph) v(tl) v(th)
.csparam logic={vddd}
.csparam cycles=49

.control
run
let half = logic/2
let period = 500n

* find where each unit's reading first rises and check that it stays high
let first_low = -1
let first_high = -1
let toggles_low = 0
let toggles_high = 0
let last_low = 0
let last_high = 0
let n = 0
while n < cycles
  let t_read = n*period + 280n
  let bit_low = 1e6
  let bit_high = 1e6
  meas tran bit_low find v(tl) at=$&t_read > /dev/null
  meas tran bit_high find v(th) at=$&t_read > /dev/null
  if bit_low = 1e6 | bit_high = 1e6
    let toggles_low = 1e6
  end
  let bit_low = bit_low gt half
  let bit_high = bit_high gt half
  if bit_low ne last_low
    let toggles_low = toggles_low + 1
    if first_low < 0
      let first_low = n
    end
  end
  if bit_high ne last_high
    let toggles_high = toggles_high + 1
    if first_high < 0
      let first_high = n
    end
  end
  let last_low = bit_low
  let last_high = bit_high
  let n = n + 1
end

* take each threshold halfway between the last step read low and the first read high
let offset_p_mv = -12 + 0.5*first_low - 0.25
let offset_n_mv = -12 + 0.5*first_high - 0.25
if toggles_low ne 1 | first_low < 1
  echo "ERROR: the pmos-input unit did not cross once inside the staircase"
  let offset_p_mv = 1e6
end
if toggles_high ne 1 | first_high < 1
  echo "ERROR: the nmos-input unit did not cross once inside the staircase"
  let offset_n_mv = 1e6
end
echo "offset_p_mv = $&offset_p_mv"
echo "offset_n_mv = $&offset_n_mv"
.endc
.end
