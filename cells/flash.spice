* flash
.subckt flash VO VRP VRN STF
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30
+ VDDA VDDD VSS

* ladder
Xladder VRP VRN
+ tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ VSS ladder

* preamplifier bias
Xbias vbn vbp VDDA VSS preamp_bias

* shared strobe
* One inverter strobes all 31 latches. It is weak on purpose: edges of about
* 4 ns into 0.5 pF spread the latches' charge, so VO and the taps move less.
XMsn stfb STF VSS VSS sg13_hv_nmos w=1u l=0.45u
XMsp stfb STF VDDA VDDA sg13_hv_pmos w=2.5u l=0.45u

* low taps
* PMOS inputs up to tap 20, which sits at 1.65 V at 3.0 V.
Xpre1 VO tap1 outp1 outn1 vbp VDDA VSS preamp_p
Xlatch1 outp1 outn1 stfb T0 VDDA VDDD VSS flashlatch
Xpre2 VO tap2 outp2 outn2 vbp VDDA VSS preamp_p
Xlatch2 outp2 outn2 stfb T1 VDDA VDDD VSS flashlatch
Xpre3 VO tap3 outp3 outn3 vbp VDDA VSS preamp_p
Xlatch3 outp3 outn3 stfb T2 VDDA VDDD VSS flashlatch
Xpre4 VO tap4 outp4 outn4 vbp VDDA VSS preamp_p
Xlatch4 outp4 outn4 stfb T3 VDDA VDDD VSS flashlatch
Xpre5 VO tap5 outp5 outn5 vbp VDDA VSS preamp_p
Xlatch5 outp5 outn5 stfb T4 VDDA VDDD VSS flashlatch
Xpre6 VO tap6 outp6 outn6 vbp VDDA VSS preamp_p
Xlatch6 outp6 outn6 stfb T5 VDDA VDDD VSS flashlatch
Xpre7 VO tap7 outp7 outn7 vbp VDDA VSS preamp_p
Xlatch7 outp7 outn7 stfb T6 VDDA VDDD VSS flashlatch
Xpre8 VO tap8 outp8 outn8 vbp VDDA VSS preamp_p
Xlatch8 outp8 outn8 stfb T7 VDDA VDDD VSS flashlatch
Xpre9 VO tap9 outp9 outn9 vbp VDDA VSS preamp_p
Xlatch9 outp9 outn9 stfb T8 VDDA VDDD VSS flashlatch
Xpre10 VO tap10 outp10 outn10 vbp VDDA VSS preamp_p
Xlatch10 outp10 outn10 stfb T9 VDDA VDDD VSS flashlatch
Xpre11 VO tap11 outp11 outn11 vbp VDDA VSS preamp_p
Xlatch11 outp11 outn11 stfb T10 VDDA VDDD VSS flashlatch
Xpre12 VO tap12 outp12 outn12 vbp VDDA VSS preamp_p
Xlatch12 outp12 outn12 stfb T11 VDDA VDDD VSS flashlatch
Xpre13 VO tap13 outp13 outn13 vbp VDDA VSS preamp_p
Xlatch13 outp13 outn13 stfb T12 VDDA VDDD VSS flashlatch
Xpre14 VO tap14 outp14 outn14 vbp VDDA VSS preamp_p
Xlatch14 outp14 outn14 stfb T13 VDDA VDDD VSS flashlatch
Xpre15 VO tap15 outp15 outn15 vbp VDDA VSS preamp_p
Xlatch15 outp15 outn15 stfb T14 VDDA VDDD VSS flashlatch
Xpre16 VO tap16 outp16 outn16 vbp VDDA VSS preamp_p
Xlatch16 outp16 outn16 stfb T15 VDDA VDDD VSS flashlatch
Xpre17 VO tap17 outp17 outn17 vbp VDDA VSS preamp_p
Xlatch17 outp17 outn17 stfb T16 VDDA VDDD VSS flashlatch
Xpre18 VO tap18 outp18 outn18 vbp VDDA VSS preamp_p
Xlatch18 outp18 outn18 stfb T17 VDDA VDDD VSS flashlatch
Xpre19 VO tap19 outp19 outn19 vbp VDDA VSS preamp_p
Xlatch19 outp19 outn19 stfb T18 VDDA VDDD VSS flashlatch
Xpre20 VO tap20 outp20 outn20 vbp VDDA VSS preamp_p
Xlatch20 outp20 outn20 stfb T19 VDDA VDDD VSS flashlatch

* high taps
Xpre21 VO tap21 outp21 outn21 vbn VDDA VSS preamp_n
Xlatch21 outp21 outn21 stfb T20 VDDA VDDD VSS flashlatch
Xpre22 VO tap22 outp22 outn22 vbn VDDA VSS preamp_n
Xlatch22 outp22 outn22 stfb T21 VDDA VDDD VSS flashlatch
Xpre23 VO tap23 outp23 outn23 vbn VDDA VSS preamp_n
Xlatch23 outp23 outn23 stfb T22 VDDA VDDD VSS flashlatch
Xpre24 VO tap24 outp24 outn24 vbn VDDA VSS preamp_n
Xlatch24 outp24 outn24 stfb T23 VDDA VDDD VSS flashlatch
Xpre25 VO tap25 outp25 outn25 vbn VDDA VSS preamp_n
Xlatch25 outp25 outn25 stfb T24 VDDA VDDD VSS flashlatch
Xpre26 VO tap26 outp26 outn26 vbn VDDA VSS preamp_n
Xlatch26 outp26 outn26 stfb T25 VDDA VDDD VSS flashlatch
Xpre27 VO tap27 outp27 outn27 vbn VDDA VSS preamp_n
Xlatch27 outp27 outn27 stfb T26 VDDA VDDD VSS flashlatch
Xpre28 VO tap28 outp28 outn28 vbn VDDA VSS preamp_n
Xlatch28 outp28 outn28 stfb T27 VDDA VDDD VSS flashlatch
Xpre29 VO tap29 outp29 outn29 vbn VDDA VSS preamp_n
Xlatch29 outp29 outn29 stfb T28 VDDA VDDD VSS flashlatch
Xpre30 VO tap30 outp30 outn30 vbn VDDA VSS preamp_n
Xlatch30 outp30 outn30 stfb T29 VDDA VDDD VSS flashlatch
Xpre31 VO tap31 outp31 outn31 vbn VDDA VSS preamp_n
Xlatch31 outp31 outn31 stfb T30 VDDA VDDD VSS flashlatch

* tap decoupling
* Hold each tap with 200 fF against what is left of the strobe's charge.
XCtap1 tap1 VSS cap_cmim w=11.5u l=11.5u
XCtap2 tap2 VSS cap_cmim w=11.5u l=11.5u
XCtap3 tap3 VSS cap_cmim w=11.5u l=11.5u
XCtap4 tap4 VSS cap_cmim w=11.5u l=11.5u
XCtap5 tap5 VSS cap_cmim w=11.5u l=11.5u
XCtap6 tap6 VSS cap_cmim w=11.5u l=11.5u
XCtap7 tap7 VSS cap_cmim w=11.5u l=11.5u
XCtap8 tap8 VSS cap_cmim w=11.5u l=11.5u
XCtap9 tap9 VSS cap_cmim w=11.5u l=11.5u
XCtap10 tap10 VSS cap_cmim w=11.5u l=11.5u
XCtap11 tap11 VSS cap_cmim w=11.5u l=11.5u
XCtap12 tap12 VSS cap_cmim w=11.5u l=11.5u
XCtap13 tap13 VSS cap_cmim w=11.5u l=11.5u
XCtap14 tap14 VSS cap_cmim w=11.5u l=11.5u
XCtap15 tap15 VSS cap_cmim w=11.5u l=11.5u
XCtap16 tap16 VSS cap_cmim w=11.5u l=11.5u
XCtap17 tap17 VSS cap_cmim w=11.5u l=11.5u
XCtap18 tap18 VSS cap_cmim w=11.5u l=11.5u
XCtap19 tap19 VSS cap_cmim w=11.5u l=11.5u
XCtap20 tap20 VSS cap_cmim w=11.5u l=11.5u
XCtap21 tap21 VSS cap_cmim w=11.5u l=11.5u
XCtap22 tap22 VSS cap_cmim w=11.5u l=11.5u
XCtap23 tap23 VSS cap_cmim w=11.5u l=11.5u
XCtap24 tap24 VSS cap_cmim w=11.5u l=11.5u
XCtap25 tap25 VSS cap_cmim w=11.5u l=11.5u
XCtap26 tap26 VSS cap_cmim w=11.5u l=11.5u
XCtap27 tap27 VSS cap_cmim w=11.5u l=11.5u
XCtap28 tap28 VSS cap_cmim w=11.5u l=11.5u
XCtap29 tap29 VSS cap_cmim w=11.5u l=11.5u
XCtap30 tap30 VSS cap_cmim w=11.5u l=11.5u
XCtap31 tap31 VSS cap_cmim w=11.5u l=11.5u

* wiring
XCWvo VO VSS cparasitic c=40f
XCWstrobe stfb VSS cparasitic c=40f
XCWbiasn vbn VSS cparasitic c=40f
XCWbiasp vbp VSS cparasitic c=40f
XCWtap1 tap1 VSS cparasitic c=3f
XCWtap2 tap2 VSS cparasitic c=3f
XCWtap3 tap3 VSS cparasitic c=3f
XCWtap4 tap4 VSS cparasitic c=3f
XCWtap5 tap5 VSS cparasitic c=3f
XCWtap6 tap6 VSS cparasitic c=3f
XCWtap7 tap7 VSS cparasitic c=3f
XCWtap8 tap8 VSS cparasitic c=3f
XCWtap9 tap9 VSS cparasitic c=3f
XCWtap10 tap10 VSS cparasitic c=3f
XCWtap11 tap11 VSS cparasitic c=3f
XCWtap12 tap12 VSS cparasitic c=3f
XCWtap13 tap13 VSS cparasitic c=3f
XCWtap14 tap14 VSS cparasitic c=3f
XCWtap15 tap15 VSS cparasitic c=3f
XCWtap16 tap16 VSS cparasitic c=3f
XCWtap17 tap17 VSS cparasitic c=3f
XCWtap18 tap18 VSS cparasitic c=3f
XCWtap19 tap19 VSS cparasitic c=3f
XCWtap20 tap20 VSS cparasitic c=3f
XCWtap21 tap21 VSS cparasitic c=3f
XCWtap22 tap22 VSS cparasitic c=3f
XCWtap23 tap23 VSS cparasitic c=3f
XCWtap24 tap24 VSS cparasitic c=3f
XCWtap25 tap25 VSS cparasitic c=3f
XCWtap26 tap26 VSS cparasitic c=3f
XCWtap27 tap27 VSS cparasitic c=3f
XCWtap28 tap28 VSS cparasitic c=3f
XCWtap29 tap29 VSS cparasitic c=3f
XCWtap30 tap30 VSS cparasitic c=3f
XCWtap31 tap31 VSS cparasitic c=3f
.ends
