* ota tran

* supplies and references
VDD vdda 0 {vdd}
VCM vcm 0 {vdd/2}
VRP vrp 0 {vdd/2+0.6}
VRN vrn 0 {vdd/2-0.6}
VHIGH high 0 {vdd}
VLOW low 0 0

* wrap step down: the output starts at VCM + 0.6 V
* The servo through the huge inductor sets the starting point and carries no current during the step.
VDDDOWN vddadown 0 {vdd}
IBDOWN vdda biasdown 10u
XDOWN vcm vxdown outdown low low low low low high biasdown vrp vrn vddadown 0 ota
ESERVODOWN servodown 0 vol='v(outdown)-0.6'
LSERVODOWN servodown vxdown 1e6
XC2ADOWN vxdown outdown cap_cmim w=12.91u l=12.91u
XC2BDOWN vxdown outdown cap_cmim w=12.91u l=12.91u
XC2CDOWN vxdown outdown cap_cmim w=12.91u l=12.91u
XC2DDOWN vxdown outdown cap_cmim w=12.91u l=12.91u
XS3ADOWN vxdown c3adown vdda 0 vdda 0 tgate
XS3BDOWN c3bdown stepdown vdda 0 vdda 0 tgate
XC3ADOWN c3adown c3bdown cap_cmim w=12.83u l=12.83u
XC3BDOWN c3adown c3bdown cap_cmim w=12.83u l=12.83u
XC3CDOWN c3bdown c3adown cap_cmim w=12.83u l=12.83u
XC3DDOWN c3bdown c3adown cap_cmim w=12.83u l=12.83u
VSTEPDOWN stepdown 0 pwl(0 {vdd/2} 20n {vdd/2} 21n {vdd/2+1.2})
XFLASHDOWN outdown 0 cap_cmim w=19.1u l=19.1u
XWRAPDOWN outdown 0 cparasitic c=100f
XWIREXDOWN vxdown 0 cparasitic c=30f
XWIREODOWN outdown 0 cparasitic c=30f

* wrap step up: the output starts at VCM - 0.6 V
IBUP vdda biasup 10u
XUP vcm vxup outup low low low low low high biasup vrp vrn vdda 0 ota
ESERVOUP servoup 0 vol='v(outup)+0.6'
LSERVOUP servoup vxup 1e6
XC2AUP vxup outup cap_cmim w=12.91u l=12.91u
XC2BUP vxup outup cap_cmim w=12.91u l=12.91u
XC2CUP vxup outup cap_cmim w=12.91u l=12.91u
XC2DUP vxup outup cap_cmim w=12.91u l=12.91u
XS3AUP vxup c3aup vdda 0 vdda 0 tgate
XS3BUP c3bup stepup vdda 0 vdda 0 tgate
XC3AUP c3aup c3bup cap_cmim w=12.83u l=12.83u
XC3BUP c3aup c3bup cap_cmim w=12.83u l=12.83u
XC3CUP c3bup c3aup cap_cmim w=12.83u l=12.83u
XC3DUP c3bup c3aup cap_cmim w=12.83u l=12.83u
VSTEPUP stepup 0 pwl(0 {vdd/2} 20n {vdd/2} 21n {vdd/2-1.2})
XFLASHUP outup 0 cap_cmim w=19.1u l=19.1u
XWRAPUP outup 0 cparasitic c=100f
XWIREXUP vxup 0 cparasitic c=30f
XWIREOUP outup 0 cparasitic c=30f

* trim check in unity feedback
IBTRIM vdda biastrim 10u
XTRIM vcm outtrim outtrim trim0 trim1 trim2 trim3 trim4 trim5 biastrim vrp vrn vdda 0 ota
ETRIM0 trim0 0 high 0 0
ETRIM1 trim1 0 high 0 0
ETRIM2 trim2 0 high 0 0
ETRIM3 trim3 0 high 0 0
ETRIM4 trim4 0 high 0 0
ETRIM5 trim5 0 high 0 1

.control
* read the offset at codes 32, 31, 33, 0 and 63
op
let offset = (v(outtrim) - v(vcm))*1000
set offset32 = "$&offset"
alter ETRIM0 gain = 1
alter ETRIM1 gain = 1
alter ETRIM2 gain = 1
alter ETRIM3 gain = 1
alter ETRIM4 gain = 1
alter ETRIM5 gain = 0
op
let offset = (v(outtrim) - v(vcm))*1000
set offset31 = "$&offset"
alter ETRIM5 gain = 1
op
let offset = (v(outtrim) - v(vcm))*1000
set offset63 = "$&offset"
alter ETRIM1 gain = 0
alter ETRIM2 gain = 0
alter ETRIM3 gain = 0
alter ETRIM4 gain = 0
op
let offset = (v(outtrim) - v(vcm))*1000
set offset33 = "$&offset"
alter ETRIM0 gain = 0
alter ETRIM5 gain = 0
op
let offset = (v(outtrim) - v(vcm))*1000
set offset0 = "$&offset"

* step the wrap both ways
tran 0.05n 400n
let slew_down = 1000
let slew_up = 1000
let settle_down = -1
let settle_up = -1
let idd = -1
meas tran initial_down find v(outdown) at=19n
meas tran final_down find v(outdown) at=400n
meas tran initial_up find v(outup) at=19n
meas tran final_up find v(outup) at=400n
let level20_down = initial_down + 0.2*(final_down - initial_down)
let level80_down = initial_down + 0.8*(final_down - initial_down)
let level20_up = initial_up + 0.2*(final_up - initial_up)
let level80_up = initial_up + 0.8*(final_up - initial_up)
meas tran t20_down when v(outdown)=$&level20_down fall=1
meas tran t80_down when v(outdown)=$&level80_down fall=1
meas tran t20_up when v(outup)=$&level20_up rise=1
meas tran t80_up when v(outup)=$&level80_up rise=1
let error_down = abs(v(outdown) - final_down)
let error_up = abs(v(outup) - final_up)
meas tran tsettle_down when error_down=0.5m fall=last
meas tran tsettle_up when error_up=0.5m fall=last
meas tran idd avg i(VDDDOWN) from=20n to=400n

* print the figures, or failed where a measure did not run
if t80_down > t20_down & t80_up > t20_up
  let slew_down = 0.6*abs(final_down - initial_down)/(t80_down - t20_down)/1e6
  let slew_up = 0.6*abs(final_up - initial_up)/(t80_up - t20_up)/1e6
  let slew = min(slew_down, slew_up)
  let step = (final_down - initial_down)
  echo "step_v = $&step"
  echo "slew_down_vus = $&slew_down"
  echo "slew_up_vus = $&slew_up"
  echo "slew_vus = $&slew"
else
  echo "slew_vus = failed"
end
if tsettle_down > 20n & tsettle_up > 20n
  let settle_down = (tsettle_down - 20n)*1e9
  let settle_up = (tsettle_up - 20n)*1e9
  let settle = max(settle_down, settle_up)
  echo "settle_down_ns = $&settle_down"
  echo "settle_up_ns = $&settle_up"
  echo "settle_ns = $&settle"
else
  echo "settle_ns = failed"
end
if idd < 0
  let idd_ua = -idd*1e6
  echo "idd_ua = $&idd_ua"
else
  echo "idd_ua = failed"
end
let step_mv = ($offset33 - $offset31)/2
let range_low = $offset0 - $offset32
let range_high = $offset63 - $offset32
let range_mv = min(abs(range_low), abs(range_high))
echo "offset_c32_mv = $offset32"
echo "offset_c31_mv = $offset31"
echo "offset_c33_mv = $offset33"
echo "offset_c0_mv = $offset0"
echo "offset_c63_mv = $offset63"
echo "step_mv = $&step_mv"
echo "range_low_mv = $&range_low"
echo "range_high_mv = $&range_high"
echo "range_mv = $&range_mv"
.endc
.end
