Simulation of the whole macro
=============================

The whole converter runs in ngspice on transistors, with the logic in Icarus through d_cosim. A 128-cycle run is
137 clocked cycles (68.5 us) with its start, and it is the largest deck of the sign-off: the ramp runs at every
corner and the sine (``convert``) at tt. This page describes how such a run is kept going, what it costs, and the
simulator settings that were measured on the way. Every figure is from the schematic.

Why the runs stop
-----------------

Whole-macro runs stop with 'timestep too small' every few microseconds. At each stop the last Newton iterate
carries amperes in the supply, reference and input branches, so the iteration has diverged, and the step is cut
down to 1e-20 s without converging again (see the design failures, "Stops with 'timestep too small' are NaN
solutions"). Most stops fall 6 to 12 ns after a rising CLK edge, where the phase generator's wait ramps and the
gates that they drive switch.

The cause lies in the kit's sg13_hv model card. It puts each transistor's source and drain junctions behind series
resistors (``rjunso`` and ``rjundo``, 5000·l/w Ohm) on internal nodes that carry only femtocoulombs, and ngspice's
gear-2 step control on those small charges lets Newton diverge at a switching event. The PSP model calls no
``$limit``, so nothing pulls the iteration back. The card is the one that the sign-off uses and is never edited.

The ``stop_repro`` bench shows the cause in about three minutes. One hv_dff toggles on the 6 MHz clock through
50 Ohm, in twelve runs of 20 us (``tran 5n``, reltol 2e-3, KLU) whose clocks are shifted by 37 ns. It runs them
with the card as shipped, with a diagnostic copy of the card in its run folder whose ``rjunso`` and ``rjundo`` are
zero, and with the card as shipped at chgtol 1e-15. You run it with
``signoff sim signoff/trident.toml stop_repro --corner tt``. That run printed:

.. list-table::
   :header-rows: 1

   * - Card and setting
     - Stops of 12, 2 ns clock edges
     - Stops of 12, 5 ns clock edges
     - Time points of a finished run
   * - as shipped
     - 12
     - 12
     - none finished
   * - junction resistors at zero (diagnostic copy)
     - 0
     - 0
     - 9,082 (2 ns), 10,199 (5 ns)
   * - as shipped, chgtol 1e-15
     - 10
     - 12
     - 12,121 (2 ns)

Only the junction resistors remove the stops. A tighter charge tolerance moves them but does not remove them in
this bench. The design review measured chgtol 1e-15 on a whole-macro convert at tt, where it removed every stop
at 97 CPU-s a microsecond, 1.5 times the cost of the segmented run below (design review, row 24).

Segmented long runs
-------------------

The 128-cycle decks therefore run in segments (``scripts/long_run.py``). Where a segment stops, the next one
restarts at the last quiet instant with CLKD low, 42 ns after a falling CLK edge, from the voltages that every
circuit node held there. The restart is a ``.ic`` with an operating point, which solves the transistors' inner
nodes again. Every source is shifted in time by the restart instant, and the logic in Icarus loads its registers
(the differentiator's last count, y and ovr) through plusargs. Each restarted segment's data are taken from 5 ns
after its restart. A segment that stops again before its next restart instant is run at reltol 1.7e-3, at chgtol
1e-15, and at reltol 1e-3 with chgtol 1e-15 in turn, each tighter than the deck's own settings, then from up to two earlier restart instants, and the run fails when none of them gets past.
Segments are at most 8 us long, so that the saved state of every node fits in memory.

In the overlap of a stopped segment and its restart, VO agreed within 0.007 mV wherever it moved less than
0.01 mV/ns (two restarts at 8.26 and 12.09 us of a convert at tt). ``tests/test_long_run.py`` restarts the
co-simulated logic and an RC node in segments and checks y and the waves against one whole run.

A long run prints its own cost when it ends: ``run_stops`` (stops recovered), ``run_cpu_s`` (ngspice and Icarus,
every segment tried), ``cpu_s_per_us`` (that CPU time over the simulated time) and ``points_per_cycle`` (accepted
time points of every segment over the simulated cycles). The README's CPU table takes its figures from these
lines.

.. list-table:: Segmented runs before this change (reltol 2e-3, KLU, trtol 1)
   :header-rows: 1

   * - Run
     - CPU-s
     - Segments
     - Stops recovered
   * - convert at tt, 128 cycles, whole CI run on commit ba37353 (segments of at most 8 us)
     - 4,504
     - 23
     - 20
   * - convert at tt, 128 cycles, by hand with a first version of the segment script
     - 4,200
     - 23
     - 21
   * - convert at tt, ``make convert CYCLES=4``
     - 334
     - 2
     - 1
   * - ramp at ss_cold, 128 cycles, run to its end with no time-out (design review, row 24)
     - 4,710
     - not recorded
     - 22
   * - ramp at ff_hot, as above
     - 4,638
     - not recorded
     - 18

Runs side by side
-----------------

A long run costs more CPU time when every core is busy. In a whole sign-off on commit cd44a83, stopped after
20 minutes to raise the time-outs, eight ngspice runs shared the eight cores, and the 128-cycle runs went at 65 to
79 CPU-s a microsecond over their first 11 to 17 us (ramp at tt 77, ss_cold 79, ss_hot 66, ff_hot 77, convert at
tt 75, each counting its stopped segments), where a run alone had taken 61 to 66. At 79 CPU-s a microsecond a
128-cycle run takes about 90 minutes. The start-up runs took over 20 minutes each in the same sign-off. Later, two
4-cycle converts at tt, started side by side beside four offset runs, took 98.9 and 112.2 CPU-s a microsecond on
the same machine, where such runs had taken 48.7 to 59.2 (README, CPU time). In a whole CI on 24 December 2026 of a commit
that did not land (the circuits of commit 6de4445), stopped after 43 minutes, the 128-cycle runs went at 125 to 156 CPU-s a microsecond over their first 12.6 to 16.6 us,
143 to 178 minutes for a whole 68.5 us run. The ramp and convert benches have 110-minute time-outs, so that a run
that cannot end inside CI's 120 minutes fails with its own report, and ``startup`` has 45.

Where a long run's time goes
----------------------------

These figures come from 4-cycle converts at tt, run two at a time, and from fixed windows. The converts ran
``scripts/long_run.py`` on copies of the convert deck, as the ``convert`` bench does. A window is one restarted
segment of such a run (the restart at 3.2512 us of the run with a 20 ns longest step, 2.5 us long,
``.param lseg=2.5e-06``) run again by hand with one setting changed. A window starts from the same state every time and runs the same steps, so its
Newton iterations compare settings exactly. CPU time cannot do this on the shared machine: two windows with
identical iteration counts took 170.4 and 161.0 CPU-s.

.. list-table:: 4-cycle converts at tt
   :header-rows: 1

   * - Run
     - Stops
     - CPU-s
     - CPU-s a microsecond
     - Time points a cycle
     - err_lsb
   * - the deck as it stands
     - 1
     - 404
     - 62.1
     - 1,213
     - 0.603
   * - longest step 10 ns
     - 2
     - 446
     - 68.7
     - 1,239
     - 0.609
   * - longest step 20 ns
     - 3
     - 454
     - 69.9
     - 1,216
     - 0.610
   * - reset and sine 1 us earlier
     - 1
     - 315
     - 57.3
     - 1,213
     - 0.601

Every run gave y 1, 1, 2, 3 and flash readings 17, 19, 22, 25. Note that err_lsb moves with the time points even
where the waves agree. ``scripts/conversion.py`` takes the LSB from the mean of VRP minus VRN over the table's rows,
and that mean went from 1181.3 to 1182.6 mV over the three runs with a 5, 10 and 20 ns longest step, where its
mean over time was 1150.906 mV in each.

.. list-table:: Windows of 5 cycles from 3.2512 us, tt
   :header-rows: 1

   * - Setting
     - Newton iterations
     - Accepted points
     - Rejected points
     - CPU-s
     - Readings
   * - the deck as it stands (``tran 5n``, so the longest step is 5 ns)
     - 25,810
     - 4,532
     - 1,761
     - 170.4
     - flash readings 15, 16, 17, 19 and y 0, 1, 1
   * - ``.option maxord=3``
     - 25,810
     - 4,532
     - 1,761
     - 161.0
     - identical to the deck's run
   * - longest step 20 ns (``tran 5n tstop 0 20n``)
     - 26,478
     - 4,396
     - 1,746
     - 162.7
     - the same readings, VO at each strobe within 0.021 mV
   * - longest step 10 ns
     - stopped at 1.47 us
     - 2,617 up to the stop, against 2,675 for the deck
     -
     -
     -

A longer largest step saves few points, and it costs Newton iterations. Of the points in a cycle, 64 % have steps
of 10 to 100 ps, in bursts within 20 ns after each rising CLK edge (about 200 points each) and after each falling
edge (40 to 90). Steps at the 5 ns ceiling are only 5 % of the points, in the quiet stretches between edges. With a
20 ns ceiling those stretches take fewer points, but each larger step needs more iterations, and the window took
2.6 % more iterations for 3 % fewer points. A transient iteration limit of 30 (``itl4=30``) gave a run identical to
the deck's up to its first stop (16,589 iterations in both), so no time point in that span needed more than ten
iterations. Every rejected point is rejected for its truncation error.

Each segment that a long run tries repeats the reading of the netlist (about 3 s) and an operating point from the
``.ic`` lines (13 iterations, 1.4 s). A stop costs more than that. The stopped point itself takes about 1,200
iterations (the last point of a segment that stops), and the segment that follows repeats the simulated time from
its restart instant to the stop. That is about 50 ns for a stop after a rising CLK edge where CLKD stays low, and
about 220 ns for a stop after the rising CLK edge at which CLKD falls, because CLKD is high at the quiet instant
just before that edge. Four of the seven stops in the 4-cycle runs fell 0 to 12 ns after that edge. The saved
state of every circuit node (about 720 vectors) makes ``state.raw`` 11 to 33 MB a segment, and reading the netlist
and writing every file took 3.3 s of a 171 s window.

The first judged output comes 4.25 us after the start, so the preamble is 6.2 % of a 128-cycle run. It does not
settle in that time. VO before each strobe still fell by 0.7 to 5.8 mV a cycle in the five cycles before the sine
starts at 3.25 us. A 4-cycle convert with the reset and the sine 1 us (two cycles) earlier gave the same y and
flash readings, but VO stood 6.2 mV higher before every strobe of the sine, a sixth of an LSB. It would save 1.5 % of a run,
and a 128-cycle run could read differently, so it was not taken.

No change above saves 5 % of a run with the readings unchanged. Counted from the parts measured above, each stop
costs about 22 CPU-s (the stopped point, the repeated time and the restart), which is about 9 % of a 128-cycle run
with 20 stops. A restart allowed with CLKD high would save about 3 % of such a run. That is an estimate and has
not been run, and it needs the logic to ignore the CLKD edge that it sees as a restart begins.

Taking parts of the flash out hardly changes the number of time points or Newton iterations, so the flash costs
through the devices that each iteration evaluates, not through extra points. Copies of the first segment of a
4-cycle convert at tt (schematic, the circuits of commit 6de4445, 3.25 us from the supply ramp, six runs side by side) were run
with parts of the flash taken out:

.. list-table::
   :header-rows: 1

   * - Flash in the copy
     - Time points
     - Newton iterations
     - Points a cycle from 2.25 to 3.25 us
   * - none (500 fF on VO)
     - 6,451
     - 25,850
     - 860
   * - units without preamplifiers (latch inputs on VO and the taps through 1 Ohm)
     - 6,693
     - 26,765
     - 892
   * - preamplifiers alone (5 fF on each output)
     - 6,577
     - 25,933
     - 874

The whole flash, the flash with its strobe held off, and units without their VDDD side stopped with 'timestep
too small' at 0.978, 1.641 and 1.641 us, so they give no figure for the whole window. In every copy the points
come at the clock's edges: about 210 within 45 ns after each of the three rising CLK edges of a cycle (about 50
of them in the 2 ns of the edge itself) and 45 to 75 after each falling edge, against 4 to 6 in each quiet 20 ns.
The CPU time of these copies is not compared, because they shared the machine unevenly.

Tolerances of the macro decks
-----------------------------

The macro decks run at reltol 2e-3 with KLU and trtol 1, where the configuration's own reltol is 1e-4. The choice
came from ``make convert CYCLES=4`` at tt (13 clocked cycles, 6.5 us), read from ngspice's own counters in the run
log. Over the same 4 cycles, VO before each flash strobe moved by 0.03 mV at most from reltol 1e-3 to 2e-3, and y
did not change.

.. list-table::
   :header-rows: 1

   * - Settings of the convert deck
     - CPU-s
     - Time points
     - Newton iterations
     - CPU-s a cycle
     - Outcome
   * - reltol 1e-4, default solver, trtol 1
     - 1,642
     - 38,014
     - not read
     - 126
     - ran through, error 0.49 LSB
   * - reltol 1e-3, default solver, trtol 1
     - 513
     - 19,414
     - 72,116
     - 39
     - ran through, error 0.61 LSB
   * - reltol 1e-3, KLU, trtol 1
     - 447
     - 19,458
     - 72,853
     - 34
     - ran through, error 0.61 LSB
   * - reltol 2e-3, KLU, trtol 1 (taken)
     - 305
     - 15,016
     - 61,314
     - 23.5
     - ran through, error 0.61 LSB
   * - reltol 2e-3, KLU, trtol 7, chgtol 1e-16
     - 307
     - 15,040
     - not read
     - 23.6
     - ran through, error 0.60 LSB
   * - reltol 3e-3 or 5e-3, KLU, trtol 1
     -
     -
     -
     -
     - stopped at 0.88 and 1.05 us
   * - reltol 1e-3, KLU, trtol 2, 3 or 7
     -
     -
     -
     -
     - stopped at 1.22 to 2.14 us

Settings measured and not taken
-------------------------------

Each setting below was tried on the convert deck at tt. None was taken, because none removed the stops for less
than the restarts cost, which is about 5 % of a run.

.. list-table::
   :header-rows: 1

   * - Setting
     - Span of the trial
     - CPU-s a microsecond
     - Stops
   * - the deck as it stands (reltol 2e-3, KLU, trtol 1)
     - 24 cycles, and one 8 us segment
     - 64, and 61 with no stop
     - 2 in 16.5 us
   * - chgtol 1e-15, trtol 1 (design review, row 24)
     - 24 cycles
     - 97
     - none
   * - chgtol 1e-16, trtol 7 (design review, row 24)
     - 24 cycles
     - 61
     - 5
   * - trtol 7
     - first 2 to 8 us
     - 63
     - every 0.1 to 0.4 us
   * - trtol 2
     - first 2 to 8 us
     - 60
     - not recorded
   * - longest step 20 ns
     - first 2.1 us
     - 60
     - not recorded
   * - abstol 1e-10, vntol 1e-5, and both
     - first 2 to 8 us
     - 49 to 51, against 49 to 53 for the deck over the same start
     - not recorded
   * - chgtol 1e-13
     - first 2 to 8 us
     - 66
     - every 0.05 to 1.8 us
   * - chgtol 1e-12
     - first 2 to 8 us
     - none
     - stopped before its next restart instant at every tolerance
   * - reltol 3e-3 and 5e-3
     - 4 cycles
     - none
     - stopped at 0.88 and 1.05 us
   * - method=trap
     - whole macro at tt and ss_cold
     - none
     - stopped at 1.47 us (tt) and 4.64 us (ss_cold)

Loosening a tolerance past the deck's own is never taken, even where it is faster, because the stops come sooner
the looser the tolerances.

Later, 8-cycle converts at tt (``make convert CYCLES=8``, 8.5 us each, four runs side by side on one core each,
schematic) were run on copies of the convert deck with one change each. The deck itself ran twice in this set, at
80.2 and 73.5 CPU-s a microsecond with the same 1,332 points a cycle and 2 stops, so the machine's speed moved by
9 % within the hour and only points and stops compare.

.. list-table:: 8-cycle converts at tt
   :header-rows: 1

   * - Change
     - Stops
     - CPU-s a microsecond
     - Time points a cycle
     - err_lsb
     - Outcome
   * - none
     - 2
     - 80.2 and 73.5
     - 1,332
     - 0.807
     - the reference
   * - reltol 5e-3
     - 2
     - 79.2
     - 1,269
     - 0.807
     - not taken, 5 % fewer points
   * - trtol 2 (``set xtrtol=2``)
     - 6 stopped segments in the first 2.6 us
     - not read
     - not read
     -
     - ended by hand
   * - trtol 3
     - 6 stopped segments in the first 3.9 us
     - not read
     - not read
     -
     - ended by hand
   * - trtol 7, at reltol 2e-3 and at 5e-3
     - 26 stopped segments in the first 7.8 us, and 26 in the whole 8.5 us
     - not read
     - not read
     -
     - ended by hand
   * - longest step 10 ns (``tran 10n``)
     - 1
     - 67.1
     - 1,180
     - 0.807
     - not taken, see below
   * - CLK edges of 1 ns
     - 4
     - 75.0
     - 1,275
     - 0.580
     - not taken, see below
   * - CLK edges of 0.5 ns
     - 3
     - 66.1
     - 1,203
     - 0.579
     - not taken, see below

The runs with the 10 ns step and the 2 ns edges had the same y, supply current and flash readings as the deck, and
VO at each strobe 0.75 mV lower in every cycle, which came from their different stops in the first microsecond.
Their points a cycle include the restarted spans, which differ between the runs, and the fixed window above counted
2.6 % more Newton iterations with a 20 ns step for 3 % fewer points, so the longest step stays 5 ns. Faster CLK edges
take fewer points at each edge, but the block benches drive the phase generator with 2 ns edges, and the slower edge
is the harder case for its flip-flops, so the macro benches keep them.

Offset and start-up runs
------------------------

The offset search runs 11 or 12 short transients (0.65 us each) of the integrator and the phase generator per
mismatch sample (three or four codes in the search in the 30 samples of the whole CIs on commit 6de4445 and on 24 December 2026, and eight
held points), all in one ngspice session. These are too short for restarts, so a transient that stops is run again
at the same point with a tighter setting. The settings were measured on one stopped point (ff_hot, sample 1, code
32, 3.3 V and 27 C), where an ordinary point takes about 2,050 time points and 15.6 s:

.. list-table::
   :header-rows: 1

   * - Setting
     - Result
     - Time points
     - Transient analysis, s
     - Offset, mV
   * - the deck's own (reltol 1e-4)
     - stopped at 503.7 ns, node vcm
     - 1,494
     - 27.9
     -
   * - chgtol 1e-15
     - ran through
     - 3,507
     - 24.8
     - -4.724
   * - chgtol 1e-16
     - ran through
     - 4,955
     - 33.8
     - -4.718
   * - maxord 1
     - ran through
     - 11,095
     - 83.3
     - -4.658
   * - first step 1 ns (``tran 1n 0.65u 0 10n``)
     - ran through
     - 1,907
     - 18.7
     - -4.709

The search retries at chgtol 1e-15, then with the 1 ns first step, then at chgtol 1e-16 and at maxord 1. The first
step comes second because one point (tt, sample 4, code 31) stopped at its first steps at every tolerance and ran
only with the shorter first step. The ten samples at ff_hot needed 14 retries, all cured by chgtol 1e-15
(``signoff sim signoff/trident.toml offset --corner ff_hot --samples 10``).

The offset run at reltol 1e-3 (``scripts/trim_search.py --options reltol=1e-3``, tt, samples 1 and 2, schematic) stopped at
16 of its 24 points, where the deck's own reltol stopped at 2. It found the same codes (35 and 43), but held points
moved by up to 0.50 mV (code 35 at 3.0 V and 27 C: 0.654 against 0.153 mV), so the offset keeps the configuration's
reltol. With it, sample 1 took 24,854 time points and 314 CPU-s for its twelve transients.

The start-up deck runs 8 us of the whole macro from a supply ramp with every node at 0 V, where no quiet instant
exists to restart from. It runs at chgtol 1e-15, which ran every corner through at 1.5 to 1.9 times the CPU time of
the default, where tt and ss_cold had stopped at 4.64 and 0.22 us.

The bench's common-mode source
------------------------------

The benches hold VCM through 2 Ohm with 50 pF of local decoupling, where the reference sources have 20 Ohm. With
20 Ohm on VCM, runs stopped with 'timestep too small' at node vcm. This is a workaround for the simulator, not a
property of the design, and it stays until the stops are cured.
