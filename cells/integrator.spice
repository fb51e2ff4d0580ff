* integrator

.subckt wrapgate VO VRP VRN STW P3 P3B WUP WUPB WDN WDNB WNO WNOB VDDA VSS

* preamplifiers
* They keep the latches' strobe and reset charge off VO, VRP and VRN. Their
* outputs sit between 1.2 and 2.1 V over the corners, where a PMOS-input latch
* keeps more gate drive, so both latches take PMOS inputs.
XBIAS VBN VBP VDDA VSS preamp_bias
XPREU VO VRP UPA UPB VBN VDDA VSS preamp_n
XPRED VRN VO DNA DNB VBP VDDA VSS preamp_p

* wrap comparators
XCMPU UPA UPB STW UP UPN VDDA VSS strongarm_p
XCMPD DNA DNB STW DN DNN VDDA VSS strongarm_p

* hold the decisions through P3
* The latches close on P3, so a decision that comes later leaves the last cycle's and never half a wrap.
XLUI UP UPI VDDA VSS hv_inv
XLU1 UP P3B LUS VDDA VSS hv_nand2
XLU2 UPI P3B LUR VDDA VSS hv_nand2
XLU3 LUS UPDN UPD VDDA VSS hv_nand2
XLU4 LUR UPD UPDN VDDA VSS hv_nand2
XLDI DN DNI VDDA VSS hv_inv
XLD1 DN P3B LDS VDDA VSS hv_nand2
XLD2 DNI P3B LDR VDDA VSS hv_nand2
XLD3 LDS DNDN DND VDDA VSS hv_nand2
XLD4 LDR DND DNDN VDDA VSS hv_nand2

* wrap enables
XGU1 P3 UPD WUPB VDDA VSS hv_nand2
XGU2 WUPB WUP VDDA VSS hv_inv
XGD1 P3 DND WDNB VDDA VSS hv_nand2
XGD2 WDNB WDN VDDA VSS hv_inv
XGN1 UPD DND NOWRAP VDDA VSS hv_nor2
XGN2 P3 NOWRAP WNOB VDDA VSS hv_nand2
XGN3 WNOB WNO VDDA VSS hv_inv

.ends wrapgate

.subckt integrator VIN VCM VRP VRN VO IBIAS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 P1 P1B P1E P1EB P2 P2B P3 P3B STW VDDA VSS

* amplifier
XOTA VCM VX VO TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 IBIAS VRP VRN VDDA VSS ota

* C1, four 250 fF units, top plates on the switched right plate
XC1A C1R C1L cap_cmim w=12.91u l=12.91u
XC1B C1R C1L cap_cmim w=12.91u l=12.91u
XC1C C1R C1L cap_cmim w=12.91u l=12.91u
XC1D C1R C1L cap_cmim w=12.91u l=12.91u

* C2, top plates on the summing node
XC2A VX VO cap_cmim w=12.91u l=12.91u
XC2B VX VO cap_cmim w=12.91u l=12.91u
XC2C VX VO cap_cmim w=12.91u l=12.91u
XC2D VX VO cap_cmim w=12.91u l=12.91u

* C3, two anti-parallel halves
* Units are 1.6 % small, because half the 32 fF on the plate that joins VX adds to every wrap step
XC3A C3A C3B cap_cmim w=12.805u l=12.805u
XC3B C3A C3B cap_cmim w=12.805u l=12.805u
XC3C C3B C3A cap_cmim w=12.805u l=12.805u
XC3D C3B C3A cap_cmim w=12.805u l=12.805u

* C3D, the dummy that joins VX in a cycle with no wrap
XC4A C4A C4B cap_cmim w=12.91u l=12.91u
XC4B C4A C4B cap_cmim w=12.91u l=12.91u
XC4C C4B C4A cap_cmim w=12.91u l=12.91u
XC4D C4B C4A cap_cmim w=12.91u l=12.91u

* sampling, bottom plate opens first on P1E
XS1A VIN C1L P1 P1B VDDA VSS tgate
XS1B C1R VCM P1E P1EB VDDA VSS tgate

* transfer
XS2A C1L VCM P2 P2B VDDA VSS tgate
XS2B C1R VX P2 P2B VDDA VSS tgate

* C3 precharge across the reference
XS3P C3A VRP P1 P1B VDDA VSS tgate
XS3N C3B VRN P1 P1B VDDA VSS tgate

* C3 flipped down onto VX on an up wrap
XS3U1 C3A VX WUP WUPB VDDA VSS tgate
XS3U2 C3B VCM WUP WUPB VDDA VSS tgate

* C3 flipped up onto VX on a down wrap
XS3D1 C3B VX WDN WDNB VDDA VSS tgate
XS3D2 C3A VCM WDN WDNB VDDA VSS tgate

* C3D discharge and join
XS4P C4A VCM P1 P1B VDDA VSS tgate
XS4N C4B VCM P1 P1B VDDA VSS tgate
XS4J1 C4A VX WNO WNOB VDDA VSS tgate
XS4J2 C4B VCM WNO WNOB VDDA VSS tgate

* wrap decisions and enables
XWRAP VO VRP VRN STW P3 P3B WUP WUPB WDN WDNB WNO WNOB VDDA VSS wrapgate

* estimated plate and wire loads
XCPX VX VSS cparasitic c=20f
XCPO VO VSS cparasitic c=40f
XCP1L C1L VSS cparasitic c=15f
XCP1R C1R VSS cparasitic c=10f
XCP3A C3A VSS cparasitic c=15f
XCP3B C3B VSS cparasitic c=15f
XCP4A C4A VSS cparasitic c=15f
XCP4B C4B VSS cparasitic c=15f

.ends integrator
