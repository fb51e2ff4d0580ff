* noise: integrator noise in the transfer and wrap phases

.include $ROOT/benches/core_supplies.inc

* reference source that .noise needs; only the output noise is used
VNREF nref 0 0 ac 1
RNREF nref 0 1k

* switch drives held on
VON on 0 {vdd}
VOFF off 0 0

* transfer phase: C1 between VCM and the summing node
XOTA2 vcm vx2 vo2 trim0 trim1 trim2 trim3 trim4 trim5 ibias vrp vrn vdda 0 ota
XC2A2 vx2 vo2 cap_cmim w=12.91u l=12.91u
XC2B2 vx2 vo2 cap_cmim w=12.91u l=12.91u
XC2C2 vx2 vo2 cap_cmim w=12.91u l=12.91u
XC2D2 vx2 vo2 cap_cmim w=12.91u l=12.91u
XC1A2 c1r2 c1l2 cap_cmim w=12.91u l=12.91u
XC1B2 c1r2 c1l2 cap_cmim w=12.91u l=12.91u
XC1C2 c1r2 c1l2 cap_cmim w=12.91u l=12.91u
XC1D2 c1r2 c1l2 cap_cmim w=12.91u l=12.91u
XS2A2 c1l2 vcm on off vdda 0 tgate
XS2B2 c1r2 vx2 on off vdda 0 tgate
CFL2 vo2 0 0.6p

* wrap phase without a wrap: C3D between VCM and the summing node
XOTA3 vcm vx3 vo3 trim0 trim1 trim2 trim3 trim4 trim5 ibias vrp vrn vdda 0 ota
XC2A3 vx3 vo3 cap_cmim w=12.91u l=12.91u
XC2B3 vx3 vo3 cap_cmim w=12.91u l=12.91u
XC2C3 vx3 vo3 cap_cmim w=12.91u l=12.91u
XC2D3 vx3 vo3 cap_cmim w=12.91u l=12.91u
XC4A3 c4a3 c4b3 cap_cmim w=12.91u l=12.91u
XC4B3 c4a3 c4b3 cap_cmim w=12.91u l=12.91u
XC4C3 c4b3 c4a3 cap_cmim w=12.91u l=12.91u
XC4D3 c4b3 c4a3 cap_cmim w=12.91u l=12.91u
XS4J13 c4a3 vx3 on off vdda 0 tgate
XS4J23 c4b3 vcm on off vdda 0 tgate
CFL3 vo3 0 0.6p

* kT/C check: one switch and an exact 1 pF
XSK vcm kc on off vdda 0 tgate
CK kc 0 1p

* noiseless DC paths that set the operating point, resonating with C2 near 0.2 Hz
* A resistor would have to be near 1 TOhm to stay out of the band, and hot leakage through it saturates the OTA.
LDC2 vo2 vx2 1e12
LDC3 vo3 vx3 1e12

.control
* read the voltage across the departing capacitor, whose charge stays on C2 when its switches open
noise v(c1r2, c1l2) VNREF dec 20 10 10G
let vn_p2 = onoise_total * 1e6
echo "vn_p2_uv = $&vn_p2"
noise v(c4a3, c4b3) VNREF dec 20 10 10G
let vn_p3 = onoise_total * 1e6
echo "vn_p3_uv = $&vn_p3"
noise v(kc) VNREF dec 20 10 100G
let vn_ktc = onoise_total * 1e6
echo "ktc_check_uv = $&vn_ktc"
.endc
