# trident

trident is a telemetry ADC hard macro for a power-management chip on IHP SG13G2. It is a first-order open-loop
sigma-delta converter built on a switched-capacitor modulo integrator. The integrator adds the input every 500 ns
cycle and adds or subtracts the reference VR = 1.2 V whenever its output leaves ±VR/2, so the OTA never swings more
than ±1.16 V. A 5-bit flash reads the wrapped output once a cycle and a modulo differentiator in the logic restores
the input with first-order shaped quantization noise. The target is 65 dB SNDR in a 31.25 kHz band at 2 MS/s
(OSR 32). The analog is sg13_hv at 3.0 to 3.6 V from -40 to 125 C, and the logic runs at 1.2 V.

```
            P1            P2                          C2
 VIN ──Rsrc──o┤├o──┬── C1 ──┬──o┤├o──┐        ┌───────┤├───────┐
                   VCM(P2)  VCM(P1E) │  VX ───┤-               │
 VRP,VRN ──P1── C3 (two anti-parallel halves), onto VX on P3 ──┤   OTA  ──────┴── VO ──┬── wrap comparators ── UP/DN
 VCM ──P1── C3D, onto VX on P3 when there is no wrap ──────────┘  VCM ─┤+ TRIM[5:0]    └── flash: 31 preamplifier and latch units on rppd ladder
 CLK 6 MHz ── phasegen ── P1 P1E P2 P3 STW STF CLKA                                          │ T[30:0]
                                              flash outputs at VDDD, CLKD level shifter ────────┴─► ones count ─► modulo differentiator ─► y[5:0], OVR
```

## Results

Every figure below comes from the schematic (no layout is drawn yet) and names the run that printed it. A run
`signoff sim signoff/trident.toml BENCH` prints the same figures; the sign-off run holds them to the specification.

| Quantity | Limit | Figure | Run | Status |
|---|---|---|---|---|
| OTA gain, lowest over VO = VCM and VCM ± 1.16 V | ≥ 80 dB | 100.2 dB at ss_hot (114.1 at tt) | `ota_ac`, four corners | met |
| OTA phase margin, lowest of P1 (1.5 pF stand-in for the strobed flash, and the real flash in reset), P2 and P3 | ≥ 60 deg | 62.4 deg at ff_hot (68.8 at tt) | `ota_ac`, four corners | met |
| Wrap settling, error 150 ns into P3 | ≤ 0.5 mV | 0.149 mV at ff_hot (0.016 at tt) | `settle` on the phase generator, four corners | met on the schematic; the row asks for the extracted core |
| Wrap steps against VR, up and down (budget) | within 0.25 % (3 mV) | +3.4 and +1.9 mV at ff_hot, +2.0 and -0.4 mV at tt | `settle` on the phase generator | the up step is 0.28 % over at ff_hot |
| Sign-independent part of a wrap (budget) | ≤ 0.3 mV | -1.76 mV at ss_cold, -1.11 mV at tt | `settle` (`wrap_even_mv`) on the phase generator | missed at every corner |
| In-band input-referred thermal noise, estimate | ≤ 45 uVrms | 39.1 at tt, 33.0 at ss_cold, 41.0 at ss_hot, 46.5 at ff_hot | `noise` (across the departing capacitor), four corners | missed at ff_hot |
| Offset after trim, code held over supply and temperature | ≤ 2 mV | 0.71 to 1.42 mV over the 10 samples that finished (3 at tt, 6 at ss_hot, 1 at ff_hot) | `offset`, 10 samples at tt, ss_hot and ff_hot in the whole CI run | open: 20 of 30 samples stopped with 'timestep too small' |
| Offset before trim | reported | 11.5 mV worst of the same 10 samples | `offset`, as above | reported |
| Start-up from 0 V, cycles | ≤ 8 | 2 at ss_hot and ff_hot in the whole CI run (2 at tt in the previous whole CI run, on commit 146d893) | `startup`, reltol 1e-3 with KLU | open: tt stopped with 'timestep too small' at 4.64 us and ss_cold at 0.22 us in the whole CI run |
| Ramp error, every corner | ≤ 1.5 LSB | none yet: at the 60-minute limit the segmented runs had reached 52.1, 52.6, 57.2 and 50.6 us of 68.5 at tt, ss_cold, ss_hot and ff_hot | `ramp` in segments, whole CI run | open |
| Flash reading against the taps below VO (budget) | within one unit | exact in all 128 cycles at tt, VO kicked 4.48 mV at most; exact in all 24 cycles at each corner (13 to 16 codes a corner), VO kicked 4.49 mV at most (ff_hot) | `convert` at tt in the whole CI run, `flash_reading.py`; the ramp deck cut by hand to 24 cycles (the same ±0.55 V over 12 us), four corners | shown at every corner over part of the codes |
| Sine error, tt | ≤ 1.5 LSB | 1.014 LSB worst (at 38.05 us), 0.428 LSB rms, over 128 outputs | `convert` at tt in the whole CI run: 128 cycles in 23 segments (20 stops recovered), 4,504 CPU-s | met |
| Analog supply current, tt | ≤ 1.1 mA | 0.607 mA over 128 cycles | `convert` at tt in the whole CI run, as above | met |

The model, the decimator, the logic bench, the reset test and the OpenROAD flow are not built yet. `signoff/pending`
lists every open row with its reason, and `doc/failures.rst` the design failures met so far.

Block figures from the design benches (no row, schematic): switch on-resistance 0.70 to 2.85 kOhm over 0.9 to 2.1 V
at every corner (`tgate`); shortest gap 7.7 ns at tt, 9.6 ns at ss_hot and 9.2 ns at ss_cold, shortest phase
152.4 ns at ss_hot, STW rising 1.48 to 2.24 ns after P2's switches open and STF ending 2.21 to 3.39 ns after P1's
(`phasegen` at the four corners; ff_hot 6.4 ns shortest gap);
wrap comparator thresholds in the circuit within 2.3 mV of VRP and VRN at ss_hot, ss_cold and ff_hot
(`wrap_threshold`; tt stopped with 'timestep too small'); wrap decision at 1 mV 3.96 ns at tt and 6.17 ns at
ss_hot, 3.56 ns before P3 at ff_hot (`startup`); level shifter fall delay 1.3 ns at ss_cold (`levelshift`).

## Running it

On a fresh machine of the `chip` kind, `bash .ci/run` installs the packages that the checks use and then runs the
test command. After that, two commands serve:

| Command | What it does |
|---|---|
| `make convert` | Runs the whole converter on transistors at the typical corner (-1 dBFS sine over 128 cycles, logic in Icarus through d_cosim) and prints its figures, among them `err_lsb` and `idda_ma`. The run goes in segments that restart from saved node voltages wherever ngspice stops with 'timestep too small' (`scripts/long_run.py`, see `doc/failures.rst`); its log lists every segment. `make convert CYCLES=4` runs the first 4 cycles of the same sine. |
| `make check` | Builds the logic from source, runs the project's tests (closing with a line `N passed, N failed`), runs `signoff run` whole on every configuration in `signoff/` and prints `signoff/pending`. |

The sign-off needs `signoff`, the project's sign-off tool, which this kind of machine has on its PATH. Only its last
line `SIGNOFF PASS` is a sign-off. While open items stand in `signoff/pending`, the run ends with `SIGNOFF OPEN`.
`signoff sim signoff/trident.toml BENCH --corner tt` runs one bench while you design.

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | One SPICE subcircuit a block: `ota`, `strongarm`, `strongarm_p`, `preamp` (NMOS- and PMOS-input preamplifiers and their bias), `flashlatch`, `ladder`, `tgate`, `hvgates` (inverter, NAND, NOR, flip-flop), `phasegen`, `levelshift`, and the levels above them: `integrator`, `flash`, `trident` |
| `rtl/` | SystemVerilog: ones count, modulo differentiator and the wrapper that the transistor runs load |
| `benches/` | ngspice decks of the specification's rows and of the blocks |
| `scripts/` | Measurements read from the runs: conversion error, supply current, start-up, noise estimate, and the trim search; the segmented long run of the whole macro |
| `signoff/` | The configuration, the specification's locked limits and the list of open items |
| `tests/` | Tests of the measurement scripts and of the logic; planted faults in `tests/faults/` |
| `doc/` | The design review table and the design failures met so far |

## CPU time of the benches

Each run uses one core. The largest deck is the whole macro (`convert` and `ramp`). Its devices, counted by
`scripts/devices.tcl` from the netlists: phase generator 164, integrator 255 (OTA, switches, wrap comparators and
their gating), flash 625 (ladder, bias and 31 units of a preamplifier and a latch, 20 devices each), CLKD level
shifter 4, in all 1,048 transistors. Its cost, from `make convert CYCLES=4` at tt (13 clocked cycles, 6.5 us),
read from ngspice's own counters in the run log (schematic):

| Settings of the convert deck | CPU-s | Time points | Newton iterations | CPU-s a cycle | Outcome |
|---|---|---|---|---|---|
| reltol 1e-4, default solver, trtol 1 (before) | 1,642 | 38,014 | not read | 126 | ran through, err 0.49 LSB |
| reltol 1e-3, default solver, trtol 1 | 513 | 19,414 | 72,116 | 39 | ran through, err 0.61 LSB |
| reltol 1e-3, KLU, trtol 1 | 447 | 19,458 | 72,853 | 34 | ran through, err 0.61 LSB |
| reltol 2e-3, KLU, trtol 1 | 305 | 15,016 | 61,314 | 23.5 | ran through, err 0.61 LSB |
| reltol 2e-3, KLU, trtol 7, chgtol 1e-16 | 307 | 15,040 | not read | 23.6 | ran through, err 0.60 LSB |
| reltol 3e-3 or 5e-3, KLU, trtol 1 | | | | | stopped at 0.88 and 1.05 us |
| reltol 1e-3, KLU, trtol 2, 3 or 7 | | | | | stopped at 1.22 to 2.14 us |

A 128-cycle run is 137 cycles (68.5 us) with its start. The whole-macro runs stop with 'timestep too small' after
0.05 to 7 us (NaN solutions that every retried step keeps, see `doc/failures.rst`), so the 128-cycle decks run in
segments (`scripts/long_run.py`): each stop restarts from the node voltages of the last quiet instant before it.

| Segmented 128-cycle convert at tt (reltol 2e-3, KLU, trtol 1; schematic) | CPU-s | Segments | Stops recovered |
|---|---|---|---|
| whole CI run (`signoff run`, segments of at most 8 us) | 4,504 | 23 | 20 |
| by hand with the configuration's header, segments of any length, with a first version of the segment script that took each restarted segment's data from its restart instant rather than 5 ns after it | 4,200 | 23 | 21 |
| `make convert CYCLES=4` (`signoff sim`, 4 cycles) | 334 | 2 | 1 |

That is about 61 to 66 CPU-s a microsecond, and about 75 CPU-minutes a run against the 25 that the plan allows.
The convert bench has a 90-minute limit for it; the ramp keeps its 60 minutes and runs out of time.

Tried for speed on the segmented convert by hand, each over its first 2 to 8 us at tt (schematic; CPU-s a
microsecond against 49 to 53 for the deck as it is over the same start): trtol 7 (63, stops every 0.1 to 0.4 us),
trtol 2 (60), a 20 ns longest step (60 over its first 2.1 us), abstol 1e-10, vntol 1e-5 and both (49 to 51),
chgtol 1e-13 (66, stops every 0.05 to 1.8 us) and 1e-12 (stopped before its next restart instant at every
tolerance); none was taken.

Changes to the flash were tried for speed as well, in 4-cycle converts at tt run side by side with the unchanged cells
(49.9 to 50.9 CPU-s a microsecond, 925 accepted points a cycle): a keeper of thick-oxide devices with 19 devices a unit
(46.5, 903 points), faster strobe edges (53.6, 926 points) and slower thin-oxide keeper edges (48.0, 915 points). Each
left T dipping below VSS at the logic inputs or kicked VO harder, so none was taken (design failures, Flash cost per
cycle).

Other benches, one run each (CPU-s of `signoff sim` at one corner, schematic):

| Bench | Time of one run | Runs in a sign-off |
|---|---|---|
| `ota_ac` | 21 to 32 s | 4, and 4 more for the planted fault |
| `settle` | 18 to 21 s | 4 |
| `noise` | 2 to 4 s | 4 |
| `offset` | about 320 CPU-s a sample (964 CPU-s for three samples at tt, 5.6 minutes side by side; a search and nine held points each) | 10 samples at 3 corners, about 160 CPU-minutes |
| `startup` (8 us of the macro, reltol 1e-3, KLU) | 650 to 684 s at tt, ss_hot and ff_hot; ss_cold stopped at 0.22 us | 4 |
| `phasegen` | 83 s | none, design bench |

A whole `bash .ci/run` on a clean clone with an empty HOME took 76 minutes 50 s on 8 cores here, ending
`SIGNOFF OPEN` with 75 tests passed. The segmented convert at tt took 4,504 CPU-s in 23 segments with 20 stops
recovered and set the run's length, and the four ramp corners ran into their 60-minute limit. The shell's `time`
read 238 CPU-minutes of user time, which leaves out the ramp runs stopped at their limit; the four ramps alone ran 240
CPU-minutes up to their limit and the convert 75, against the 200 allowed for the whole sign-off.

