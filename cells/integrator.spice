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

* C1, C2, C3 and C3D in one common-centroid array of unit cap_cmim cells
XCAP C1R C1L VX VO C3A C3B C4PJ C4PC C4NJ C4NC VSS caparray

* sampling, bottom plate opens first on P1E
XS1A VIN C1L P1 P1B VDDA VSS tgate
XS1B C1R VCM P1E P1EB VDDA VSS tgate

* transfer
XS2A C1L VCM P2 P2B VDDA VSS tgate
XS2B C1R VX P2 P2B VDDA VSS tgate

* C3 precharge across the reference
XS3P C3A VRP P1 P1B VDDA VSS tgate_half
XS3N C3B VRN P1 P1B VDDA VSS tgate_half

* C3 flipped down onto VX on an up wrap
XS3U1 C3A VX WUP WUPB VDDA VSS tgate
XS3U2 C3B VCM WUP WUPB VDDA VSS tgate

* C3 flipped up onto VX on a down wrap
XS3D1 C3B VX WDN WDNB VDDA VSS tgate
XS3D2 C3A VCM WDN WDNB VDDA VSS tgate

* C3D halves on VRP and VRN
* One half has both plates on VRP and the other both on VRN, so a cycle with no
* wrap joins VX from VRP and VRN as the up and down wraps do, and no reference
* charge rests on the halves' matching. Their join and dummy switches are C3's at
* half width. Their precharge switches are 0.35 of full width, against C3's half:
* each half's floating plates jump in common mode when P1 opens, unlike C3's, and
* this size puts a no-wrap step midway between the up and down steps at every corner.
XS4PJ C4PJ VRP P1 P1B VDDA VSS tgate_precharge
XS4PC C4PC VRP P1 P1B VDDA VSS tgate_precharge
XS4NJ C4NJ VRN P1 P1B VDDA VSS tgate_precharge
XS4NC C4NC VRN P1 P1B VDDA VSS tgate_precharge

* C3D joined onto VX with no wrap
XS4PJ3 C4PJ VX WNO WNOB VDDA VSS tgate_half
XS4PC3 C4PC VCM WNO WNOB VDDA VSS tgate_half
XS4NJ3 C4NJ VX WNO WNOB VDDA VSS tgate_half
XS4NC3 C4NC VCM WNO WNOB VDDA VSS tgate_half

* C3D's copies of the switches that C3 holds open on a wrap
* They give each plate the junctions of C3's plates.
XS4PJD C4PJ VCM VSS VDDA VDDA VSS tgate_half
XS4PCD C4PC VX VSS VDDA VDDA VSS tgate_half
XS4NJD C4NJ VCM VSS VDDA VDDA VSS tgate_half
XS4NCD C4NC VX VSS VDDA VDDA VSS tgate_half

* wrap decisions and enables
XWRAP VO VRP VRN STW P3 P3B WUP WUPB WDN WDNB WNO WNOB VDDA VSS wrapgate

* estimated plate and wire loads
XCPX VX VSS cparasitic c=20f
XCPO VO VSS cparasitic c=40f
XCP1L C1L VSS cparasitic c=15f
XCP1R C1R VSS cparasitic c=10f
XCP3A C3A VSS cparasitic c=15f
XCP3B C3B VSS cparasitic c=15f
XCP4PJ C4PJ VSS cparasitic c=7.5f
XCP4PC C4PC VSS cparasitic c=7.5f
XCP4NJ C4NJ VSS cparasitic c=7.5f
XCP4NC C4NC VSS cparasitic c=7.5f

.ends integrator
