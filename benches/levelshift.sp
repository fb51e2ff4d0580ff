* level shifter delay, edges, current and output excursions

* supplies
* The shifter has its own VDDA source, so that the phase generator's current is not counted in its own.
VDA vdda 0 {vdd}
VLS vdda_shifter 0 {vdd}
VDD vddd 0 {vddd}

* CLKA from the phase generator, as in the macro
.include $ROOT/benches/core_clock.inc
.include $ROOT/benches/flash_strobe.inc

* shifter under test, loaded as CLKD in the macro: its 20 fF wire estimate in cells/trident.spice and the
* harness's register clock pin with its wire (17.8 fF)
XLS clka out vdda_shifter vddd 0 levelshift
XCW out 0 cparasitic c=37.8f

.tran 10p 1050n
.save v(clka) v(out) v(xls.mid) i(VLS) i(VDD)
.csparam supply={vdd}
.csparam logic={vddd}

.control
run
let in_half = supply/2
let out_half = logic/2

* time both edges on the second cycle
let rise_s = -1
let fall_s = -1
meas tran rise_s trig v(clka) val=$&in_half rise=2 targ v(out) val=$&out_half rise=2 > /dev/null
meas tran fall_s trig v(clka) val=$&in_half fall=2 targ v(out) val=$&out_half fall=2 > /dev/null
let tls_rise_ns = 1e9*rise_s
let tls_fall_ns = 1e9*fall_s
* A threshold below VDDA/2 gives a small negative delay, which is no fault
if (rise_s eq -1) | (fall_s eq -1)
  echo "ERROR: levelshift output did not follow its input"
  let tls_rise_ns = 1e6
  let tls_fall_ns = 1e6
end

* check the output levels late in each half cycle
meas tran high_v find v(out) at=790n > /dev/null
meas tran low_v find v(out) at=1040n > /dev/null
if high_v < 0.9*logic | low_v > 0.1*logic
  echo "ERROR: levelshift output misses its rails"
  let tls_rise_ns = 1e6
end

* average both supplies over the two whole cycles from 40 ns
meas tran qa integ i(VLS) from=40n to=1040n > /dev/null
meas tran qd integ i(VDD) from=40n to=1040n > /dev/null
let idda_ua = -1e6*qa/1000n
let iddd_ua = -1e6*qd/1000n

* time the output edges, 10 to 90 %
let lo10 = 0.1*logic
let hi90 = 0.9*logic
let tr_s = -1
let tf_s = -1
meas tran tr_s trig v(out) val=$&lo10 rise=1 td=600n targ v(out) val=$&hi90 rise=1 td=600n > /dev/null
meas tran tf_s trig v(out) val=$&hi90 fall=1 td=750n targ v(out) val=$&lo10 fall=1 td=750n > /dev/null
let tls_edge_rise_ns = 1e9*tr_s
let tls_edge_fall_ns = 1e9*tf_s
if (tr_s eq -1) | (tf_s eq -1)
  echo "ERROR: levelshift output edges not timed"
  let tls_edge_rise_ns = 1e6
  let tls_edge_fall_ns = 1e6
end

* time CLKA's rising edge, 10 to 90 %, for the record
let in10 = 0.1*supply
let in90 = 0.9*supply
let ta_s = -1
meas tran ta_s trig v(clka) val=$&in10 rise=1 td=600n targ v(clka) val=$&in90 rise=1 td=600n > /dev/null
let clka_edge_ns = 1e9*ta_s

* take the largest excursion past the VDDD rails
* The shifter holds no thin-oxide device (scripts/devices.tcl). OUT clocks the logic's thin-oxide
* inputs, so its excursion is printed, with MID's.
let o = v(out)
let m = v(xls.mid)
let out_past_rail_mv = 1e3*max(vecmax(o - logic), vecmax(-o))
let mid_past_rail_mv = 1e3*max(vecmax(m - logic), vecmax(-m))

echo "tls_rise_ns = $&tls_rise_ns"
echo "tls_fall_ns = $&tls_fall_ns"
echo "idda_ua = $&idda_ua"
echo "iddd_ua = $&iddd_ua"
echo "tls_edge_rise_ns = $&tls_edge_rise_ns"
echo "tls_edge_fall_ns = $&tls_edge_fall_ns"
echo "clka_edge_ns = $&clka_edge_ns"
echo "out_past_rail_mv = $&out_past_rail_mv"
echo "mid_past_rail_mv = $&mid_past_rail_mv"
.endc
.end
