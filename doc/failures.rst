Design failures
===============

Each failure met while the first cut was designed, with its cause and the fix. Figures are from the schematic.

OTA
---

Cascode bias from a long PMOS diode
   The PMOS cascodes sat in triode at tt, ss_hot and ff_hot, because a long-L diode drifted away from the cascodes
   over the corners. A replica cascode diode on top of an rppd drop now sets each cascode gate.

Class-AB copy on the mirror side
   A copy of the floating class-AB pair on the mirror side, biased from the same references, collapsed at ff_hot (mirror
   node 0.86 V), because the mirror's VGS differs from the output NMOS's. It was removed and the PMOS cascode now feeds
   the mirror diode directly.

36 degrees in P1
   The first cut kept 36 degrees with the strobed flash on VO, from the mirror pole (L = 4 um) and the Miller
   right-half-plane zero. The mirror went to L = 2 um, each Miller capacitor got 4 kOhm in series and the output stage
   runs at 300 uA.

Cascode compensation
   Ahuja compensation reached 61 degrees but only 5 dB of gain margin in P1, from the fold-node pole near 100 MHz.
   Miller compensation with the series resistor was restored.

Feedforward across the mirror
   A capacitor across the mirror lowered the margin, since its current has the wrong sign. It was removed.

Trim replicas starving the fold
   The replicas' 20 uA took the folded branch from 20 uA to 7 uA. The folding sources were raised to 70 uA.

Trim step short
   The first trim step was 0.455 mV, a range of 14.1 mV. The replicas' W/L and tail current were scaled by 1.077.

Inductor resonance in the stability bench
   The 1 MH DC path resonated with C2 near 160 Hz and turned the phase read at crossover by 360 degrees. The phase is
   now read wrapped at the crossing.

Switches and phase generator
----------------------------

Switch resistance at ss_cold and ss_hot
   The first switch (n 1.5 um, p 3 um) had 3.8 kOhm at ss_cold. With n 2.5 um and p 4.5 um it met ss_cold (2.6 kOhm)
   but gave 3.14 kOhm at ss_hot, so the PMOS went to 5 um.

Comparison operators in a control block
   ``<`` and ``>`` in a ``.control`` block were read as output redirection. The decks use ``lt`` and ``gt``.

Maximum time step
   ``tran 0.1n`` forced a 0.1 ns maximum step and took 2.5 minutes of CPU on the phase generator. ``tran 0.5n`` gives
   the same edges in about a minute.

STF ending late
   STF gated through a clock inverter and a NAND fell only about 1 ns before P1. CLK now enters the NOR directly, which
   gives at least 2.0 ns.

P1E lead
   With 10 kOhm and 96 fF the lead of P1E over P1 was 1.2 ns at tt. 20 kOhm and 150 fF give 2.1 to 3.7 ns.

Gap spread over corners
   Gates alone spread the gaps about 2.8 times across the corners, which leaves almost nothing of the 5 to 16.7 ns
   window. An rppd and MIM delay in each non-overlap path brought the spread to 1.6 times (6.1 to 9.9 ns).

Three slots high at once
   With all three slot flip-flops high, the phase gating forms a three-stage ring and the DC operating point fails. A
   start from 0 V never reaches that state, and from it the ring recovers within two cycles.

Comparators, flash and level shifter
------------------------------------

Memory in the decision
   With the SR latch wired straight to the latch nodes, the load depended on the held state, and a unit would not
   flip at ±5 mV (NMOS) or kept its side at ±20 mV (PMOS). Inverters now buffer both latch nodes.

Offset of the first StrongARM sizing
   The first units showed 3.9 to 4.2 mV of offset sigma, because the reset devices were still on while the tail
   conducted during the strobe edge, and a strong tail gave little gain before the latch fired. An internal sharp
   strobe, a weak tail and longer latch devices brought the NMOS unit to 4.7 mV and the PMOS unit to 3.5 mV in 24
   seeds each. That still misses the 3 mV budget.

Ladder kicked by 300 mV
   All 31 units strobe together and pulled the middle taps down by 300 mV. 200 fF of MIM capacitance on each tap
   removed the bubbles.

Kickback onto VO
   In the flash bench, with VO modelled as 500 Ohm and 1 pF, the strobe kicked VO by about 70 mV for a few ns and
   moved thresholds by 1 to 2 LSB. Each unit now has a continuous preamplifier ahead of its latch, so VO and the
   taps see only the preamplifier's gates.

Preamplifier outputs floating
   With VO far from a tap, one diode load of the preamplifier carries no current and its node floats. The latch's
   strobe and reset then swung it by 0.9 V, and through the input device's overlap 20 saturated units kicked VO by
   24 mV. Smaller latch inputs, a weak latch tail, slow reset devices and one weak shared strobe inverter spread the
   charge over several nanoseconds: 2.9 to 6.7 mV over the corners.

Output latch flipping on every strobe
   The thick-oxide pull-downs of the VDDD latch hang on the latch nodes, and their gate charge depends on the held
   state. At 0.5 um wide the latch flipped on every strobe below about 4 mV at its input. At the smallest size the
   units read 0.25 mV steps correctly.

PMOS preamplifier gain
   With 8/2 um inputs the PMOS preamplifier gave 3.9 times gain, and the latch's offset left 3.3 mV of sigma in 24
   seeds. 16/1.5 um inputs give 5.2 times and 2.3 mV. The NMOS preamplifier's 0.5/10 um loads put its outputs at
   1.21 V at ss_hot, its inputs in triode and its gain at 0.7, so they are 1/10 um.

Time step too small at the first strobe
   The flash bench stopped at the first strobe edge with trouble at node vrp when the PMOS preamplifier's inputs
   were drawn with four fingers. Two fingers of the same width run at every corner. The cause is not known.

Flash operating point when strobed
   The operating point of six strobed flashes failed through gmin and source stepping, so the input capacitance is
   read from the current of a slow ramp on VO in a transient.

Thin-oxide stress of the output latch
   The flash bench, at its 20 ns largest step, shows the latch edges 1 to 4 mV past VDDD, most of it from the
   integration. At 10 ps steps the peak is 1.321 V at ff_hot: the pull-down's channel charge pulls its drain below
   VSS at the end of each set. Mended with a thick-oxide latch ("Flash outputs and thin-oxide stress").

Level shifter crossbar
   The first shifter had a cross-coupled pair (eight devices). It was replaced by a thick-oxide inverter on VDDD
   followed by a thin-oxide inverter (four devices), because the 32 shifters were a tenth of the devices in every
   whole-macro run. Its threshold lies below VDDA/2, so the bench reads a small negative rise delay; the bench now
   fails only when an edge is missing. It overshoots to 1.37 V across a thin-oxide device at ff_hot, over the
   1.32 V limit, as the cross-coupled one did (1.34 V). Mended with a thick-oxide output inverter ("Flash
   outputs and thin-oxide stress").

Flash cost per cycle
   The flash holds 620 of the macro's 1,048 transistors, and every transistor costs about the same at each Newton
   iteration (about 5 ms an iteration for the whole macro at tt, about 10,000 iterations a simulated microsecond).
   Four changes to the flash were measured in 4-cycle converts at tt (reltol 2e-3 with KLU, runs started side by
   side so that they shared the machine's load) and in the flash bench, and none was taken.

   ================================================ ========== ============ ===== ==========================================
   Change                                           CPU-s/us   Points a     Stops Outcome
                                                               cycle
   ================================================ ========== ============ ===== ==========================================
   none                                             49.9, 50.9 925          1     T from -2.0 mV to 1.3218 V at ff_hot
   thick-oxide keeper, 19 devices a unit            46.5       903          1     T dips 13 to 18 mV below VSS
   the same with 20 fF of MIM on T                  47.7       906          2     T dips 5.3 mV below VSS at ff_hot
   shared strobe inverter 1.5/4 um                  53.6       926          3     kick 7.12 mV at ff_hot against 6.70
   thin-oxide keeper at L = 0.4 um                  48.0       915          2     T dips 12 to 24 mV below VSS
   ================================================ ========== ============ ===== ==========================================

   The thick-oxide keeper drives T with an inverter from TB and lifts TB with one pmos, so TB is held low by its
   charge alone. It saves 31 transistors and the thin-oxide edges, about 16 points a cycle at the strobe. T dips
   below VSS as TB falls, because the weak thick-oxide nmos cannot hold T against the gate-drain charge of the
   keeper. Wider keepers dip further, 40 fF of MIM on T failed the bench's output check at tt and ss_cold, and 50 fF
   on TB did not help. Every dip widens the span across the thin-oxide inputs of the logic beyond the 1.3238 V of the
   unchanged cells at ff_hot.

   Faster strobe and reset edges kick VO harder. Reset devices at L = 2 um kicked VO by 7.1 mV at tt (3.7 mV
   unchanged), and with them or with a 3/8 um strobe inverter the flash bench stopped with 'timestep too small' at
   node vrp at the first strobe at tt or ff_hot. The strobe window takes about 40 more points than the other falling
   clock edges, and the reset 12 to 31 more than the other rising edges, so faster edges could save about 8 % of the
   points at most.

   The flash sets about 80 % of the cost of a cycle, so a 128-cycle run reaches 25 CPU-minutes only if the flash
   costs about a fifth of what it does today. The changes above give 2 to 9 %. Not mended.

   A fifth change dropped each unit's VDDD latch, its set and reset devices and its MIM, so that the buffer at VDDD
   reads the VDDA latch, which then held its decision until the second half of slot 2 (18 devices a unit). In two
   4-cycle converts at tt (schematic) started side by side, beside four offset runs, it took 643 CPU-s against 730 for the flash
   above (98.9 against 112.2 CPU-s a microsecond, 1,165 against 1,294 points a cycle, 3 stops against 1), with the
   same readings. In a whole CI of that change on 24 December 2026, on a commit that did not land, the ramp at ss_cold stopped at 0.216 us and no restart instant or
   tolerance carried it on, and ``startup`` at tt stopped at 7.14 us at node vcm. It was not taken.

Integrator and benches
----------------------

Integrator operating point
   The summing node has no DC path, and the operating point of the integrator with its comparators and latches
   failed with every node at NaN. ``rshunt=1e12`` in the simulator options gives every node 1 TOhm to ground. On
   VX that leaks under 1 uV a cycle.

Offset bench operating point at ff_hot
   With every phase low at the start, all of C1's and C3's plates floated, and the operating point failed with NaN
   for one mismatch sample at ff. The block benches now start inside P1, where every plate but VX's sits on a
   source. A shunt of 1e11 on every node also converged, but moved the drift per cycle by 0.1 mV.

C3 too large
   With C3's units drawn 1.25 % small for an estimated 25 fF of plate parasitic, the wrap steps came out 4.9 and
   5.7 mV above VR at tt, about 0.45 %. The plate carries about 32 fF with the switch junctions. Units 1.6 % small
   give steps within 1.3 mV of VR at tt and 4.1 mV at ff_hot (settle bench).

No-wrap charge against the wraps
   With C3D as one capacitor joined from VCM, the mean of an up and a down wrap step differed from a cycle with
   no wrap by -1.76 mV at ss_cold, -1.29 at ss_hot, -1.11 at tt and -0.40 at ff_hot (settle bench, ideal 1.2 pF on
   VO), because C3's joining plate was last switched at VRP or VRN and C3D's at VCM. C3's precharge switches at a
   fifth of their width gave +0.28 mV at ss_cold but +3.27 mV at ff_hot. C3D is now two halves with no voltage
   across them, one with both plates on VRP and one on VRN. With their switches at half width the part stayed at
   -1.11 mV at tt. Current probes showed why: when P1 opens, each floating island jumps in common mode by its own
   amount (C3 +125 mV, the VRP half +244 mV, the VRN half -48 mV at tt), and that jump times the node's
   capacitance reaches VX. Precharge switches of the halves at a quarter of full width gave -0.38 to -0.56 mV,
   at 0.30 width -0.07 to -0.27 mV, and at 0.35 width +0.02 to +0.11 mV over the four corners, the size kept.
   The steps then lay 1.6 to 3.6 mV below VR, so C3's units grew from 12.805 to 12.82 um.

Settle on the real flash
   The settle bench with the flash in place of 1.2 pF stopped with 'timestep too small' at node vcm at 1.34 us
   at tt. chgtol 1e-15 removed the stop. A run of six cycles at tt now takes about 11 CPU-minutes, against 18 to
   21 s for the three cycles on the ideal load. The step ceiling went from 1 ns to 5 ns, which cut the time
   points from 23,041 to 17,525 but the CPU time only from 708 to 645 s, with the figures within 0.001 mV.

Settle cycles without a wrap near a threshold
   The first six-cycle settle deck reached its edge wraps through cycles without a wrap that ended near the
   references (VO about 3 mV inside VRN before the fifth cycle). At ff_hot that cycle wrapped down, and with the
   cycles moved 30 mV inside the references, mismatch sample 2 at tt still wrapped there, because an untrimmed
   OTA offset moves VO by several mV a cycle. Each edge wrap now follows a mid-range wrap that leaves VO at
   ±0.52 V, the cycles without a wrap sit at ±0.30 V and the mid-range wraps start 80 mV beyond a threshold.

Noise bench operating point
   A 1 TOhm resistor as the DC path of the noise bench let hot leakage saturate the OTA, and the estimate changed
   sevenfold between corners. An inductor of 1e12 H, which makes no noise, now sets the operating point.

Noise estimate from VO
   The first estimate took the whole output noise at VO as charge left on C2, 85 to 112 uV. Noise that the loop
   tracks moves VX and VO together and leaves the charge alone, so the bench now reads 2 VX - VCM - VO, the charge
   over C2 in input volts.

Logic outputs read as zero
   ngspice's ``linearize`` turned the bridge outputs y0 to y5 into zeros. The decks write the raw time points.

Logic clocked twice
   In the whole-macro runs the outputs y showed their value for about 30 ps after each CLKD edge and then fell to
   zero, as a second clock edge on an unchanged code makes them. The ADC bridge reads an input between its two
   thresholds as unknown, and in Verilog both 0 to x and x to 1 are rising edges, so every CLKD edge clocked the
   logic twice. Both thresholds now sit at mid-rail, and the wrapper passes CLKD straight through. A test drives
   the co-simulated logic through its bridges with 3 ns clock edges and checks y through each whole cycle; with
   the old thresholds and no guard it fails.

Logic port wider than 32 bits
   A 33-bit input vector reached Icarus in the wrong bit order. The co-simulated wrapper keeps rst_n apart and packs
   the clock with the 31 thermometer bits into 32.

Whole-macro run time
   Any XSPICE device makes ngspice cut trtol from 7 to 1, and with trtol above 1 every whole-macro run stopped with
   'timestep too small' at a clock edge (tried with trtol 2, 3 and 7, trap, gear of order 1, gmin, slower clock
   edges and a larger clock node). At trtol 1 and reltol 1e-3 the macro took about 1,200 time points and 41 s of
   CPU a cycle (1,443 transistors), so a 128-cycle ramp or sine run needs about 90 CPU-minutes, over its 60-minute
   limit. At reltol 1e-3 some runs also stopped with 'timestep too small' at a clock edge (startup at ss_cold at
   1.8 us, a sine run at 5.5 us), so the macro decks kept the configuration's reltol of 1e-4, which is slower
   still. The macro decks now run at reltol 2e-3 with KLU in segments (see Simulation of the whole macro).

Input read at the pin
   The error script read x as v(vin) at the middle of P1E's fall, where the edge's feedthrough through C1 dips
   the pin by 10 to 14.5 mV for about 100 ps, so every x read 0.27 to 0.39 LSB low. x is now read at the source
   ahead of the 500 Ohm source resistance (vin_src). A test puts a 15 mV dip of 100 ps on the pin at the P1E
   fall and reads the same errors as without it. The LSB was also a mean of VRP - VRN over the table's rows,
   which weighs the dense points at every edge and moved err_lsb by about 0.01 LSB with the step control. It is
   now a mean over time across the judged outputs.

Logic path lowercased
   ngspice lowers the case of the file path in a d_cosim model's sim_args, even in quotes, so a checkout under a
   folder with capital letters ran with no logic. The log said 'Unable to open input file', y read 0 in every
   cycle and the run went on. The long-run script now links the compiled logic into the run's folder and names
   it as ../logic.vvp from each segment's folder, stops with an error when the compiled logic is missing, and
   counts 'Unable to open' in a log as an error. A test runs the co-simulation from a folder named CheckOut.
   The start-up bench no longer loads the logic, which it does not read.

Conversion error paired one cycle early
   The error script paired each CLKD edge with the P1E fall two before it. CLKD rises 0.26 to 0.30 ns before P1E
   falls, so y was compared with the input one cycle early. Each output is now paired with the last P1E fall at
   least half a cycle before its edge, which holds whichever side of the edge the concurrent fall lies. The
   script's tests put CLKD 0.5 ns before and 0.5 ns after the P1E fall.

Noise read from a conserved sum
   The noise bench read 2 VX - VCM - VO, which charge conservation on VX holds nearly constant, so it missed the
   OTA noise that C1 and C3D carry away when their switches open. The bench now reads the voltage across the
   departing capacitor (C1 at the end of P2, C3D at the end of P3) and checks itself on one switch and an exact
   1 pF, which must give kT/C within 5 %.

Offset runs at 125 C
   With the code held under the sign-off's supply and temperature sweep, four of 360 held-code runs stopped with
   'timestep too small' at their start at 125 C. One session now searches the code at 27 C and 3.3 V and then
   holds it at all nine supply and temperature points itself.

Offset samples lost to stops
   In the whole CI run on commit ba37353, 20 of the 30 offset samples stopped with 'timestep too small' and gave
   no figure. The stops are of two kinds. Most come near 0.504 us at node vcm, and chgtol 1e-15 cured every one
   met (14 at ff_hot, 3 at tt, 1 at ss_hot). One point (tt, sample 4, code 31) stopped at its first steps at node
   xcore.xota.tail whatever the tolerance (chgtol down to 1e-17, maxord 1, reltol 1e-5, vntol 1e-7, abstol 1e-13),
   and ran through with a first step ten times shorter. The search now reruns a point that stops, in the same
   session and so with the same mismatch, at chgtol 1e-15, then with a 1 ns first step, then at chgtol 1e-16 and
   at maxord 1, and names each point that needed it. Retrying only the stopped points costs about 630 CPU-s over
   the ten samples at ff_hot, where chgtol 1e-15 on every transient would cost about 2,260 (an estimate from the
   points of one ff_hot run, not a measured run).

A stop message voids a command bench
   The sign-off voids a run whose output holds ngspice's own 'Timestep too small'. A first offset run at ff_hot
   that had cured every stop was reported as 9 of 10 failed runs, because the search echoed ngspice's message. The
   search now describes a stop in its own words, and a test checks that.

Start-up stops at tt and ss_cold
   The start-up deck stopped with 'timestep too small' at 4.64 us at tt and at 0.22 us at ss_cold, in the supply
   ramp. At chgtol 1e-15 every corner runs through at 1.5 to 1.9 times the CPU time, and gives 2 cycles.

Stops with 'timestep too small' are NaN solutions
   The whole-macro runs stop with 'timestep too small' at a node that changes from run to run (vcm, clk, trim0,
   ibias) or with 'cause unrecorded'. With ngspice's ``ngdebug`` set, the Newton solution holds NaN before each stop,
   and the step is cut down to 1e-20 s without ever converging again. The stops come sooner the looser the
   tolerances: reltol 3e-3 and 5e-3, trtol 2, 3 and 7, larger gmin, smaller rshunt, larger abstol and vntol all
   stopped 4-cycle convert runs at tt within 1 us, while reltol 1e-3 and 2e-3 at trtol 1 ran them through. 128-cycle
   converts at tt stopped at 11.1 us (reltol 1e-3) and 6.6 us (reltol 2e-3).

   Narrowed down on this machine: the phase generator alone in the macro's bench (no flash, no core, no XSPICE
   device, every rppd and MIM capacitor replaced by an ideal element) stops the same way at reltol 1e-3 and trtol 7,
   and so does one hv_dff wired as a toggle on the 6 MHz clock (6 of 12 runs with the clock shifted in 37 ns steps).
   The same toggle ran clean in 12 of 12 runs at trtol 1, and in 12 of 12 with ``chgtol=1e-16`` at trtol 7. In
   ngspice's public source, read here, the OSDI load (the interface of the kit's PSP transistors) reads its terminal
   voltages from the last Newton iterate and has no predictor step, so a step that is retried after a failed
   iteration starts again from that iterate; once it holds NaN, every retry does. This reading of the source is not
   proven by a run. The off-side outputs of the preamplifiers and the latches' tail and side nodes float in reset; a
   tail reset in the wrap comparators cured one stopped offset run but not the stress runs of the macro, so it was
   not taken into the design.

Long runs in segments
   The stops come back at a few events of the cycle. Of the stops in a 128-cycle convert at tt (reltol 2e-3 with
   KLU), most lie 7.8 ns after the clock edge that ends slot 3 and 11.4 ns after the one that ends slot 2, as P1
   and P3 are about to start, with only the phase generator's wait ramp and its inverter (wait1_r and ready1, or
   wait3_r and ready3) moving in the last 3 ns, at steps of 0.9 to 1.4 ns. A segment restarted shortly before a
   stop often stops at the same event again, and a change anywhere in the deck (a source with extra corners 70 ns
   before a stop) moves the stop.

   The 128-cycle decks therefore run in segments (scripts/long_run.py): where a segment stops, the next restarts at
   the last quiet instant with CLKD low, from the voltages that every circuit node held there (.ic with an
   operating point, which solves the transistors' inner nodes again), with every source shifted in time and the
   logic's registers loaded as they stood. In the overlap of a stopped segment and its restart, VO agreed within
   0.007 mV wherever it moved less than 0.01 mV/ns, in two restarts at 8.26 and 12.09 us. A segment that stops
   again before its next restart instant is run at reltol 1.7e-3, at chgtol 1e-15, and at both reltol 1e-3 and
   chgtol 1e-15 in turn (each tighter than the deck's own reltol 2e-3), then from up to two
   earlier restart instants. The 128-cycle convert at tt of the whole CI run took 23 segments with 20 stops and 75
   CPU-minutes (README, schematic).

   Tried for speed and not taken, each over its first 2 to 8 us (README): trtol 7 and 2, a longest step of 20 ns,
   abstol 1e-10, vntol 1e-5, and chgtol 1e-13 and 1e-12. None was faster by more than a few percent; trtol 7 and
   chgtol 1e-13 stopped every 0.05 to 1.8 us, and chgtol 1e-12 stopped before its next restart instant at
   every tolerance.

A retry that loosened a tolerance
   The long run's retries of a stopped segment included reltol 2.5e-3, looser than the deck's own 2e-3: in the
   128-cycle convert at tt of the whole CI on commit 15f3e8e one segment (35.59 us) got past its stop only there.
   A stop is cured by tightening a setting, never by loosening one, so the retries are now reltol 1.7e-3,
   chgtol 1e-15 (the measured cure of the junction-resistor stops), and reltol 1e-3 with chgtol 1e-15.

Start-up stops after the flash changes
   The whole CI on commit b3ece65 ended SIGNOFF FAIL because the start-up bench stopped with 'timestep too small'
   at node vcm at tt, ss_cold and ff_hot (1.64, 0.98 and 4.31 us) at chgtol 1e-15, after the flash outputs got
   their buffers, filters and MIMs. It had last run at every corner before those changes. chgtol 1e-16 ran tt,
   ss_cold and ff_hot through with 2 cycles each (620 to 698 CPU-s a run, with six runs side by side); maxord 1 with
   chgtol 1e-15 was started beside it and ended unfinished once 1e-16 had run through, being slower.

Repeated times in a merged long run
   The 128-cycle ramp at tt of a whole sign-off ended with 'merged time does not increase' after all its segments
   had run. One segment's table held three rows at 2.88999257 us: as it recovered from a failed step, ngspice
   accepted steps far below the 11 digits that wrdata prints. The merge now drops a row of a segment that is printed
   at the time of the row before, and still fails where time runs back or a time repeats across a seam. Merged
   again from the same segments, the ramp at tt gave 1.218 LSB.

Start-up read from a long first cycle
   At reltol 1e-3 with KLU the start-up post at tt counted the P1 that rises with the supply, before the clock runs,
   as the start of a good 1 us cycle, and printed 0 cycles. A cycle now counts only at the clock's own length
   (within 5 %), and a test fails without that fix.

Phase generator bench at ff_hot
   The bench drove the pre-wrap output 1 mV beyond VRP and VRN, so that each wrap enable would get its turn. At
   ff_hot the UP comparator's threshold in the circuit sits 1.2 mV above VRP, so the UP enable never rose and the
   bench printed nothing. It now drives 6 mV beyond, 1 mV past the 5 mV that the threshold may lie from the
   reference. The wrap_threshold bench times the decision 1 mV beyond each measured threshold.

Phase generator bench with a lumped strobe load
   The phasegen bench and the core clock loaded STF with 600 fF, where the macro's STF drives only the flash's
   strobe inverter, whose output carries the 31 latches' strobe gates. The 600 fF made STF's fall slower than built
   and its margin after P1 larger (2.43 ns against 1.79 ns at tt). The core clock now leaves STF unloaded, and the
   phasegen and wrap_threshold benches put the flash's strobe inverter and the gate area of its 31 latches on it.

Wrap threshold walk stopped at tt
   The wrap_threshold bench walked VO across VRP and VRN in 5 mV steps, one a cycle, and reported the midpoint of
   the step that crossed each threshold. At tt the walk stopped with 'timestep too small' at node vcm. Each point is
   now a run of one cycle from the operating point at chgtol 1e-15, with VO placed by an initial condition, and
   each threshold is found by bisection on a 1 mV grid. Every corner runs through.

Wrap decision timed on spare latches
   The start-up bench timed the wrap decision on two bare StrongARM latches beside the macro (3.96 ns at tt), while
   the macro decides through a preamplifier, a StrongARM and a hold latch. Timed in the integrator 1 mV beyond its
   own threshold, the up decision reaches the hold latch's output 7.49 to 9.51 ns after STW rises over the corners,
   only 0.49 ns before P3 rises at ff_hot. The spares are gone from the start-up bench, and the 4 ns budget stays
   open.

Flash outputs and thin-oxide stress
-----------------------------------

Thin-oxide output buffer with a mirror (design review row 23)
   The first buffer drove T through a minimum thin-oxide inverter from TBI, and an equal inverter on TI drove
   about 21 fF of MIM, so that both latch nodes carried the same load (four devices and one capacitor a unit, 124
   transistors in all). The flash bench with 20.75 fF on each T still read every 0.25 mV step (thr_err_mv 0.188
   at tt and 0.2055 at ff_hot), but 4-cycle converts at tt started side by side went from 62.8 to 75.8 CPU-s a
   microsecond and from 1,213 to 1,274 points a cycle. Replaced by the thick-oxide latch and buffer below.

Thin-oxide stress at the rails
   At ff_hot VDDD is itself 1.32 V, so the 1.32 V rule leaves no room for any excursion past a rail. At 10 ps steps
   (flash_stress) the thin-oxide latch saw 1.3207 V, because the thick-oxide set and reset devices, whose gates
   swing to VDDA, kick TI and TBI through their gate-drain capacitance (0.28 mV above VDDD at the strobe, 0.68 mV
   below VSS as the losing side's gate falls). The thin-oxide buffer's nmos saw 1.3221 V, because T rises about
   2 mV above VDDD through the buffer's own gate-drain capacitance as TBI starts to rise. The bench's supplies
   are ideal sources, so no supply impedance takes part. Every switching inverter does this, so no thin-oxide
   device can switch on VDDD at ff_hot and stay within the rule.

   In the level shifter (10 ps steps, 1.368 V) MID rose 48 mV above VDDD as IN started to rise and dipped 34 mV
   below VSS as it fell, because the thick-oxide devices' channel charge goes into MID while they turn off. The
   bump hardly changed with the device sizes (nmos 0.5 to 4 um, pmos 1 to 8 um: 1.366 to 1.373 V), 10 to 40 fF of
   MIM on MID brought it to 1.364 to 1.353 V for 0.1 to 0.4 ns more fall delay, and an rppd delay on the pmos gate
   took the rise bump down but deepened the dip (1.361 and 1.457 V).

   Mended by building the VDDD side of each unit and the whole level shifter from sg13_hv devices, so the macro
   holds no thin-oxide device (``scripts/devices.tcl``). The unit's latch is 0.3/0.45 um pmos and 0.15/0.45 um
   nmos, its buffer 0.8/0.3 um, and the smallest MIM on TI matches the buffer's input (buffer_cin: 2.13 against
   2.11 fF at tt, 2.33 against 1.80 at ss_cold, 1.94 against 2.41 at ff_hot). The shifter's output inverter is
   1/2.5 um at 0.45 um.

   The flash bench with 20.75 fF on each T reads every 0.25 mV step as before (thr_err_mv 0.188 at tt, 0.2055 at
   ff_hot and 0.172 at ss_cold, no wrong, late or lost reading; tdec_flash_ns 8.98, 8.48 and 11.35). In two pairs
   of 4-cycle converts at tt, each pair started side by side, the macro took 59.18 and 48.67 CPU-s a microsecond
   and 1,195 points a cycle, against 59.40 and 47.41 and 1,213 on commit 86d8722 without buffers (one stop each,
   err_lsb 0.605 against 0.603).
   The shifter's delay is at most 2.27 ns and its edges at most 3.09 ns at ss_cold into 37.8 fF.

Thick-oxide edges at the logic's inputs
   The thick-oxide buffer's gate-drain charge lifts T above VDDD as TBI rises, by 17.8 mV at ff_hot
   (flash_stress), where the thin-oxide buffer lifted it 2 mV. The logic's thin-oxide inputs see that excursion.
   Slower latch edges and a smaller buffer reduce it, but a latch pmos longer than 0.45 um moves one of the
   flash bench's threshold brackets by a step, and MIM on both latch nodes stopped the flash bench:

   =======================================================  =========  ==========  ====================================================
   Unit (latch pmos length, buffer n/p, MIM on TI and TBI)  T past a   thr_err_mv  Outcome
                                                            rail (mV)  at tt
   =======================================================  =========  ==========  ====================================================
   0.45 um, 0.3/0.8 um, 2.13 fF and none (taken)            17.8       0.188       balanced
   2 um, 0.15/0.4 um, 3.25 and 2.13 fF                      3.64       0.313       0.2955 at ff_hot
   1 um, 0.15/0.4 um, 3.25 and 2.13 fF                      not run    0.313
   2 um, 0.15/0.4 um, 2.13 fF and none                      not run    0.313       TI 1 fF heavier than TBI
   0.45 um, 0.15/0.4 um, 3.25 and 2.13 fF                   8.73       none        'timestep too small' at node vrp, first strobe at tt
   0.45 um, 0.15/0.4 um, 5.66 and 4.50 fF                   7.65       not run
   0.45 um, 0.15/0.4 um, 2.13 fF and none                   10.2       0.188       TI 1 fF heavier than TBI
   =======================================================  =========  ==========  ====================================================

   T past a rail is from flash_stress at ff_hot (10 ps steps) and thr_err_mv from the flash bench at tt. Mended
   below ("Neutralized and filtered outputs").

   The shifter's output inverter lifts CLKD the same way, by 44.0 mV at ff_hot into 37.8 fF. Smaller output
   inverters halve it but slow the clock edges at ss_cold (levelshift, 10 to 90 %):

   =========================================  ==============  =====================  ======================
   Input stage n/p, output inverter n/p (um)  Past a rail at  Edges at ff_hot, rise  Edges at ss_cold, rise
                                              ff_hot (mV)     and fall (ns)          and fall (ns)
   =========================================  ==============  =====================  ======================
   1/4, 1/2.5 (taken)                         44.0            0.83, 0.71             3.09, 1.49
   1/4, 0.5/1.2                               26.2            1.60, 1.36             6.05, 3.13
   0.5/2, 0.5/1.2                             24.8            1.60, 1.36             6.05, 3.14
   1/4, 0.3/0.8                               18.2            2.33, 2.05             8.82, 5.47
   =========================================  ==============  =====================  ======================

   The fast edges were kept for the logic's clock. Mended below ("Neutralized and filtered outputs").

Neutralized and filtered outputs
   Each output inverter's gate-drain capacitance moves its pin as its input starts to move, while the device
   that holds the rail is still on. Both outputs have a node that moves the other way at about the same time,
   so a MIM from that node cancels most of the charge. A series rppd resistor into the pin's load then spreads
   what is left.

   In the level shifter IN falls as MID rises, so a MIM from IN to OUT cancels the kick. The table is from
   copies of the levelshift deck with 10 ps steps that print OUT's excursions above VDDD and below VSS apart
   (schematic). The figure is the larger of the two.

   ==============================================  =============  ======================  ====================
   Change to the shifter                           Past a rail,   Edges at ss_cold, rise  Delays at ss_cold,
                                                   ff_hot (mV)    and fall (ns)           rise and fall (ns)
   ==============================================  =============  ======================  ====================
   none                                            44.0           3.09, 1.49              1.82, 2.27
   rppd 2 kOhm between inverter and OUT            38.0           3.18, 1.57              1.84, 2.29
   rppd 5 kOhm                                     31.6           3.30, 1.71              1.87, 2.33
   rppd 10 kOhm                                    24.5           3.54, 2.01              1.93, 2.39
   rppd 20 kOhm                                    16.4           4.16, 2.80              2.08, 2.56
   rppd 10 kOhm, inverter 2/5 um                   29.4           2.15, 1.38              1.16, 2.23
   rppd 10 kOhm, inverter 3/7.5 um                 30.1           1.69, 1.25              0.94, 2.37
   MIM 0.8 um from IN to OUT                       30.9           3.08, 1.53              1.67, 2.27
   MIM 1.14 um                                     18.4           3.05, 1.57              1.53, 2.27
   MIM 1.4 um                                      6.05           3.00, 1.60              1.38, 2.26
   MIM 1.5 um (taken)                              0.67           2.98, 1.62              1.32, 2.26
   MIM 1.6 um                                      2.41           2.95, 1.64              1.25, 2.25
   MIM 1.7 um                                      6.45           2.92, 1.66              1.18, 2.25
   MIM 2.0 um                                      20.1           not timed               0.96, 2.21
   MIM 2.4 um                                      41.0           2.58, 3.49              0.77, 2.11
   ==============================================  =============  ======================  ====================

   Below 1.5 um the MIM leaves part of MID's charge on OUT. Above it the MIM's own charge lifts OUT, because IN
   is still rising after OUT has reached VDDD, and at 2.0 um OUT rings so that the edges at ss_cold could not be
   timed. The cancellation depends on IN's edge. The levelshift bench drives IN with 2 ns ramps through 500 Ohm,
   which is not CLKA's edge in the macro, so the figure holds for that bench only. The bench now takes IN from
   the phase generator's CLKA (0.29 to 0.53 ns edges, 10 to 90 %), and with the 1.5 um MIM OUT goes 2.78, 2.93,
   2.71 and 2.60 mV past a rail at tt, ss_cold, ss_hot and ff_hot (levelshift, schematic). The MIM was not
   tuned again on that edge.

   In the flash unit TI falls as TBI rises. The MIM that stands in for the buffer's input on TI was moved from
   VSS to the buffer's output, and an rppd resistor was placed between that output (TD) and T. The table is
   from copies of flash_stress at ff_hot with 10 ps steps that print T's excursions above VDDD and below VSS
   apart (schematic).

   =======================================================  =========  =========  ==========================================
   Change to the unit                                       Above      Below VSS  Outcome
                                                            VDDD (mV)  (mV)
   =======================================================  =========  =========  ==========================================
   none                                                     17.8       not split  flash_stress
   MIM from TI to T                                         10.05      4.78
   MIM from TI to VSS as before, second 1.14 um MIM to T    8.35       4.80       TI 2 fF heavier than TBI
   the same, second MIM 1.0 um                              6.89       4.81       below the smallest MIM
   the same, second MIM 1.3 um                              9.98       4.80
   the same, second MIM 1.6 um                              17.7       4.80       TI rises after T has risen
   rppd 10 kOhm, MIM from TI to T                           10.7       4.01
   rppd 10 kOhm, MIM from TI to TD                          7.01       4.04
   rppd 40 kOhm, MIM from TI to T                           8.26       2.56
   rppd 40 kOhm, MIM from TI to TD                          2.63       2.53       flash bench at ss_cold reads every step
   rppd 55 kOhm, MIM from TI to TD (taken)                  1.73       2.05       flash bench at ss_cold reads every step
   rppd 80 kOhm, MIM from TI to TD                          0.94       1.49       flash bench at ss_cold: 4 bad levels
   rppd 80 kOhm, MIM from TI to VSS                         3.69       1.49       flash bench at ss_cold: 4 bad levels
   =======================================================  =========  =========  ==========================================

   At 80 kOhm the unit whose tap sits at VO's middle level had not reached a logic level 20 ns after the strobe
   at ss_cold (``bad_levels`` 4, ``ones_at_mid`` -1). With the MIM on TD the flash bench at tt stopped with
   'timestep too small' at node vrp at the first strobe (23.6 ns). ``chgtol`` 1e-15 in the flash bench cured it.

   As taken, T goes 2.05 mV past a rail at ff_hot (flash_stress) and CLKD 0.67 mV (levelshift), against 17.8 and
   44.0 mV before. The flash bench still reads every 0.25 mV step (thr_err_mv 0.188 at tt, 0.2055 at ff_hot and
   0.172 at ss_cold, no wrong, late or lost reading; tdec_flash_ns 9.92, 9.33 and 12.78). buffer_cin is
   unchanged (2.11 against 2.13 fF at tt), because TD is held while the latch decides. The shifter's delay is
   at most 2.26 ns and its edges at most 2.98 ns at ss_cold. At ss_hot its fall delay is 2.47 ns (2.51 before).

   The buffer_cin bench had kept TI's MIM on VSS after the unit moved it onto TD. With TI rising as TBI falls,
   the buffer through its filter into T, and the MIM on TD as built, the MIM takes 0.18 fF from TI over a VDDD
   swing against the buffer's 2.04 fF on TBI at tt (0.98 against 1.64 at ss_cold, 0.08 against 2.37 at ff_hot,
   ``signoff sim ... buffer_cin``, schematic), because TD follows TI. The MIM now serves T's edges, not the
   latch's balance. The flash bench figures above were taken with the unit as built, so they stand.

   In two pairs of 4-cycle converts at tt, each pair started side by side, the macro took 70.37 and 70.87 CPU-s a
   microsecond and 1,294 points a cycle, against 69.64 and 68.91 and 1,214 for the tree before the change (one
   stop against three, err_lsb 0.383 in both). The cost rises by 1.0 to 2.8 % in CPU and by 6.6 % in points, over
   the 3 % aim. Note that the changed run's second segment ran at reltol 1.7e-3 after a stop.

Layout of the integrator core
-----------------------------

The figures in this section are wiring and plate capacitances of the capacitor array and the wrap gate, read per
net from the netlist of ``signoff extract signoff/core.toml CELL`` (Magic, typical), and rule names from the kit's
KLayout deck in ``signoff run signoff/core.toml --only drc,lvs``.

Substrate ring corners
   The ring round the array was four ptap1 cells 0.3 um apart at the corners, so their pSD came within 0.24 um of
   each other, under the 0.31 um of pSD.b. One pSD frame is now drawn over the whole ring.

NWell round the switch's well tie
   Inside ThickGateOx an NWell tie needs 0.62 um of NWell round it (NW.e1), and the pmos cell's own well left
   0.32 um. The switch's NWell now reaches 0.62 um beyond the tie on three sides.

Pin longer than its bus
   A bus that carried a single track was shorter than its 1 um pin (Pin.f_M3). Every bus now runs to the top edge
   of the array and carries its pin there.

Tracks 0.3 um apart
   The first array ran every net in tracks at 0.6 um pitch to buses 0.5 um apart. C3A coupled to VX by 19.3 fF and
   C1L to VO by 29.6 fF, and C3A carried 78.6 fF against 92.2 fF on C3B, so a wrap one way moved more charge than a
   wrap the other way. The tracks went to 1 um pitch, and VX and VO now run between VSS tracks.

VSS beside every track
   With a VSS track beside every signal track, and every track across the whole array, C3A carried 168 fF, 155 fF
   of it to VSS. Only the nets that need it are now shielded, and each track runs from its taps to its bus only.

Halves of C3 beside C2
   In the first placement, a Latin square, each unit of one half of C3 had a C2 unit beside it in its row, and the
   other half had C2 above or below. C3A coupled to VX by 2.04 fF against 0.54 fF for C3B, and C3B to VO by 2.82 fF
   against 0.55 fF for C3A. Half the VX difference across the 0.6 V step of the moving plate is 0.45 mV at VO by
   hand, over the 0.3 mV budget for the sign-independent part of a wrap. C2 now takes the centre of the array, so both
   halves of C3 have the same neighbours, and C3A and C3B couple to VX by 0.22 fF each.

Unequal neighbours of the C3 tracks
   With C2 in the centre, C3A's track and bus lay beside C1L's and C3B's beside a C3D net, so C1L coupled to C3A by
   17.2 fF and to C3B by 2.9 fF. C3A and C3B now run as a pair between VSS tracks, in the channels and on the buses.

C3's buses far from C3
   C3's tracks ran to buses on the right of the array, and C3B's bus lay two pitches further out, so C3B carried
   84.6 fF against 83.0 fF on C3A. Running C3A's tracks on to C3B's bus evened them (85.1 and 84.7 fF), but both
   stayed far above the 32 fF that C3's unit size allows for, and C1L still coupled to each C3 terminal by 2.8 fF.
   C1L moves with the input while C3 floats in P2, and the plate that joins VX brings that charge with it, about
   1.6 mV at VO at full scale by hand. C3's buses now run in a gap at the centre of the array beside the C3 units,
   and the shorter track of each pair is lengthened to its partner's.

C1's bottom plates beside C3
   With C3's buses at the centre, C1L still coupled to each C3 terminal by 1.36 fF, because the bottom plates of C1
   sat 0.6 um from those of C3. A Metal5 shield on VSS now runs between the columns, 0.6 um from each plate. The
   coupling is 0.41 fF, and C3A and C3B carry 39.7 fF each.

Unequal joining plates of C3D
   C4PJ carried 25.4 fF and C4NJ 22.1 fF. A cycle with no wrap joins one to VX from VRP and the other from VRN, so
   the 3.3 fF difference leaves about 2 mV at VO in every such cycle by hand. The two now run as a shielded pair of
   equal length to adjacent buses, and carry 31.8 and 31.7 fF.

Via2 cuts at the OTA's power columns
   Each rail and power track met its power column in three Via2 cuts 0.4 um apart on centre, which left 0.21 um
   between cuts, under the 0.22 um of V2.b. The cuts are now 0.5 um apart.

Estimated wire loads in the OTA's schematic
   LVS refused the OTA's schematic, because its seven cparasitic loads are ideal elements, which can't be drawn.
   The loads now stand in a subcircuit of their own, ``ota_wiring``, which the benches take with its seven loads
   and the drawn OTA's checks take empty. The circuit that the benches simulate is unchanged, and ``ota_ac`` at
   tt printed the same figures before and after (68.85 deg and 114.09 dB).

Folding nodes far over their estimate
   In the first OTA layout, 258 by 225 um, the trim pairs took three rows 150 to 190 um wide, and FOLDP carried
   142.4 fF and FOLDN 138.8 fF against the 10 fF that the schematic allows for (``signoff extract``, ota). Their
   tracks lay beside BIASP (17.9 fF) and the trim gates (14.7 fF to TRIMGATEP5) for most of a row. Rows packed to
   under 200 um gave 136.2 fF, and a 1.2 um track pitch alone then gave 112.7 fF for 23 um more height. The trim
   pairs are now ABBA stacks in two rows, Metal1 joins the PCells' drain strips only between and above the PCells,
   and the track pitch is 1.0 um, which gives 106.6 and 110.1 fF. With that extraction ``ota_ac`` keeps 60.63 deg
   of phase margin at ff_hot against 62.37 deg on the schematic. Settle, noise and offset have not run on it.

Preamplifier outputs beside the other comparator's
   In the first wrap gate each Metal3 riser took the free place nearest the middle of its terminals. UPA's riser
   ran 0.8 um from DNA's past the bias row, so the inputs of the two comparators coupled by 4.88 fF, and the
   outputs of each preamplifier carried unequal loads (UPA 24.78 fF against 21.40 fF on UPB, DNA 30.25 fF against
   23.08 fF on DNB). The four risers are now placed ahead of the other signals and keep 1.4 um from every other
   riser.

Paired risers side by side
   With each output's riser right beside its partner's, UPA coupled to UPB by 6.64 fF and DNA to DNB by 7.98 fF, which
   loads the differential output twice over, and DNA rose to 35.45 fF. The 1.4 um now holds between partners too,
   and each riser takes the free place nearest its partner's. UPA and UPB carry 25.45 and 24.55 fF, DNA and DNB
   28.04 and 27.63 fF, and the two comparators' inputs couple by 1.88 fF at most (UPA to DNB).
