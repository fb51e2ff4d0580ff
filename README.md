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
 VCM ──P1── C3D, onto VX on P3 when there is no wrap ──────────┘  VCM ─┤+ TRIM[5:0]    └── flash: 31 StrongARM on rppd ladder
 CLK 6 MHz ── phasegen ── P1 P1E P2 P3 STW STF CLKA                                          │ T[30:0]
                                                           32 level shifters to VDDD ────────┴─► ones count ─► modulo differentiator ─► y[5:0], OVR
```

## Results

RESULTS_TABLE

## Running it

On a fresh machine of the `chip` kind, `bash .ci/run` installs the packages that the checks use and then runs the
test command. After that, two commands serve:

| Command | What it does |
|---|---|
| `make convert` | Runs the whole converter on transistors at the typical corner (-1 dBFS sine over 128 cycles, logic in Icarus through d_cosim) and prints its figures, among them `err_lsb` and `idda_ma`. |
| `make check` | Builds the logic from source, runs the project's tests (closing with a line `N passed, N failed`), runs `signoff run` whole on every configuration in `signoff/` and prints `signoff/pending`. |

The sign-off needs `signoff`, the project's sign-off tool, which this kind of machine has on its PATH. Only its last
line `SIGNOFF PASS` is a sign-off. While open items stand in `signoff/pending`, the run ends with `SIGNOFF OPEN`.
`signoff sim signoff/trident.toml BENCH --corner tt` runs one bench while you design.

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | One SPICE subcircuit a block: `ota`, `strongarm`, `strongarm_p`, `ladder`, `tgate`, `hvgates` (inverter, NAND, NOR, flip-flop), `phasegen`, `levelshift`, and the levels above them: `integrator`, `flash`, `trident` |
| `rtl/` | SystemVerilog: ones count, modulo differentiator and the wrapper that the transistor runs load |
| `benches/` | ngspice decks of the specification's rows and of the blocks |
| `scripts/` | Measurements read from the runs: conversion error, supply current, start-up, noise estimate, and the trim search |
| `signoff/` | The configuration, the specification's locked limits and the list of open items |
| `tests/` | Tests of the measurement scripts and of the logic; planted faults in `tests/faults/` |
| `doc/` | The design review table and the design failures met so far |

BENCH_TIMES
