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
after its restart. A segment that stops again before its next restart instant is run at reltol 1.7e-3, 2.5e-3 and
1e-3 in turn, then from up to two earlier restart instants, and the run fails when none of them gets past.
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
128-cycle run takes about 90 minutes, so the ramp and convert benches have 115-minute time-outs. The start-up
runs took over 20 minutes each in the same sign-off.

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

Offset and start-up runs
------------------------

The offset search runs about 16 short transients (0.65 us each) of the integrator and the phase generator per
mismatch sample, all in one ngspice session. These are too short for restarts, so a transient that stops is run
again at the same point with a tighter setting. The settings were measured on one stopped point (ff_hot, sample 1,
code 32, 3.3 V and 27 C), where an ordinary point takes about 2,050 time points and 15.6 s:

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

The start-up deck runs 8 us of the whole macro from a supply ramp with every node at 0 V, where no quiet instant
exists to restart from. It runs at chgtol 1e-15, which ran every corner through at 1.5 to 1.9 times the CPU time of
the default, where tt and ss_cold had stopped at 4.64 and 0.22 us.

The bench's common-mode source
------------------------------

The benches hold VCM through 2 Ohm with 50 pF of local decoupling, where the reference sources have 20 Ohm. With
20 Ohm on VCM, runs stopped with 'timestep too small' at node vcm. This is a workaround for the simulator, not a
property of the design, and it stays until the stops are cured.
