* ota ac

.include $ROOT/cells/flash.spice

* supplies and references
VDD vdda 0 {vdd}
VDL vddd 0 {vddd}
VCM vcm 0 {vdd/2}
VRP vrp 0 {vdd/2+0.6}
VRN vrn 0 {vdd/2-0.6}
VCODE5 code5 0 {vdd}
VCODE0 code0 0 0

* open-loop gain at three output levels
* Each output is held at its level by a DC servo through a huge inductor, while the huge capacitor grounds INN for AC.
VINLO inplo 0 dc {vdd/2} ac 1
IBLO vdda biaslo 10u
XLO inplo innlo outlo code0 code0 code0 code0 code0 code5 biaslo vrp vrn vdda 0 ota
ESHIFTLO servolo 0 vol='v(outlo)+1.16' 
LSERVOLO servolo innlo 1e6
CSERVOLO innlo 0 1
XC2LO innlo outlo cap_cmim w=25.8u l=25.8u
XFLASHLO outlo 0 cap_cmim w=31.6u l=31.6u

VINMID inpmid 0 dc {vdd/2} ac 1
IBMID vdda biasmid 10u
XMID inpmid innmid outmid code0 code0 code0 code0 code0 code5 biasmid vrp vrn vdda 0 ota
ESHIFTMID servomid 0 vol='v(outmid)'
LSERVOMID servomid innmid 1e6
CSERVOMID innmid 0 1
XC2MID innmid outmid cap_cmim w=25.8u l=25.8u
XFLASHMID outmid 0 cap_cmim w=31.6u l=31.6u

VINHI inphi 0 dc {vdd/2} ac 1
IBHI vdda biashi 10u
XHI inphi innhi outhi code0 code0 code0 code0 code0 code5 biashi vrp vrn vdda 0 ota
ESHIFTHI servohi 0 vol='v(outhi)-1.16'
LSERVOHI servohi innhi 1e6
CSERVOHI innhi 0 1
XC2HI innhi outhi cap_cmim w=25.8u l=25.8u
XFLASHHI outhi 0 cap_cmim w=31.6u l=31.6u

* P1, hold: C2 alone, flash strobed
* Stand in for the strobed flash with 1.5 pF, the budget, beside the real flash below.
IB1 vdda bias1 10u
X1 vcm vx1 drive1 code0 code0 code0 code0 code0 code5 bias1 vrp vrn vdda 0 ota
VINJ1 out1 drive1 dc 0 ac 1
IINJ1 0 out1 dc 0 ac 0
LDC1 out1 vx1 1e6
XC2A1 vx1 out1 cap_cmim w=12.91u l=12.91u
XC2B1 vx1 out1 cap_cmim w=12.91u l=12.91u
XC2C1 vx1 out1 cap_cmim w=12.91u l=12.91u
XC2D1 vx1 out1 cap_cmim w=12.91u l=12.91u
XFLASH1 out1 0 cap_cmim w=31.6u l=31.6u
XWRAP1 out1 0 cparasitic c=100f
XWIREX1 vx1 0 cparasitic c=30f
XWIREO1 out1 0 cparasitic c=30f

* P2, transfer: C1 joins through switches
IB2 vdda bias2 10u
X2 vcm vx2 drive2 code0 code0 code0 code0 code0 code5 bias2 vrp vrn vdda 0 ota
VINJ2 out2 drive2 dc 0 ac 1
IINJ2 0 out2 dc 0 ac 0
LDC2 out2 vx2 1e6
XC2A2 vx2 out2 cap_cmim w=12.91u l=12.91u
XC2B2 vx2 out2 cap_cmim w=12.91u l=12.91u
XC2C2 vx2 out2 cap_cmim w=12.91u l=12.91u
XC2D2 vx2 out2 cap_cmim w=12.91u l=12.91u
XS2R vx2 c1r2 vdda 0 vdda 0 tgate
XS2L c1l2 vcm vdda 0 vdda 0 tgate
XC1A2 c1r2 c1l2 cap_cmim w=12.91u l=12.91u
XC1B2 c1r2 c1l2 cap_cmim w=12.91u l=12.91u
XC1C2 c1r2 c1l2 cap_cmim w=12.91u l=12.91u
XC1D2 c1r2 c1l2 cap_cmim w=12.91u l=12.91u
XFLASH2 out2 0 cap_cmim w=28.3u l=28.3u
XWRAP2 out2 0 cparasitic c=100f
XWIREX2 vx2 0 cparasitic c=30f
XWIREO2 out2 0 cparasitic c=30f

* P3, wrap: C3 joins through switches, flash in reset
IB3 vdda bias3 10u
X3 vcm vx3 drive3 code0 code0 code0 code0 code0 code5 bias3 vrp vrn vdda 0 ota
VINJ3 out3 drive3 dc 0 ac 1
IINJ3 0 out3 dc 0 ac 0
LDC3 out3 vx3 1e6
XC2A3 vx3 out3 cap_cmim w=12.91u l=12.91u
XC2B3 vx3 out3 cap_cmim w=12.91u l=12.91u
XC2C3 vx3 out3 cap_cmim w=12.91u l=12.91u
XC2D3 vx3 out3 cap_cmim w=12.91u l=12.91u
XS3A vx3 c3a3 vdda 0 vdda 0 tgate
XS3B c3b3 vcm vdda 0 vdda 0 tgate
XC3A3 c3a3 c3b3 cap_cmim w=12.83u l=12.83u
XC3B3 c3a3 c3b3 cap_cmim w=12.83u l=12.83u
XC3C3 c3b3 c3a3 cap_cmim w=12.83u l=12.83u
XC3D3 c3b3 c3a3 cap_cmim w=12.83u l=12.83u
XFLASH3 out3 0 cap_cmim w=28.3u l=28.3u
XWRAP3 out3 0 cparasitic c=100f
XWIREX3 vx3 0 cparasitic c=30f
XWIREO3 out3 0 cparasitic c=30f

* P1 again with the flash itself, in reset
* The operating point of 31 strobed latches does not converge at tt. Strobed, the flash's input is only 30 fF
* above its reset value (flash_cin), so the 1.5 pF stand-in of the first P1 case bounds the strobed load.
IB4 vdda bias4 10u
X4 vcm vx4 drive4 code0 code0 code0 code0 code0 code5 bias4 vrp vrn vdda 0 ota
VINJ4 out4 drive4 dc 0 ac 1
IINJ4 0 out4 dc 0 ac 0
LDC4 out4 vx4 1e6
XC2A4 vx4 out4 cap_cmim w=12.91u l=12.91u
XC2B4 vx4 out4 cap_cmim w=12.91u l=12.91u
XC2C4 vx4 out4 cap_cmim w=12.91u l=12.91u
XC2D4 vx4 out4 cap_cmim w=12.91u l=12.91u
XFLASH4 out4 vrp vrn 0
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30
+ vdda vddd 0 flash
XWRAP4 out4 0 cparasitic c=100f
XWIREX4 vx4 0 cparasitic c=30f
XWIREO4 out4 0 cparasitic c=30f

.control
* inject voltage at each break, and take the gains from the same run
ac dec 20 0.1 1g
let gain_lo = -1000
let gain_mid = -1000
let gain_hi = -1000
meas ac gain_lo find vdb(outlo) at=1
meas ac gain_mid find vdb(outmid) at=1
meas ac gain_hi find vdb(outhi) at=1

* print the gains, or failed where a measure did not run
if gain_lo > -1000 & gain_mid > -1000 & gain_hi > -1000
  let gain_min = min(vecmin(gain_lo), vecmin(gain_mid))
  let gain_min = min(gain_min, vecmin(gain_hi))
  echo "gain_lo_db = $&gain_lo"
  echo "gain_mid_db = $&gain_mid"
  echo "gain_hi_db = $&gain_hi"
  echo "gain_db = $&gain_min"
else
  echo "gain_db = failed"
end

* keep the voltage return ratios
let tv1 = -v(drive1)/v(out1)
let tv2 = -v(drive2)/v(out2)
let tv3 = -v(drive3)/v(out3)
let tv4 = -v(drive4)/v(out4)

* inject current at each break
alter VINJ1 ac = 0
alter VINJ2 ac = 0
alter VINJ3 ac = 0
alter VINJ4 ac = 0
alter IINJ1 ac = 1
alter IINJ2 ac = 1
alter IINJ3 ac = 1
alter IINJ4 ac = 1
ac dec 20 0.1 1g

* combine both injections into the loop gain
let ti1 = i(VINJ1)/(1 - i(VINJ1))
let ti2 = i(VINJ2)/(1 - i(VINJ2))
let ti3 = i(VINJ3)/(1 - i(VINJ3))
let ti4 = i(VINJ4)/(1 - i(VINJ4))
let loop1 = (ac1.tv1*ti1 - 1)/(ac1.tv1 + ti1 + 2)
let loop2 = (ac1.tv2*ti2 - 1)/(ac1.tv2 + ti2 + 2)
let loop3 = (ac1.tv3*ti3 - 1)/(ac1.tv3 + ti3 + 2)
let loop4 = (ac1.tv4*ti4 - 1)/(ac1.tv4 + ti4 + 2)
let mag1 = db(loop1)
let mag2 = db(loop2)
let mag3 = db(loop3)
let mag4 = db(loop4)
let phase1 = 180/pi*ph(loop1)
let phase2 = 180/pi*ph(loop2)
let phase3 = 180/pi*ph(loop3)
let phase4 = 180/pi*ph(loop4)
let ugf_p1 = -1
let ugf_p2 = -1
let ugf_p3 = -1
let ugf_p1f = -1
meas ac ugf_p1 when mag1=0 fall=1
meas ac ugf_p2 when mag2=0 fall=1
meas ac ugf_p3 when mag3=0 fall=1
meas ac ugf_p1f when mag4=0 fall=1
let phu_p1 = 1000
let phu_p2 = 1000
let phu_p3 = 1000
let phu_p1f = 1000
meas ac phu_p1 find phase1 at=ugf_p1
meas ac phu_p2 find phase2 at=ugf_p2
meas ac phu_p3 find phase3 at=ugf_p3
meas ac phu_p1f find phase4 at=ugf_p1f

if ugf_p1 > 0 & ugf_p2 > 0 & ugf_p3 > 0 & ugf_p1f > 0 & phu_p1 < 1000 & phu_p2 < 1000 & phu_p3 < 1000 & phu_p1f < 1000
  let pm_p1 = 180 + phu_p1 - 360*(phu_p1 gt 0)
  let pm_p2 = 180 + phu_p2 - 360*(phu_p2 gt 0)
  let pm_p3 = 180 + phu_p3 - 360*(phu_p3 gt 0)
  let pm_p1f = 180 + phu_p1f - 360*(phu_p1f gt 0)
  let pm_min = min(pm_p1, pm_p2)
  let pm_min = min(pm_min, pm_p3)
  let pm_min = min(pm_min, pm_p1f)
  let ugf1 = ugf_p1/1e6
  let ugf2 = ugf_p2/1e6
  let ugf3 = ugf_p3/1e6
  let ugf1f = ugf_p1f/1e6
  echo "pm_p1_deg = $&pm_p1"
  echo "pm_p2_deg = $&pm_p2"
  echo "pm_p3_deg = $&pm_p3"
  echo "pm_p1_flash_deg = $&pm_p1f"
  echo "ugf_p1_mhz = $&ugf1"
  echo "ugf_p2_mhz = $&ugf2"
  echo "ugf_p3_mhz = $&ugf3"
  echo "ugf_p1_flash_mhz = $&ugf1f"
  echo "pm_deg = $&pm_min"
else
  echo "pm_deg = failed"
end
.endc
.end
