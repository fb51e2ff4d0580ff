* comparator decision time and polarity

* The NMOS-input latch is in no product netlist, so it is not in the
* sign-off's library and its file is included here.
.include $ROOT/cells/strongarm.spice

* supplies, one per comparator to read its current
VDN vddn 0 {vdd}
VDP vddp 0 {vdd}

* strobe at 2 MHz with 2 ns edges through the driver's resistance
VCK strobe 0 pulse(0 {vdd} 20n 2n 2n 146n 500n)
RCK strobe ck 200

* inputs at the wrap thresholds, 1 mV apart with the sign flipped on every strobe
.param overdrive=1m
.param cmn={vdd/2+0.6}
.param cmp={vdd/2-0.6}
VNP srcnp 0 pwl(0 {cmn+overdrive/2} 300n {cmn+overdrive/2} 305n {cmn-overdrive/2} 800n {cmn-overdrive/2} 805n {cmn+overdrive/2})
VNN srcnn 0 pwl(0 {cmn-overdrive/2} 300n {cmn-overdrive/2} 305n {cmn+overdrive/2} 800n {cmn+overdrive/2} 805n {cmn-overdrive/2})
VPP srcpp 0 pwl(0 {cmp+overdrive/2} 300n {cmp+overdrive/2} 305n {cmp-overdrive/2} 800n {cmp-overdrive/2} 805n {cmp+overdrive/2})
VPN srcpn 0 pwl(0 {cmp-overdrive/2} 300n {cmp-overdrive/2} 305n {cmp+overdrive/2} 800n {cmp+overdrive/2} 805n {cmp-overdrive/2})
RNP srcnp inpn 100
RNN srcnn innn 100
RPP srcpp inpp 100
RPN srcpn innp 100

* comparators under test
XN inpn innn ck outpn outnn vddn 0 strongarm
XP inpp innp ck outpp outnp vddp 0 strongarm_p

* output wiring and the level shifter input
XCW1 outpn 0 cparasitic c=10f
XCW2 outnn 0 cparasitic c=10f
XCW3 outpp 0 cparasitic c=10f
XCW4 outnp 0 cparasitic c=10f

.csparam supply={vdd}
.tran 0.5n 1500n
.save v(ck) v(outpn) v(outnn) v(outpp) v(outnp) i(VDN) i(VDP)

.control
run
let half = supply/2

* time the falling decision on strobe 2 and the rising one on strobe 3
let tdn2 = -1
let tdn3 = -1
let tdp2 = -1
let tdp3 = -1
meas tran tdn2 trig v(ck) val=$&half rise=2 targ v(outnn) val=$&half rise=1 td=500n > /dev/null
meas tran tdn3 trig v(ck) val=$&half rise=3 targ v(outpn) val=$&half rise=1 td=1000n > /dev/null
meas tran tdp2 trig v(ck) val=$&half rise=2 targ v(outnp) val=$&half rise=1 td=500n > /dev/null
meas tran tdp3 trig v(ck) val=$&half rise=3 targ v(outpp) val=$&half rise=1 td=1000n > /dev/null

* sample the outputs late in each strobe and late in each reset
meas tran n1 find v(outpn) at=160n > /dev/null
meas tran n1r find v(outpn) at=490n > /dev/null
meas tran n2 find v(outpn) at=660n > /dev/null
meas tran n2r find v(outpn) at=990n > /dev/null
meas tran n3 find v(outpn) at=1160n > /dev/null
meas tran n3r find v(outpn) at=1490n > /dev/null
meas tran p1 find v(outpp) at=160n > /dev/null
meas tran p1r find v(outpp) at=490n > /dev/null
meas tran p2 find v(outpp) at=660n > /dev/null
meas tran p2r find v(outpp) at=990n > /dev/null
meas tran p3 find v(outpp) at=1160n > /dev/null
meas tran p3r find v(outpp) at=1490n > /dev/null

* check that each strobe decided the right way and the latch held it
let ok_n = 0
let ok_p = 0
if n1 > 0.9*supply & n1r > 0.9*supply & n2 < 0.1*supply & n2r < 0.1*supply & n3 > 0.9*supply & n3r > 0.9*supply
  let ok_n = 1
end
if p1 > 0.9*supply & p1r > 0.9*supply & p2 < 0.1*supply & p2r < 0.1*supply & p3 > 0.9*supply & p3r > 0.9*supply
  let ok_p = 1
end
if ok_n = 0
  echo "ERROR: strongarm decided the wrong way or lost its decision"
end
if ok_p = 0
  echo "ERROR: strongarm_p decided the wrong way or lost its decision"
end

* report the slower of the two decisions
let tdec_n_ns = 1e9*max(tdn2, tdn3)
let tdec_p_ns = 1e9*max(tdp2, tdp3)
if tdn2 <= 0 | tdn3 <= 0
  echo "ERROR: strongarm made no decision to time"
  let tdec_n_ns = 1e6
end
if tdp2 <= 0 | tdp3 <= 0
  echo "ERROR: strongarm_p made no decision to time"
  let tdec_p_ns = 1e6
end

* average each supply over the two whole cycles after the first
meas tran qn integ i(VDN) from=500n to=1500n > /dev/null
meas tran qp integ i(VDP) from=500n to=1500n > /dev/null
let idd_n_ua = -1e6*qn/1000n
let idd_p_ua = -1e6*qp/1000n

echo "tdec_n_ns = $&tdec_n_ns"
echo "tdec_p_ns = $&tdec_p_ns"
echo "ok_n = $&ok_n"
echo "ok_p = $&ok_p"
echo "idd_n_ua = $&idd_n_ua"
echo "idd_p_ua = $&idd_p_ua"
.endc
.end
