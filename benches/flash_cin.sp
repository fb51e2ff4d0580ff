* flash input capacitance in reset and strobed

* supplies and reference
VDD vdda 0 {vdd}
VDL vddd 0 {vddd}
VRPS vrp_src 0 {vdd/2+0.6}
VRNS vrn_src 0 {vdd/2-0.6}
RRP vrp_src vrp 10
RRN vrn_src vrn 10

* strobe held low, and raised once for good
VRESET reset 0 0
VSTF stf_src 0 pwl(0 0 20n 0 22n {vdd})
RSTF stf_src strobe 100

* VO at the bottom, middle and top of the ladder, each raised by 10 mV in 100 ns
* The latches have settled long before the ramp, so its current is the input capacitance alone.
VVOlowreset volowreset 0 pwl(0 {vdd/2-0.6} 400n {vdd/2-0.6} 500n {vdd/2-0.6+10m})
VVOlowstrobe volowstrobe 0 pwl(0 {vdd/2-0.6} 400n {vdd/2-0.6} 500n {vdd/2-0.6+10m})
VVOmidreset vomidreset 0 pwl(0 {vdd/2} 400n {vdd/2} 500n {vdd/2+10m})
VVOmidstrobe vomidstrobe 0 pwl(0 {vdd/2} 400n {vdd/2} 500n {vdd/2+10m})
VVOhighreset vohighreset 0 pwl(0 {vdd/2+0.6} 400n {vdd/2+0.6} 500n {vdd/2+0.6+10m})
VVOhighstrobe vohighstrobe 0 pwl(0 {vdd/2+0.6} 400n {vdd/2+0.6} 500n {vdd/2+0.6+10m})

* flashes under test
XFlowreset volowreset vrp vrn reset
+ t0lowreset t1lowreset t2lowreset t3lowreset t4lowreset t5lowreset t6lowreset t7lowreset t8lowreset t9lowreset t10lowreset t11lowreset t12lowreset t13lowreset t14lowreset t15lowreset t16lowreset t17lowreset t18lowreset t19lowreset t20lowreset t21lowreset t22lowreset t23lowreset t24lowreset t25lowreset t26lowreset t27lowreset t28lowreset t29lowreset t30lowreset
+ vdda vddd 0 flash
XFlowstrobe volowstrobe vrp vrn strobe
+ t0lowstrobe t1lowstrobe t2lowstrobe t3lowstrobe t4lowstrobe t5lowstrobe t6lowstrobe t7lowstrobe t8lowstrobe t9lowstrobe t10lowstrobe t11lowstrobe t12lowstrobe t13lowstrobe t14lowstrobe t15lowstrobe t16lowstrobe t17lowstrobe t18lowstrobe t19lowstrobe t20lowstrobe t21lowstrobe t22lowstrobe t23lowstrobe t24lowstrobe t25lowstrobe t26lowstrobe t27lowstrobe t28lowstrobe t29lowstrobe t30lowstrobe
+ vdda vddd 0 flash
XFmidreset vomidreset vrp vrn reset
+ t0midreset t1midreset t2midreset t3midreset t4midreset t5midreset t6midreset t7midreset t8midreset t9midreset t10midreset t11midreset t12midreset t13midreset t14midreset t15midreset t16midreset t17midreset t18midreset t19midreset t20midreset t21midreset t22midreset t23midreset t24midreset t25midreset t26midreset t27midreset t28midreset t29midreset t30midreset
+ vdda vddd 0 flash
XFmidstrobe vomidstrobe vrp vrn strobe
+ t0midstrobe t1midstrobe t2midstrobe t3midstrobe t4midstrobe t5midstrobe t6midstrobe t7midstrobe t8midstrobe t9midstrobe t10midstrobe t11midstrobe t12midstrobe t13midstrobe t14midstrobe t15midstrobe t16midstrobe t17midstrobe t18midstrobe t19midstrobe t20midstrobe t21midstrobe t22midstrobe t23midstrobe t24midstrobe t25midstrobe t26midstrobe t27midstrobe t28midstrobe t29midstrobe t30midstrobe
+ vdda vddd 0 flash
XFhighreset vohighreset vrp vrn reset
+ t0highreset t1highreset t2highreset t3highreset t4highreset t5highreset t6highreset t7highreset t8highreset t9highreset t10highreset t11highreset t12highreset t13highreset t14highreset t15highreset t16highreset t17highreset t18highreset t19highreset t20highreset t21highreset t22highreset t23highreset t24highreset t25highreset t26highreset t27highreset t28highreset t29highreset t30highreset
+ vdda vddd 0 flash
XFhighstrobe vohighstrobe vrp vrn strobe
+ t0highstrobe t1highstrobe t2highstrobe t3highstrobe t4highstrobe t5highstrobe t6highstrobe t7highstrobe t8highstrobe t9highstrobe t10highstrobe t11highstrobe t12highstrobe t13highstrobe t14highstrobe t15highstrobe t16highstrobe t17highstrobe t18highstrobe t19highstrobe t20highstrobe t21highstrobe t22highstrobe t23highstrobe t24highstrobe t25highstrobe t26highstrobe t27highstrobe t28highstrobe t29highstrobe t30highstrobe
+ vdda vddd 0 flash
.include $ROOT/cells/flash.spice

.tran 5n 500n
.save i(VVOlowreset) i(VVOlowstrobe) i(VVOmidreset) i(VVOmidstrobe) i(VVOhighreset) i(VVOhighstrobe)

.control
run
let slope = 10m/100n
let c_reset = 0
let q = 1e6
meas tran q integ i(VVOlowreset) from=420n to=480n > /dev/null
if q = 1e6
  echo "ERROR: no input current measured"
  let c_reset = 1
end
let c_reset = max(c_reset, abs(q)/(60n*slope))
let q = 1e6
meas tran q integ i(VVOmidreset) from=420n to=480n > /dev/null
if q = 1e6
  echo "ERROR: no input current measured"
  let c_reset = 1
end
let c_reset = max(c_reset, abs(q)/(60n*slope))
let q = 1e6
meas tran q integ i(VVOhighreset) from=420n to=480n > /dev/null
if q = 1e6
  echo "ERROR: no input current measured"
  let c_reset = 1
end
let c_reset = max(c_reset, abs(q)/(60n*slope))
let cin_reset_ff = 1e15*c_reset
let c_strobe = 0
let q = 1e6
meas tran q integ i(VVOlowstrobe) from=420n to=480n > /dev/null
if q = 1e6
  echo "ERROR: no input current measured"
  let c_strobe = 1
end
let c_strobe = max(c_strobe, abs(q)/(60n*slope))
let q = 1e6
meas tran q integ i(VVOmidstrobe) from=420n to=480n > /dev/null
if q = 1e6
  echo "ERROR: no input current measured"
  let c_strobe = 1
end
let c_strobe = max(c_strobe, abs(q)/(60n*slope))
let q = 1e6
meas tran q integ i(VVOhighstrobe) from=420n to=480n > /dev/null
if q = 1e6
  echo "ERROR: no input current measured"
  let c_strobe = 1
end
let c_strobe = max(c_strobe, abs(q)/(60n*slope))
let cin_strobe_ff = 1e15*c_strobe
echo "cin_reset_ff = $&cin_reset_ff"
echo "cin_strobe_ff = $&cin_strobe_ff"
.endc
.end
