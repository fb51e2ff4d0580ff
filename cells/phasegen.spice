* phasegen
.subckt phasegen CLK P1 P1B P1E P1EB P2 P2B P3 P3B STW STF CLKA VDDA VSS

* slot ring
* A stray 11 state of the first two stages falls into the 10, 01, 00 loop
* on the next clock, so the ring needs no reset.
Xring_nor slot1 slot2 next1 VDDA VSS hv_nor2
Xslot1 next1 CLK slot1 slot1b VDDA VSS hv_dff
Xslot2 slot1 CLK slot2 slot2b VDDA VSS hv_dff
Xslot3 slot2 CLK slot3 slot3b VDDA VSS hv_dff

* non-overlap waits
* Each phase waits for the complement of the one before it through an rppd
* and MIM delay. The RC part hardly moves over the corners, so the gaps
* spread 1.6 times from ff and cold to ss and hot, where gates alone would
* spread 2.8 times.
Xwait1_a P3B wait1_a VDDA VSS hv_inv
XRwait1 wait1_a wait1_r VSS rppd w=0.5u l=62u b=0   $ 32 kOhm
XCwait1 wait1_r VSS cap_cmim w=12.9u l=12.9u         $ 250 fF, 5.5 ns to mid-rail
Xwait1_b wait1_r ready1 VDDA VSS hv_inv

Xwait2_a P1B wait2_a VDDA VSS hv_inv
XRwait2 wait2_a wait2_r VSS rppd w=0.5u l=62u b=0
XCwait2 wait2_r VSS cap_cmim w=12.9u l=12.9u
Xwait2_b wait2_r ready2 VDDA VSS hv_inv

Xwait3_a P2B wait3_a VDDA VSS hv_inv
XRwait3 wait3_a wait3_r VSS rppd w=0.5u l=62u b=0
XCwait3 wait3_r VSS cap_cmim w=16.3u l=16.3u         $ 400 fF, room for the wrap decision after STW
Xwait3_b wait3_r ready3 VDDA VSS hv_inv

* phase gating
Xgate1 slot1 ready1 start1b VDDA VSS hv_nand2
Xgate2 slot2 ready2 start2b VDDA VSS hv_nand2
Xgate3 slot3 ready3 start3b VDDA VSS hv_nand2
Xbuffer1 start1b early1 VDDA VSS hv_inv
Xbuffer2 start2b active2 VDDA VSS hv_inv
Xbuffer3 start3b active3 VDDA VSS hv_inv

* early end of P1E
* P1 holds on past P1E by this short delay, so the VCM switch on the
* sampling plate opens first.
Xlead_a early1 lead_a VDDA VSS hv_inv
XRlead lead_a lead_r VSS rppd w=0.5u l=38u b=0      $ 20 kOhm
XClead lead_r VSS cap_cmim w=10u l=10u               $ 150 fF, 2 ns to mid-rail
Xlead_b lead_r late1 VDDA VSS hv_inv
Xhold1 early1 late1 drive1 VDDA VSS hv_nor2
Xearly1 early1 drive1e VDDA VSS hv_inv
Xdrive2 active2 drive2 VDDA VSS hv_inv
Xdrive3 active3 drive3 VDDA VSS hv_inv

* switch drivers
XMn1 P1 drive1 VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1     $ 8 tgates and wiring, about 50 fF
XMp1 P1 drive1 VDDA VDDA sg13_hv_pmos w=4u l=0.45u ng=1
XMn2 P1B P1 VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1        $ 8 tgates and wiring, about 60 fF
XMp2 P1B P1 VDDA VDDA sg13_hv_pmos w=4u l=0.45u ng=1
XMn3 P1E drive1e VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1     $ 2 tgates
XMp3 P1E drive1e VDDA VDDA sg13_hv_pmos w=2.5u l=0.45u ng=1
XMn4 P1EB P1E VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMp4 P1EB P1E VDDA VDDA sg13_hv_pmos w=2.5u l=0.45u ng=1
XMn5 P2 drive2 VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1
XMp5 P2 drive2 VDDA VDDA sg13_hv_pmos w=4u l=0.45u ng=1
XMn6 P2B P2 VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1
XMp6 P2B P2 VDDA VDDA sg13_hv_pmos w=4u l=0.45u ng=1
XMn7 P3 drive3 VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1
XMp7 P3 drive3 VDDA VDDA sg13_hv_pmos w=4u l=0.45u ng=1
XMn8 P3B P3 VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1
XMp8 P3B P3 VDDA VDDA sg13_hv_pmos w=4u l=0.45u ng=1

* wrap strobe
* STW rises once P2B has risen through a short RC, and falls once P1B has
* fallen. The comparators then strobe after P2's switches open and reset in
* P1, after the wrap enables have followed P3 down.
XRwrap wait3_a wrap_r VSS rppd w=0.5u l=38u b=0     $ 20 kOhm
XCwrap wrap_r VSS cap_cmim w=5.8u l=5.8u             $ 50 fF
Xwrap_late wrap_r wrap_late VDDA VSS hv_inv
Xwrap_slot slot2b P1B wrap_slotb VDDA VSS hv_nand2
Xwrap_open wrap_slotb wrap_open VDDA VSS hv_inv
Xwrap_gate wrap_late wrap_open stwb VDDA VSS hv_nand2
XMn10 STW stwb VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1    $ two comparator strobes and wiring
XMp10 STW stwb VDDA VDDA sg13_hv_pmos w=2.5u l=0.45u ng=1

* logic clock
Xclock_logic slot2b CLKA VDDA VSS hv_inv

* flash strobe
* STF sets in the second half of slot 1 and resets once P1B has risen through
* a short RC, so the units' reset charge arrives after P1's switches have
* opened. A latch holds it across the clock edge that ends slot 1.
Xflash_set slot1b CLK flash_set VDDA VSS hv_nor2
XRflash wait2_a flash_r VSS rppd w=0.5u l=38u b=0   $ 20 kOhm
XCflash flash_r VSS cap_cmim w=5.8u l=5.8u           $ 50 fF
Xflash_reset flash_r flash_reset VDDA VSS hv_inv
Xflash_latch flash_reset flash_offb flash_on VDDA VSS hv_nor2
Xflash_latchb flash_set flash_on flash_offb VDDA VSS hv_nor2
Xflash_inv flash_on flash_onb VDDA VSS hv_inv
XMn9 STF flash_onb VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1   $ 31 flash units, about 0.6 pF
XMp9 STF flash_onb VDDA VDDA sg13_hv_pmos w=8u l=0.45u ng=1
.ends phasegen
