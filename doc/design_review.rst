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
     - The startup bench prints the shortest gap, the shortest phase and the wrap decision time at 1 mV
       (``gap_min_ns``, ``phase_min_ns``, ``decision_ns``, ``decision_margin_ns``).
   * - 8
     - The CI budget left out the model's characterisations, the planted faults and the offset runs, and a 25-minute
       macro run sat near the tool's default 30-minute limit.
     - medium
     - CI aims at 30 minutes, ramp and convert set ``minutes = 60``, and the model's integrator runs are at most 32
       cycles.
     - The CPU time of each bench is kept in the README from the whole sign-off run.

Second review
-------------

A second reading of the plan and the specification found two more cases. Both held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - 9
     - The converter's input offset is twice the OTA's, because C1 and C3D each carry the OTA offset onto C2 every
       cycle. A trim row read on the OTA alone would pass at 1.5 mV while the converter sits at 3 mV, and switch
       charge and hot leakage on VX would go unmeasured.
     - high
     - The trim search and the offset row both read the input offset as VO's drift over one whole cycle of the
       clocked integrator at VIN = VCM, with the switches and comparators in place. One trim code moves that offset
       by about 1 mV, twice the OTA's step.
     - The offset bench (``offset.trimmed_mv``, ``offset.untrimmed_mv``, ``offset.step_mv``).
   * - 10
     - Taken modulo the wrap step, the model's agreement with the transistors cannot see a wrong or missing wrap: a
       model whose wrap is dead gives differences of 0, 1.2 and 1.2 V, all zero modulo 1.2 V.
     - high
     - The outputs are to be compared directly, with one wrap step of difference allowed only in a cycle whose
       pre-wrap output lies within 5 mV of that comparator's measured threshold; those cycles are counted and
       printed.
     - Not built yet: the model and its agreement row are on the pending list, and the rule stands in the row's
       reason there.
