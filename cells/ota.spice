* ota
.subckt ota INP INN OUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 IBIAS VRP VRN VDDA VSS

* bias input
XMB0 IBIAS IBIAS VSS VSS sg13_hv_nmos w=10u l=4u ng=5   $ 2 uA a 2u x 4u finger, the unit of every nmos mirror
XMB2 BIASP IBIAS VSS VSS sg13_hv_nmos w=10u l=4u ng=5
XMB1 BIASP BIASP VDDA VDDA sg13_hv_pmos w=20u l=4u ng=2   $ 5 uA a finger, the unit of every pmos source

* cascode biases
* Set each cascode gate one replica gate-source voltage beyond a resistor drop, so that
* the folding sources keep about 0.45 V and the mirror about 0.35 V over all corners.
XRB3 VDDA CASCPTOP VSS rppd w=0.5u l=90u b=0
XMB3 CASCP CASCP CASCPTOP VDDA sg13_hv_pmos w=20u l=1u ng=4   $ same density as the pmos cascodes
XMB4 CASCP IBIAS VSS VSS sg13_hv_nmos w=10u l=4u ng=5
XMB6 CASCN BIASP VDDA VDDA sg13_hv_pmos w=20u l=4u ng=2
XMB5 CASCN CASCN CASCNBOTTOM VSS sg13_hv_nmos w=5u l=1u   $ same density as the nmos cascodes
XRB5 CASCNBOTTOM VSS VSS rppd w=0.5u l=67u b=0

* class-AB references
XMB9 ABP IBIAS VSS VSS sg13_hv_nmos w=10u l=4u ng=5
XMB7 ABP1 ABP1 VDDA VDDA sg13_hv_pmos w=5u l=1u   $ output pmos / 30, so 300 uA quiescent
XMB8 ABP ABP ABP1 VDDA sg13_hv_pmos w=10u l=1u ng=2   $ matches XM7, body at VDDA like XM7
XMB12 ABN BIASP VDDA VDDA sg13_hv_pmos w=20u l=4u ng=2
XMB10 ABN1 ABN1 VSS VSS sg13_hv_nmos w=2.5u l=1u   $ output nmos / 30
XMB11 ABN ABN ABN1 VSS sg13_hv_nmos w=5u l=1u   $ matches XM8

* input pair
XMT TAIL IBIAS VSS VSS sg13_hv_nmos w=80u l=4u ng=40   $ 80 uA
XM1 FOLDP INP TAIL VSS sg13_hv_nmos w=26u l=3.9u ng=13   $ gm/Id near 5.5 for slew against GBW, WL 101 um2
XM2 FOLDN INN TAIL VSS sg13_hv_nmos w=26u l=3.9u ng=13

* folding sources
XM3 FOLDP BIASP VDDA VDDA sg13_hv_pmos w=140u l=4u ng=14   $ 70 uA, long for low offset
XM4 FOLDN BIASP VDDA VDDA sg13_hv_pmos w=140u l=4u ng=14

* cascodes
XM5 GATEP CASCP FOLDP VDDA sg13_hv_pmos w=40u l=1u ng=8
XM6 MIRROR CASCP FOLDN VDDA sg13_hv_pmos w=40u l=1u ng=8
XM11 GATEN CASCN SINKP VSS sg13_hv_nmos w=10u l=1u ng=2
XM12 MIRROR CASCN SINKN VSS sg13_hv_nmos w=10u l=1u ng=2

* floating class-AB control
XM7 GATEP ABP GATEN VDDA sg13_hv_pmos w=10u l=1u ng=2
XM8 GATEP ABN GATEN VSS sg13_hv_nmos w=5u l=1u

* mirror
* Keep L at 2u: a longer mirror lowers the offset but its pole costs phase margin in the hold phase.
XM13 SINKP MIRROR VSS VSS sg13_hv_nmos w=18u l=2u ng=3
XM14 SINKN MIRROR VSS VSS sg13_hv_nmos w=18u l=2u ng=3

* output stage
XMOP OUT GATEP VDDA VDDA sg13_hv_pmos w=150u l=1u ng=30   $ under 0.3 V saturation at 300 uA
XMON OUT GATEN VSS VSS sg13_hv_nmos w=75u l=1u ng=15

* miller compensation
XRZP GATEP COMPP VSS rppd w=1u l=16u b=0   $ 4 kOhm, a zero that buys margin in the hold phase
XCCP COMPP OUT cap_cmim w=17u l=17u
XRZN GATEN COMPN VSS rppd w=1u l=16u b=0
XCCN COMPN OUT cap_cmim w=17u l=17u

* wiring
* The estimated wire loads stand in a subcircuit of their own, because the drawn OTA carries
* its wiring itself and its checks take an empty ota_wiring in their place.
XWIRING FOLDP FOLDN GATEP GATEN MIRROR TAIL OUT VSS ota_wiring

* trim reference
* Drive the trim pairs from a VR/19 tap pair around VCM, so that a step is a voltage ratio.
* The divider draws 12 uA from VRP.
XRT1 VRP TRIMUPPER1 VSS rppd w=1u l=20u b=0
XRT2 TRIMUPPER1 TRIMUPPER2 VSS rppd w=1u l=20u b=0
XRT3 TRIMUPPER2 TRIMUPPER3 VSS rppd w=1u l=20u b=0
XRT4 TRIMUPPER3 TRIMUPPER4 VSS rppd w=1u l=20u b=0
XRT5 TRIMUPPER4 TRIMUPPER5 VSS rppd w=1u l=20u b=0
XRT6 TRIMUPPER5 TRIMUPPER6 VSS rppd w=1u l=20u b=0
XRT7 TRIMUPPER6 TRIMUPPER7 VSS rppd w=1u l=20u b=0
XRT8 TRIMUPPER7 TRIMUPPER8 VSS rppd w=1u l=20u b=0
XRT9 TRIMUPPER8 TRIMHIGH VSS rppd w=1u l=20u b=0
XRT10 TRIMHIGH TRIMLOW VSS rppd w=1u l=20u b=0   $ 63 mV between the taps
XRT11 TRIMLOW TRIMLOWER1 VSS rppd w=1u l=20u b=0
XRT12 TRIMLOWER1 TRIMLOWER2 VSS rppd w=1u l=20u b=0
XRT13 TRIMLOWER2 TRIMLOWER3 VSS rppd w=1u l=20u b=0
XRT14 TRIMLOWER3 TRIMLOWER4 VSS rppd w=1u l=20u b=0
XRT15 TRIMLOWER4 TRIMLOWER5 VSS rppd w=1u l=20u b=0
XRT16 TRIMLOWER5 TRIMLOWER6 VSS rppd w=1u l=20u b=0
XRT17 TRIMLOWER6 TRIMLOWER7 VSS rppd w=1u l=20u b=0
XRT18 TRIMLOWER7 TRIMLOWER8 VSS rppd w=1u l=20u b=0
XRT19 TRIMLOWER8 VRN VSS rppd w=1u l=20u b=0

* Each bit steers its replica pair one way or the other, so code 32 is half a step and each code
* step adds one step to VOUT - VINP in unity feedback.

* trim bit 0
XTI0P TRIMBAR0 TRIM0 VDDA VDDA sg13_hv_pmos w=1u l=0.5u
XTI0N TRIMBAR0 TRIM0 VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XTS0A TRIMHIGH TRIM0 TRIMGATEP0 VSS sg13_hv_nmos w=0.5u l=0.5u
XTS0B TRIMHIGH TRIMBAR0 TRIMGATEP0 VDDA sg13_hv_pmos w=0.5u l=0.5u
XTS0C TRIMLOW TRIMBAR0 TRIMGATEP0 VSS sg13_hv_nmos w=0.5u l=0.5u
XTS0D TRIMLOW TRIM0 TRIMGATEP0 VDDA sg13_hv_pmos w=0.5u l=0.5u
XTS0E TRIMLOW TRIM0 TRIMGATEN0 VSS sg13_hv_nmos w=0.5u l=0.5u
XTS0F TRIMLOW TRIMBAR0 TRIMGATEN0 VDDA sg13_hv_pmos w=0.5u l=0.5u
XTS0G TRIMHIGH TRIMBAR0 TRIMGATEN0 VSS sg13_hv_nmos w=0.5u l=0.5u
XTS0H TRIMHIGH TRIM0 TRIMGATEN0 VDDA sg13_hv_pmos w=0.5u l=0.5u
XTP0 FOLDP TRIMGATEP0 TRIMSOURCE0 VSS sg13_hv_nmos w=0.5u l=18u   $ replica of the input pair at 1/240 of its W/L
XTN0 FOLDN TRIMGATEN0 TRIMSOURCE0 VSS sg13_hv_nmos w=0.5u l=18u
XTT0 TRIMSOURCE0 IBIAS VSS VSS sg13_hv_nmos w=2u l=24u   $ 0.33 uA, the same density as the input pair

* trim bit 1
XTI1P TRIMBAR1 TRIM1 VDDA VDDA sg13_hv_pmos w=1u l=0.5u
XTI1N TRIMBAR1 TRIM1 VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XTS1A TRIMHIGH TRIM1 TRIMGATEP1 VSS sg13_hv_nmos w=0.5u l=0.5u
XTS1B TRIMHIGH TRIMBAR1 TRIMGATEP1 VDDA sg13_hv_pmos w=0.5u l=0.5u
XTS1C TRIMLOW TRIMBAR1 TRIMGATEP1 VSS sg13_hv_nmos w=0.5u l=0.5u
XTS1D TRIMLOW TRIM1 TRIMGATEP1 VDDA sg13_hv_pmos w=0.5u l=0.5u
XTS1E TRIMLOW TRIM1 TRIMGATEN1 VSS sg13_hv_nmos w=0.5u l=0.5u
XTS1F TRIMLOW TRIMBAR1 TRIMGATEN1 VDDA sg13_hv_pmos w=0.5u l=0.5u
XTS1G TRIMHIGH TRIMBAR1 TRIMGATEN1 VSS sg13_hv_nmos w=0.5u l=0.5u
XTS1H TRIMHIGH TRIM1 TRIMGATEN1 VDDA sg13_hv_pmos w=0.5u l=0.5u
XTP1 FOLDP TRIMGATEP1 TRIMSOURCE1 VSS sg13_hv_nmos w=1u l=18u ng=2
XTN1 FOLDN TRIMGATEN1 TRIMSOURCE1 VSS sg13_hv_nmos w=1u l=18u ng=2
XTT1 TRIMSOURCE1 IBIAS VSS VSS sg13_hv_nmos w=4u l=24u ng=2

* trim bit 2
XTI2P TRIMBAR2 TRIM2 VDDA VDDA sg13_hv_pmos w=1u l=0.5u
XTI2N TRIMBAR2 TRIM2 VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XTS2A TRIMHIGH TRIM2 TRIMGATEP2 VSS sg13_hv_nmos w=0.5u l=0.5u
XTS2B TRIMHIGH TRIMBAR2 TRIMGATEP2 VDDA sg13_hv_pmos w=0.5u l=0.5u
XTS2C TRIMLOW TRIMBAR2 TRIMGATEP2 VSS sg13_hv_nmos w=0.5u l=0.5u
XTS2D TRIMLOW TRIM2 TRIMGATEP2 VDDA sg13_hv_pmos w=0.5u l=0.5u
XTS2E TRIMLOW TRIM2 TRIMGATEN2 VSS sg13_hv_nmos w=0.5u l=0.5u
XTS2F TRIMLOW TRIMBAR2 TRIMGATEN2 VDDA sg13_hv_pmos w=0.5u l=0.5u
XTS2G TRIMHIGH TRIMBAR2 TRIMGATEN2 VSS sg13_hv_nmos w=0.5u l=0.5u
XTS2H TRIMHIGH TRIM2 TRIMGATEN2 VDDA sg13_hv_pmos w=0.5u l=0.5u
XTP2 FOLDP TRIMGATEP2 TRIMSOURCE2 VSS sg13_hv_nmos w=2u l=18u ng=4
XTN2 FOLDN TRIMGATEN2 TRIMSOURCE2 VSS sg13_hv_nmos w=2u l=18u ng=4
XTT2 TRIMSOURCE2 IBIAS VSS VSS sg13_hv_nmos w=8u l=24u ng=4

* trim bit 3
XTI3P TRIMBAR3 TRIM3 VDDA VDDA sg13_hv_pmos w=1u l=0.5u
XTI3N TRIMBAR3 TRIM3 VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XTS3A TRIMHIGH TRIM3 TRIMGATEP3 VSS sg13_hv_nmos w=0.5u l=0.5u
XTS3B TRIMHIGH TRIMBAR3 TRIMGATEP3 VDDA sg13_hv_pmos w=0.5u l=0.5u
XTS3C TRIMLOW TRIMBAR3 TRIMGATEP3 VSS sg13_hv_nmos w=0.5u l=0.5u
XTS3D TRIMLOW TRIM3 TRIMGATEP3 VDDA sg13_hv_pmos w=0.5u l=0.5u
XTS3E TRIMLOW TRIM3 TRIMGATEN3 VSS sg13_hv_nmos w=0.5u l=0.5u
XTS3F TRIMLOW TRIMBAR3 TRIMGATEN3 VDDA sg13_hv_pmos w=0.5u l=0.5u
XTS3G TRIMHIGH TRIMBAR3 TRIMGATEN3 VSS sg13_hv_nmos w=0.5u l=0.5u
XTS3H TRIMHIGH TRIM3 TRIMGATEN3 VDDA sg13_hv_pmos w=0.5u l=0.5u
XTP3 FOLDP TRIMGATEP3 TRIMSOURCE3 VSS sg13_hv_nmos w=4u l=18u ng=8
XTN3 FOLDN TRIMGATEN3 TRIMSOURCE3 VSS sg13_hv_nmos w=4u l=18u ng=8
XTT3 TRIMSOURCE3 IBIAS VSS VSS sg13_hv_nmos w=16u l=24u ng=8

* trim bit 4
XTI4P TRIMBAR4 TRIM4 VDDA VDDA sg13_hv_pmos w=1u l=0.5u
XTI4N TRIMBAR4 TRIM4 VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XTS4A TRIMHIGH TRIM4 TRIMGATEP4 VSS sg13_hv_nmos w=0.5u l=0.5u
XTS4B TRIMHIGH TRIMBAR4 TRIMGATEP4 VDDA sg13_hv_pmos w=0.5u l=0.5u
XTS4C TRIMLOW TRIMBAR4 TRIMGATEP4 VSS sg13_hv_nmos w=0.5u l=0.5u
XTS4D TRIMLOW TRIM4 TRIMGATEP4 VDDA sg13_hv_pmos w=0.5u l=0.5u
XTS4E TRIMLOW TRIM4 TRIMGATEN4 VSS sg13_hv_nmos w=0.5u l=0.5u
XTS4F TRIMLOW TRIMBAR4 TRIMGATEN4 VDDA sg13_hv_pmos w=0.5u l=0.5u
XTS4G TRIMHIGH TRIMBAR4 TRIMGATEN4 VSS sg13_hv_nmos w=0.5u l=0.5u
XTS4H TRIMHIGH TRIM4 TRIMGATEN4 VDDA sg13_hv_pmos w=0.5u l=0.5u
XTP4 FOLDP TRIMGATEP4 TRIMSOURCE4 VSS sg13_hv_nmos w=8u l=18u ng=16
XTN4 FOLDN TRIMGATEN4 TRIMSOURCE4 VSS sg13_hv_nmos w=8u l=18u ng=16
XTT4 TRIMSOURCE4 IBIAS VSS VSS sg13_hv_nmos w=32u l=24u ng=16

* trim bit 5
XTI5P TRIMBAR5 TRIM5 VDDA VDDA sg13_hv_pmos w=1u l=0.5u
XTI5N TRIMBAR5 TRIM5 VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XTS5A TRIMHIGH TRIM5 TRIMGATEP5 VSS sg13_hv_nmos w=0.5u l=0.5u
XTS5B TRIMHIGH TRIMBAR5 TRIMGATEP5 VDDA sg13_hv_pmos w=0.5u l=0.5u
XTS5C TRIMLOW TRIMBAR5 TRIMGATEP5 VSS sg13_hv_nmos w=0.5u l=0.5u
XTS5D TRIMLOW TRIM5 TRIMGATEP5 VDDA sg13_hv_pmos w=0.5u l=0.5u
XTS5E TRIMLOW TRIM5 TRIMGATEN5 VSS sg13_hv_nmos w=0.5u l=0.5u
XTS5F TRIMLOW TRIMBAR5 TRIMGATEN5 VDDA sg13_hv_pmos w=0.5u l=0.5u
XTS5G TRIMHIGH TRIMBAR5 TRIMGATEN5 VSS sg13_hv_nmos w=0.5u l=0.5u
XTS5H TRIMHIGH TRIM5 TRIMGATEN5 VDDA sg13_hv_pmos w=0.5u l=0.5u
XTP5 FOLDP TRIMGATEP5 TRIMSOURCE5 VSS sg13_hv_nmos w=16u l=18u ng=32
XTN5 FOLDN TRIMGATEN5 TRIMSOURCE5 VSS sg13_hv_nmos w=16u l=18u ng=32
XTT5 TRIMSOURCE5 IBIAS VSS VSS sg13_hv_nmos w=64u l=24u ng=32

.ends ota
