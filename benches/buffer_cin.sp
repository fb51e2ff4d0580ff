* flash output buffer input against the MIM on TI

* supply
VDL vddd 0 {vddd}

* TBI falls as TI rises, and back, as the latch drives them
VA a_src 0 pwl(0 {vddd} 1n {vddd} 1.1n 0 5n 0 5.1n {vddd} 10n {vddd})
VM m_src 0 pwl(0 0 1n 0 1.1n {vddd} 5n {vddd} 5.1n 0 10n 0)

* output buffer, filter and TI's MIM as in cells/flashlatch.spice, T loaded as in benches/macro_harness.inc
XMbp td a_src vddd vddd sg13_hv_pmos w=0.8u l=0.45u
XMbn td a_src 0 0 sg13_hv_nmos w=0.3u l=0.45u
XRT td t 0 rppd w=0.5u l=106u b=0
XCT t 0 cparasitic c=20.75f
XCTI m_src td cap_cmim w=1.14u l=1.14u

.tran 1p 10n
.csparam logic={vddd}

.control
run

* take the charge of TI's rise, so the buffer's Miller charge and TD's move both count
let qa = 1
let qm = 1
meas tran qa integ i(VA) from=0.5n to=4.5n > /dev/null
meas tran qm integ i(VM) from=0.5n to=4.5n > /dev/null
let cin_buffer_ff = 1e15*qa/logic
let cin_mim_ff = -1e15*qm/logic
if (qa le 0) | (qm ge 0)
  echo "ERROR: no charge read"
  let cin_buffer_ff = 1e6
  let cin_mim_ff = -1e6
end

echo "cin_buffer_ff = $&cin_buffer_ff"
echo "cin_mim_ff = $&cin_mim_ff"
.endc
.end
