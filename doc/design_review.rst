Design review
=============

The plan was reviewed before design work by reading it against the specification, with small behavioural runs of
an ideal modulo integrator. Each finding below was fixed in the plan before any circuit was drawn. The last column
names the test or run that covers the finding in this project, and says plainly where that test does not exist yet.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - 1
     - C3's plate that joins VX ends at the offset, so every wrap carries -C3·Vos whatever its sign, and a cycle with
       no wrap carries nothing. The error follows \|x\| and gives HD2 of -63 dBc at 2 mV of offset.
     - high
     - The dummy C3D, equal to C3, joins VX and VCM in every P3 without a wrap, so the charge enters every cycle and
       becomes plain offset. The sign-independent part of a wrap is budgeted at 0.3 mV.
     - The settle bench prints the up and down wrap steps, half their sum and that sum against a cycle with no wrap
       (``half_sum_mv``, ``wrap_even_mv``). The model row that would show the HD2 is not built yet.
   * - 2
     - A trim current taken from the fixed bias acts as I/gm1, so a quarter to a third of the offset trimmed at 27 C
       returns at 125 C, and bisection alone can stop one step from the best code.
     - high
     - The trim's unit current comes from a scaled replica of the input pair driven by a fixed fraction of VR, and the
       search ends by comparing the two codes around zero.
     - The offset bench (search at 27 C and 3.3 V, code held at each supply and temperature). The search's own tests
       cover a slope that changes 25 % with temperature and a case where bisection ends on the worse code.
   * - 3
     - C3's plate parasitic of 20 to 35 fF moves with the plate from the reference to VX and adds Cp/(2·C3), a 1 to
       1.5 % wrap gain error, which takes the ramp error to 1.4 to 1.6 LSB.
     - medium
     - The plate parasitic counts as part of C3, so C3's units are drawn smaller by half of it. The schematic carries
       an estimated 25 fF on each C3 plate and units 1.25 % small.
     - The settle bench prints each wrap step against VR (``up_vs_vr_mv``, ``down_vs_vr_mv``); the ramp bench. The
       extracted-core run is not possible until the core is drawn.
   * - 4
     - A single coherent tone gives 66.8 to 70.2 dB from the ideal model and a 4-bit drop of 4.0 to 7.05 dB, because
       the loop is tonal without dither.
     - high
     - Spectra take 2^16 samples over a fixed set of nine prime-bin tones from 1 to 8 kHz, with the noise power
       averaged over the set and the worst tone printed.
     - Not built yet: the model and its spectra are on the pending list.
   * - 5
     - A flash unit sized for 3 mV of offset loads VO with 17 fF in reset and 50 fF strobed, about 1.5 pF for the
       flash, and an OTA sized on the plan's old load keeps only 47 to 49 degrees in P1.
     - high
     - Flash input is budgeted per state, STF stays high only inside P1, and the stability bench loads P1 with the
       real strobed flash.
     - ota_ac in the P1 configuration with the 31 flash units held strobed (``pm_p1_deg``).
   * - 6
     - Five-bit two's complement holds -16 to +15, so +0.5625 V plus 2 mV of offset reads -16 on 5 % of samples and
       a 0 dBFS sine folds at its positive peaks.
     - medium
     - The differentiator reads -16 as +16 after a positive output; y is 6 bits and OVR flags ±16.
     - The Icarus test of the differentiator with DC at +0.5645 V and a 0 dBFS sine with 2 mV of offset.
   * - 7
     - sg13_hv gate delay spreads 2.5 to 2.8 times across the corners, but the gap band allowed only 2.09 times, so
       P3 shrank to 145 ns at ss_hot.
     - medium
     - Gaps are set at ss_hot (at most 16.7 ns, so each phase keeps 150 ns) and may fall to 5 ns at ff, 3.6 V and
       -40 C. The wrap decision is checked against each corner's own gap.
     - The startup bench prints the shortest gap and the shortest phase (``gap_min_ns``, ``phase_min_ns``). The
       wrap_threshold bench times the wrap gating inside the integrator 1 mV beyond each comparator's threshold,
       against P3's rise of its own corner (``up_hold_ns``, ``up_lead_ns`` and the ``down_`` pair).
   * - 8
     - The CI budget left out the model's characterisations, the planted faults and the offset runs, and a 25-minute
       macro run sat near the tool's default 30-minute limit.
     - medium
     - CI aims at 30 minutes, ramp and convert set ``minutes = 60``, and the model's integrator runs are at most 32
       cycles.
     - The CPU time of each bench is kept in the README from the whole sign-off run.

Second review
-------------

A second reading of the plan and the specification found two more cases. Both held for the plan. They are
numbered S1 and S2 here, so that they do not clash with the review of the first landing below.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - S1
     - The converter's input offset is twice the OTA's, because C1 and C3D each carry the OTA offset onto C2 every
       cycle. A trim row read on the OTA alone would pass at 1.5 mV while the converter sits at 3 mV, and switch
       charge and hot leakage on VX would go unmeasured.
     - high
     - The trim search and the offset row both read the input offset as VO's drift over one whole cycle of the
       clocked integrator at VIN = VCM, with the switches and comparators in place. One trim code moves that offset
       by about 1 mV, twice the OTA's step.
     - The offset bench (``offset.trimmed_mv``, ``offset.untrimmed_mv``, ``offset.step_mv``).
   * - S2
     - Taken modulo the wrap step, the model's agreement with the transistors cannot see a wrong or missing wrap: a
       model whose wrap is dead gives differences of 0, 1.2 and 1.2 V, all zero modulo 1.2 V.
     - high
     - The outputs are to be compared directly, with one wrap step of difference allowed only in a cycle whose
       pre-wrap output lies within 5 mV of that comparator's measured threshold; those cycles are counted and
       printed.
     - Not built yet: the model and its agreement row are on the pending list, and the rule stands in the row's
       reason there.

Review of the first landing
---------------------------

The landed netlists, benches and scripts were read against the specification and the plan, and a short whole-macro
run was read from its waveforms. Rows 9 to 14 came from that reading; rows 15 to 18 from a reading of the repairs
for rows 9, 12 and 14. Figures in the last column are from the schematic, and name the bench that printed them.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - 9
     - STW rose before P2's switches opened and fell before P3's had opened, so the wrap comparators' input charge
       reached VX while C1, C3 or C3D was still on it. The block benches drove the integrator from ideal phases, so
       none of them saw it.
     - high
     - STW strobes after P2 opens and resets after the wrap enables fall; the block benches take their phases from the
       phase generator (``benches/core_clock.inc``), and the ideal phase file is gone.
     - The phasegen bench prints each strobe and reset margin against the switch edge that it follows (schematic):
       ``stw_rise_margin_ns`` 1.67, 2.24, 1.94 and 1.48 and ``stf_fall_margin_ns`` 2.43, 3.39, 2.82 and 2.21 at tt,
       ss_hot, ss_cold and ff_hot, all over 1 ns (ff_hot and tt with the wrap pattern 6 mV beyond the references,
       ss_hot and ss_cold at 1 mV; at tt both drives gave the same margins to the picosecond). Those runs loaded
       STF with 600 fF. With the flash's strobe inverter on STF as built, ``stf_fall_margin_ns`` is 1.79 at tt and
       1.64 at ff_hot.
   * - 10
     - The noise bench read 2 VX - VCM - VO, which charge conservation holds nearly constant, and missed the OTA
       noise that C1 and C3D carry away.
     - high
     - The bench reads the voltage across the departing capacitor (C1 at the end of P2, C3 or C3D at the end of P3),
       and a deck of one switch and 1 pF checks kT/C.
     - The noise bench (``ktc_check_ratio`` 1.002 to 1.004; ``est_uvrms`` 39.1, 33.0, 41.0 and 46.5 at tt, ss_cold,
       ss_hot and ff_hot, an estimate; ff_hot misses the 45 uVrms row and is listed). Tests of
       ``scripts/noise_estimate.py``.
   * - 11
     - The conversion error paired each CLKD edge with the P1E fall two before it, while CLKD rises just before P1E
       falls, so y was compared with x one cycle early.
     - medium
     - Each CLKD edge is paired with the last P1E fall at least half a cycle before it.
     - ``tests/test_conversion.py``: CLKD 0.5 ns before and 0.5 ns after the P1E fall.
   * - 12
     - STF ended before P1's switches opened, so the units' reset charge reached the references while C3 sampled them.
     - medium
     - STF ends after P1 opens.
     - The settle bench prints the up and down wrap steps against VR (``up_vs_vr_mv``, ``down_vs_vr_mv``) on the
       phase generator. It carries the real flash since row 21; the +3.4 and +1.9 mV at ff_hot of the first
       landing were read with an ideal 1.2 pF on VO and no ladder.
   * - 13
     - The whole macro cost about 79 CPU-s a cycle, so no 128-cycle row finished and CI took 89 minutes.
     - high
     - Fewer flash devices (20 a unit against 28, and no separate level shifters), reltol 2e-3 and KLU in the macro
       decks (23.5 CPU-s a cycle at tt). trtol stays at 1: above it the runs stop sooner with NaN solutions, and at
       1 they still stop after 0.05 to 7 us (design failures). The 128-cycle decks run in segments that restart
       from saved node voltages after each stop (``scripts/long_run.py``). A 128-cycle convert at tt then ends,
       at about 75 CPU-minutes against the 25 allowed, so the row is not closed.
     - The README's CPU table, from runs of the convert deck at tt with its cycle count set by ``make convert
       CYCLES=N``, and the segmented 128-cycle convert at tt of the whole CI run (4,504 CPU-s, 23 segments, 20
       stops recovered, schematic);
       ``tests/test_long_run.py`` restarts the co-simulated logic and an RC node in segments and checks y and the
       waves against one whole run, and fails when the restart does not load the logic's registers.
   * - 14
     - The strobe of the 31 flash units kicked VO by +124 to -308 mV, and the flash read up to four units fewer than
       the taps below VO.
     - high
     - Each unit has a continuous preamplifier in front of its StrongARM, so the latch's charge stays off VO.
     - ``scripts/flash_reading.py`` after ramp and convert prints ``flash_miss_units`` and ``kick_mv`` (0 units and
       3.5 to 3.9 mV in 4-cycle convert runs at tt); its tests.
   * - 15
     - With STW after P2 opens, the UP comparator's own input charge moves VO about 50 mV before it decides, so its
       threshold in the circuit sits well above VRP.
     - high
     - The wrap comparators have preamplifiers in front of their latches, as the flash units do.
     - The wrap_threshold bench places the pre-wrap VO on a 1 mV grid beyond VRP and VRN and prints each threshold
       (``up_threshold_mv``, ``down_threshold_mv``, schematic): up and down thresholds +1.0 and 0.0 mV at tt, 0.0 and 0.0 mV at
       ss_cold, +1.0 and 0.0 mV at ss_hot, +2.0 and 0.0 mV at ff_hot, all within 5 mV.
   * - 16
     - Equal sampling capacitors would not make the switches' charge common-mode, and the thresholds would get a
       tap-dependent pattern.
     - medium
     - No sampling switches: the units' preamplifiers read VO and the taps continuously.
     - The flash bench prints the thresholds against their taps (``thr_err_mv`` 0.19 at tt and 0.21 at ff_hot,
       schematic).
   * - 17
     - Inputs floating on sampling capacitors scale the offset behind the input pair, and large ones load VO.
     - medium
     - The preamplifier replaces sampling; VO sees 1.18 pF in reset and 1.21 pF strobed.
     - The flash_unit bench's offset over 24 seeds at tt (2.27 mV sigma for the PMOS-input unit, 2.30 for the
       NMOS-input one); flash_cin; ota_ac with the real flash in P1 (in reset,
       because the strobed operating point does not converge) and a 1.5 pF stand-in (62.4 degrees worst).
   * - 18
     - Sampling both inputs of 31 units would add about 124 transistors to a run that must shrink.
     - low
     - No sampling switches; a unit is 20 devices against the 28 of the first landing.
     - ``scripts/devices.tcl`` counts devices per block for the README's CPU table.

Review of the typical-corner landing
------------------------------------

The landing that converted at tt was read in the same way, with five whole-macro runs read from their logs. Rows 19
to 23 change the integrator, the flash and their benches, row 24 the way the whole macro is simulated, and row 25
the co-simulation's file path.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - 19
     - The sign-independent part of a wrap was -1.76 mV at ss_cold, -1.29 at ss_hot, -1.11 at tt and -0.40 at
       ff_hot against the 0.3 mV budget, because C3's joining plate was last switched at VRP or VRN and C3D's at
       VCM. It follows \|x\| and gives HD2 of about -64 dBc at ss_cold.
     - high
     - C3D is two halves with no voltage across them, one with both plates on VRP and one with both on VRN, joined
       onto VX and VCM through C3's switches at half width, so a cycle with no wrap opens its joining plates at
       VRP and VRN as a wrap does and no reference charge rests on matching. The halves' precharge switches are
       0.35 of full width, which puts the common-mode jump of their floating plates when P1 opens between C3's
       up and down cases (design failures, "No-wrap charge against the wraps"). C3's units were re-fitted to
       12.82 um.
     - ``settle`` at every corner in the sign-off prints ``wrap_even_mv`` (the larger of a mid-range and an edge
       pair) and each step against VR; ``make settle-mismatch`` runs it over ten mismatch seeds at tt with the
       0.3 mV budget as a row of a design configuration. The README gives the figures with their runs.
   * - 20
     - The wrap decision time was measured on spare bare StrongARM latches beside the macro in the start-up bench,
       not on the macro's preamplifier, latch and hold latch. The preamplifier's 1/10 um diode loads at about 1 uA
       give its outputs a time constant near 10 ns (estimate) ahead of a latch strobed 1.5 to 2.2 ns after P2 opens.
       The threshold bench stepped VO by 5 mV, reported the bracket's midpoint, and stopped at tt.
     - medium
     - The real wrap gating inside the integrator is timed 1 mV beyond its measured threshold at every corner,
       against P3's rise. The threshold is searched on a 1 mV grid, and the spares are gone from the start-up bench.
     - The wrap_threshold bench, on the integrator driven by the phase generator with the flash's strobe inverter on
       STF, at tt, ss_cold, ss_hot and ff_hot (schematic). It prints each threshold (``up_threshold_mv``,
       ``down_threshold_mv``), the decision time from STW's rise to the hold latch's output (``up_hold_ns``,
       ``down_hold_ns``) and the margin from that output to P3's rise (``up_lead_ns``, ``down_lead_ns``).
       The up and down decisions take 7.85 and 4.55 ns at tt, 8.83 and 5.20 ns at ss_cold, 9.51 and 7.69 ns at
       ss_hot, and 7.49 and 4.83 ns at ff_hot, and the up decision, the later one, ends 1.97, 3.11, 2.42 and 0.49 ns
       before P3 rises. The 4 ns budget is missed and stays in the pending list (``wrap_decision``).
   * - 21
     - settle loaded VO with an ideal 1.2 pF, with no ladder on VRP and VRN, and ran only mid-range wraps, so a
       wrap from VCM ± 1.15 V at 3.0 V was never settled.
     - medium
     - settle carries the flash itself (ladder, bias and 31 units, outputs loaded as in the macro) on VO, VRP,
       VRN and STF, and runs six cycles: an up and a down wrap in mid-range, an up and a down wrap from
       VCM ± 1.15 V, and two cycles with no wrap at VCM ± 0.30 V. The project's tables no longer say that a
       bench has the real flash where it does not.
     - ``settle`` at every corner in the sign-off (``err_mv`` over all four wraps, ``pre_edge_up_mv`` and
       ``pre_edge_down_mv`` show where the edge wraps start).
   * - 22
     - The conversion error read x as v(vin) at the middle of P1E's fall, where the edge's feedthrough dips the
       pin by 10 to 14.5 mV for about 100 ps, so every err_lsb carried 0.27 to 0.39 LSB.
     - medium
     - x is read at the source ahead of the source resistance (``vin_src``) at the P1E fall. The LSB is a mean of
       VRP - VRN over time, where it was a mean over rows that weighs the dense points at every edge.
     - ``tests/test_conversion.py``: a 15 mV dip of 100 ps on the pin at every P1E fall, and a 0.5 V kick on VRP
       over the same points, leave the errors unchanged (both fail with the old script). ``ramp`` and
       ``convert`` write ``vin_src``.
   * - 23
     - The flash's outputs T0 to T30 left straight from minimum-size VDDD latch nodes, loaded with 5 fF in the
       harness, where a routed logic input loads 10 to 30 fF. The CLKD level shifter (1.37 V) and the output latch
       (1.321 V) also put more than 1.32 V across thin-oxide devices at ff_hot.
     - medium
     - Each unit drives T through its own inverter from TBI, with the kit's smallest MIM on TI to match the
       inverter's input. The harness and the flash benches load each T with an sg13g2_xor2_1 input (5.745 fF,
       typical Liberty) plus 15 fF of wire, and CLKD with an sg13g2_dfrbp_1 clock input (2.796 fF) plus 15 fF. The
       VDDD latch, the buffers and the whole level shifter are thick-oxide, so the macro holds no thin-oxide
       device. Their edges carry the logic's own thin-oxide inputs past the VDDD rail at ff_hot (T by 17.8 mV,
       CLKD by 44.0 mV), which stays open in the pending list (``logic_input_edges``).
     - ``flash`` with the real loads reads every 0.25 mV step at tt and ff_hot (``thr_err_mv`` 0.188 and 0.2055,
       also 0.172 at ss_cold); ``flash_stress`` and ``levelshift`` at ff_hot at 10 ps steps print how far T, the
       latch and CLKD go past a rail; ``buffer_cin`` compares the MIM with the buffer's input at three corners;
       ``scripts/devices.tcl`` counts 0 thin-oxide devices (all schematic, design failures, "Flash outputs and
       thin-oxide stress").
   * - 24
     - Whole-macro runs stop with 'timestep too small' every 3 to 4 us at tt at about 66 CPU-s a microsecond, so
       the ramp had no figure at any corner inside its time limit. The last Newton iterate before a stop carries
       amperes in the supply and reference branches. Each sg13_hv transistor brings 8 inner nodes, so 1,048
       transistors make about 8,400 of the 10,000 equations, and about 680 of the 1,000 time points of a cycle sit
       in the three 30 ns windows after CLK rises.
     - high
     - The cause is the kit's card: source and drain junctions behind ``rjunso`` and ``rjundo`` on femtocoulomb
       nodes, where gear-2 step control lets Newton diverge. The card is the sign-off's and is not changed. The
       restarts of the segmented run cost about 5 %, and chgtol 1e-15 removes the stops at 1.5 times the CPU, so
       the segments stay; the ramp runs to its end at every corner, and the cost of a cycle is cut in the flash.
     - The ``stop_repro`` bench (12 of 12 runs of one hv_dff stop with the card as shipped, 0 of 12 with the
       junction resistors at zero in a diagnostic copy, tt, schematic; see Simulation of the whole macro); the
       README's CPU table, with the stops and CPU-s a microsecond that each 128-cycle run of the sign-off prints.
       In the whole sign-off on commit ac4a48b the ramp ran to its end at every corner (4 to 22 stops recovered,
       65.6 to 76.2 CPU-s a microsecond, schematic), and every offset sample and start-up corner gave its figure.
   * - 25
     - ngspice lowers the case of the d_cosim file path, so a checkout under a folder with capital letters ran
       with no logic, printed 'Unable to open input file' and went on with y = 0.
     - medium
     - The long-run script links the compiled logic into the run's folder and names it ``../logic.vvp`` from each
       segment's folder, stops when the compiled logic is missing, and counts 'Unable to open' in a log as an
       error. The start-up bench no longer loads the logic.
     - ``tests/test_long_run.py``: the co-simulation runs from a folder named ``CheckOut`` and reads every y, and
       a missing logic file stops the run (both fail with the old script).
