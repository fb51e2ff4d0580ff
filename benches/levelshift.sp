* level shifter delay, edges, current and output excursions

* supplies
VDA vdda 0 {vdd}
VDD vddd 0 {vddd}

* input toggling at 2 MHz from a comparator-like driver
VIN in_src 0 pulse(0 {vdd} 50n 2n 2n 248n 500n)
RIN in_src in 500

* shifter under test, loaded as CLKD in the macro: its 20 fF wire estimate in cells/trident.spice and the
* harness's register clock pin with its wire (17.8 fF)
XLS in out vdda vddd 0 levelshift
XCW out 0 cparasitic c=37.8f

.tran 10p 1050n
.save v(in) v(out) v(xls.mid) i(VDA) i(VDD)
.csparam supply={vdd}
.csparam logic={vddd}

.control
run
let in_half = supply/2
let out_half = logic/2

* time both edges on the second cycle
let rise_s = -1
let fall_s = -1
meas tran rise_s trig v(in) val=$&in_half rise=2 targ v(out) val=$&out_half rise=2 > /dev/null
meas tran fall_s trig v(in) val=$&in_half fall=2 targ v(out) val=$&out_half fall=2 > /dev/null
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
meas tran qa integ i(VDA) from=40n to=1040n > /dev/null
meas tran qd integ i(VDD) from=40n to=1040n > /dev/null
let idda_ua = -1e6*qa/1000n
let iddd_ua = -1e6*qd/1000n

* time the output edges, 10 to 90 %
let lo10 = 0.1*logic
let hi90 = 0.9*logic
let tr_s = -1
let tf_s = -1
meas tran tr_s trig v(out) val=$&lo10 rise=2 targ v(out) val=$&hi90 rise=2 > /dev/null
meas tran tf_s trig v(out) val=$&hi90 fall=2 targ v(out) val=$&lo10 fall=2 > /dev/null
let tls_edge_rise_ns = 1e9*tr_s
let tls_edge_fall_ns = 1e9*tf_s
if (tr_s eq -1) | (tf_s eq -1)
  echo "ERROR: levelshift output edges not timed"
  let tls_edge_rise_ns = 1e6
  let tls_edge_fall_ns = 1e6
end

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
echo "out_past_rail_mv = $&out_past_rail_mv"
echo "mid_past_rail_mv = $&mid_past_rail_mv"
.endc
.end
