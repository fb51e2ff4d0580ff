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

Every figure below comes from the schematic, since the integrator core is not drawn whole yet (see Layout), and
names the run that printed it. The margin is taken from the worst corner. `signoff sim signoff/trident.toml BENCH`
prints the same figures, and the sign-off run holds them to the specification.

| Quantity | Limit | Worst figure | Margin | Run | Status |
|---|---|---|---|---|---|
| OTA gain over VO = VCM and VCM ± 1.16 V | ≥ 80 dB | 100.2 dB at ss_hot (114.1 at tt) | 20.2 dB | `ota_ac`, four corners | met |
| OTA phase margin in P1, P2 and P3 (P1 with a 1.5 pF stand-in for the strobed flash, and with the real flash in reset) | ≥ 60 deg | 62.4 deg at ff_hot (68.8 at tt) | 2.4 deg | `ota_ac`, four corners | met |
| Wrap settling, error 150 ns into P3 | ≤ 0.5 mV | 0.17 mV at ff_hot (0.019 at tt, 0.015 at ss_cold, 0.10 at ss_hot) | 0.33 mV | `settle` with the real flash on the phase generator, see the wrap table below | met on the schematic; the row asks for the extracted core |
| Wrap steps against VR, up and down (budget) | within 0.25 % (3 mV) | +1.15 mV (up from +1.15 V) at ff_hot, -0.98 mV (up) at ss_cold | 1.85 mV | `settle`, see the wrap table below | met |
| Sign-independent part of a wrap (budget) | ≤ 0.3 mV | +0.105 mV at ss_cold (+0.059 at tt); +0.187 mV worst over ten mismatch seeds at tt | 0.113 mV | `settle` (`wrap_even_mv`), see the wrap table below | met |
| Wrap thresholds in the circuit, up and down (budget) | within 5 mV of VRP and VRN | +1.999 mV (up) at ff_hot | 3.0 mV | `wrap_threshold`, four corners | met |
| Wrap decision 1 mV beyond the threshold, STW to the hold latch (budget) | ≤ 4 ns at ss_hot | 9.51 ns (up) at ss_hot, 0.49 ns before P3 at ff_hot | -5.51 ns | `wrap_threshold`, four corners | missed at every corner, though it ends before P3 rises |
| In-band input-referred thermal noise, estimate | ≤ 45 uVrms | 46.5 at ff_hot (39.1 at tt, 33.0 at ss_cold, 41.0 at ss_hot) | -1.5 uVrms | `noise` (across the departing capacitor), four corners | missed at ff_hot |
| Offset after trim, code held over supply and temperature | ≤ 2 mV | 1.417 mV at ff_hot (sample 3, 3.6 V, -40 C); 0.798 to 1.264 mV at tt, 0.669 to 1.392 at ss_hot, 0.885 to 1.417 at ff_hot | 0.583 mV | `offset`, 10 samples at each of tt, ss_hot and ff_hot in the whole sign-off on commit ac4a48b, each stopped point retried (doc/simulation.rst) | met |
| Offset before trim | reported | 13.19 mV at ff_hot (sample 2); 0.085 to 13.19 mV over the 30 samples | | `offset`, as above | reported |
| Start-up from 0 V, cycles | ≤ 8 | 2 at every corner | 6 cycles | `startup` at the four corners (chgtol 1e-15) in the whole sign-off on commit ac4a48b, and 2 at tt again once the spare comparators were taken out | met |
| Ramp error, every corner | ≤ 1.5 LSB | 1.218 LSB at tt (1.170 at ss_cold, 0.915 at ss_hot, 1.157 at ff_hot) | 0.282 LSB | `ramp` at the four corners in the whole sign-off on commit ac4a48b, with x read at the pin (below); the tt figure merged again from that run's own segments with the mended merge, since the run itself ended with 'merged time does not increase' (design failures) | met, read with the old script; to be read again |
| Flash reading against the taps below VO (budget) | within one unit | one unit low in one cycle at tt and at ss_cold, exact in every other cycle of the four 128-cycle ramps and the convert; VO kicked 4.70 mV at most (ff_hot) | none beyond one unit | `ramp` at the four corners and `convert` at tt in the whole sign-off on commit ac4a48b, `flash_reading.py` | met |
| Sine error, tt | ≤ 1.5 LSB | 1.014 LSB, over 128 outputs | 0.486 LSB | `convert` at tt in the whole sign-off on commit ac4a48b, with x read at the pin (below) | met, read with the old script; to be read again |
| Analog supply current, tt | ≤ 1.1 mA | 0.607 mA over 128 cycles | 0.493 mA | `convert` at tt, as above | met |

The conversion script now reads x at the source ahead of the 500 Ohm source resistance, because P1E's fall
kicks the pin by 10 to 14.5 mV for about 100 ps, and takes the LSB as a mean of VRP - VRN over time (design
review, row 22). The ramp and sine figures above were read at the pin and are 0.27 to 0.39 LSB high from that
kick. No 128-cycle run has been read with the mended script yet, because the tables of those runs hold no source
voltage; the whole sign-off reads them again, and until then the two rows stand open in `signoff/pending`
(`conversion_reread`). A 4-cycle convert at tt (`make convert CYCLES=4`, schematic) read 0.383 LSB with the mended
script on commit 1edb625. The same run read 0.603 LSB on commit 86d8722 with the old script, before the circuit
repairs of this change, so the two figures differ by more than the script.

The whole CI on a clean clone of commit 15f3e8e read the ramp with the mended script at two corners before this
README was last written: 0.916 LSB at ff_hot (8 stops, 64.78 CPU-s a microsecond, 1,294 points a cycle, the flash
exact in every cycle, VO kicked 4.67 mV at most) and 0.946 LSB at ss_hot (1 stop, 59.83 CPU-s a microsecond, 1,206
points a cycle, the flash at most one unit off), and 0.958 LSB at tt (26 stops, 72.6 CPU-s a microsecond, 1,337
points a cycle, the flash exact in every cycle), schematic, against 1.218 LSB at tt read with the old script. The
ramp at ss_cold and the convert at tt had not ended.

The model, the decimator, the logic bench, the reset test and the OpenROAD flow are not built yet. `signoff/pending`
lists every open row with its reason, and `doc/failures.rst` the design failures met so far.

Block figures from the design benches (no row, schematic): switch on-resistance 0.70 to 2.85 kOhm over 0.9 to 2.1 V
at every corner (`tgate`). Shortest gap 7.7 ns at tt, 9.6 ns at ss_hot, 9.2 ns at ss_cold and 6.4 ns at ff_hot,
shortest phase 152.4 ns at ss_hot and STW rising 1.48 to 2.24 ns after P2's switches open (`phasegen` at the four
corners, with 600 fF on STF). With the flash's strobe inverter on STF as built, STF ends 1.79 ns after P1's switches
open at tt and 1.64 ns at ff_hot, and the inverter's output rises 3.40 and 3.23 ns after them (`phasegen` at tt and
ff_hot, where the gaps and STW's rise agree with the figures above). Level shifter delay at most 2.26 ns and CLKD
edges (10 to 90 %) at most 2.98 ns at ss_cold into 37.8 fF, and CLKD 0.67 mV past VDDD at most at ff_hot
(`levelshift`). T goes 2.05 mV past a VDDD rail at most at ff_hot (`flash_stress`, 10 ps steps).

The wrap steps come from the settle bench: the integrator on the phase generator with the flash itself (ladder,
bias and 31 units, outputs loaded as in the macro) on VO, VRP, VRN and STF, and slot 3 stretched to 1 us. It runs an
up and a down wrap in mid-range, an up and a down wrap from VCM ± 1.15 V and two cycles with no wrap, and takes each
step against the mean of the two cycles without one. The sign-independent part is half the sum of an up and a down
step less that mean, the larger of the mid-range and edge pairs (schematic):

| Corner | Steps against VR, mid-range up and down | From ± 1.15 V, up and down | Sign-independent part | Settling error | Run |
|---|---|---|---|---|---|
| tt | -0.03 and +0.09 mV | 0.00 and +0.09 mV | +0.059 mV | 0.019 mV | nominal run of `make settle-mismatch` on commit a6a397b |
| ss_cold (3.0 V) | -0.98 and -0.77 mV | -0.95 and -0.77 mV | +0.105 mV | 0.015 mV | `signoff sim ... settle --corner ss_cold` on commit a6a397b |
| ss_hot | -0.66 and -0.60 mV | -0.58 and -0.61 mV | +0.027 mV | 0.10 mV | the same bench on commit d9b2323, whose cycles without a wrap sat at ±0.59 V |
| ff_hot | +1.11 and +1.14 mV | +1.15 and +1.14 mV | +0.017 mV | 0.17 mV | the same bench on commit cb8313b, cycles without a wrap at ±0.57 V |

Over ten mismatch seeds at tt (`make settle-mismatch`, commit a6a397b) the sign-independent part lies from -0.070 to
+0.187 mV, every step from -0.71 to +0.46 mV against VR and the settling error at most 0.033 mV. The C3D halves
and C3 are the same in every run of the table; commit b4ac7d2 later added the filter on the flash outputs, which
settle has not run with. The sign-off runs settle at the four corners again on the current tree.

The wrap comparators are measured in the integrator on the phase generator, with the flash's strobe inverter on STF
(`wrap_threshold`, schematic). Each point is a run of one cycle with VO placed on a 1 mV grid and read 1 ns before
P2 opens. A threshold is the first point of the grid, in mV beyond VRP (up) or VRN (down), at which the wrap is
taken. The decision is timed 1 mV beyond that threshold, from STW's rise to the hold latch's output, and the margin
runs from that output to P3's rise:

| Corner | Up threshold | Down threshold | Up decision | Up margin to P3 | Down decision | Down margin to P3 |
|---|---|---|---|---|---|---|
| tt | +0.999 mV | 0.000 mV | 7.85 ns | 1.97 ns | 4.55 ns | 5.28 ns |
| ss_cold | -0.001 mV | +0.001 mV | 8.83 ns | 3.11 ns | 5.20 ns | 6.74 ns |
| ss_hot | +1.000 mV | -0.001 mV | 9.51 ns | 2.42 ns | 7.69 ns | 4.25 ns |
| ff_hot | +1.999 mV | +0.001 mV | 7.49 ns | 0.49 ns | 4.83 ns | 3.16 ns |

A threshold printed as -0.001 mV is the grid point at VRP or VRN, read within 0.1 mV of it. Every threshold lies
within 5 mV of its reference, and every decision ends before P3 rises, by 0.49 ns for the up wrap at ff_hot. Both
decisions miss the 4 ns budget at every corner (9.51 ns up at ss_hot), so that budget stays open in `signoff/pending`.

## Layout

Of the integrator core, the capacitor array, the three switch cells and the wrap gate are drawn. `layout/core.py` places the
kit's own PCells one at a time and draws every wire itself, and `make layout` writes one GDS a cell to
`build/layout/`. `signoff run signoff/core.toml` checks them (kind analog). The core's own specification row waits
for the whole core, so that run ends with `SIGNOFF OPEN`.

| Cell | Size | DRC, kit's KLayout deck on one thread | LVS | Area |
|---|---|---|---|---|
| `caparray` | 120.72 x 140.22 um | 0 errors | 16 devices and 11 ports match | 16,927 um² |
| `tgate` | 3.57 x 14.22 um | 0 errors | 2 devices and 6 ports match | 50.8 um² |
| `tgate_half` | 3.57 x 10.47 um | 0 errors | 2 devices and 6 ports match | 37.4 um² |
| `tgate_precharge` | 3.57 x 9.35 um | 0 errors | 2 devices and 6 ports match | 33.4 um² |
| `wrapgate` | 59.40 x 120.42 um | 0 errors | 124 devices and 14 ports match | 7,153 um² |

Each switch cell stacks a substrate tie, the nmos, the pmos in its NWell and the NWell tie, all under one
ThickGateOx. Its ports are Metal1 labels: A and B on the two drain and source strips, EN and ENB on the gate
contacts, VSS and VDDA on the ties.

The array holds the 16 units of C1, C2, C3 and C3D in a 4 x 4 block inside a ring of 20 dummy units, whose plates
are tied to VSS. Each capacitor, and each half of C3 and of C3D, is two pairs of units placed point-symmetric about
the centre. C2 takes the centre, so both halves of C3 have the same neighbours, and Metal5 shields between the
columns keep the moving bottom plates of C1 and C2 off the plates that join VX. Each plate reaches a Metal4 track
in the channel above or below its row, and each track runs to a Metal3 bus that carries the port's label at the
top edge of the array. C3's buses run in a gap at the centre of the array, the others on its right. VX, VO, the C3
pair and the pair of C3D's joining plates run between VSS tracks, and each track of a pair is as long as its
partner's. A ptap ring round the array ties the substrate to VSS.

| Port | Plates | Metal |
|---|---|---|
| C1R, C1L | C1 top, bottom | Metal3 bus, top edge |
| VX, VO | C2 top, bottom | Metal3 bus, top edge |
| C3A, C3B | C3, each the top plate of one half and the bottom plate of the other | Metal3 bus, top edge, centre gap |
| C4PJ, C4PC | C3D's VRP half, joining and VCM plates | Metal3 bus, top edge |
| C4NJ, C4NC | C3D's VRN half, joining and VCM plates | Metal3 bus, top edge |
| VSS | dummies, shields, substrate | Metal1 ring |

The extracted wiring and plate capacitance of each net, with no MIM capacitance in it (`signoff extract
signoff/core.toml caparray`, Magic, typical):

| Net | Total | To VSS | Largest coupling |
|---|---|---|---|
| C3A | 39.72 fF | 26.73 fF | 10.09 fF to C3B, 0.41 fF to C1L, 0.37 fF to VO, 0.22 fF to VX |
| C3B | 39.65 fF | 26.59 fF | 10.09 fF to C3A, 0.41 fF to C1L, 0.43 fF to VO, 0.22 fF to VX |
| C4PJ | 31.82 fF | 19.24 fF | 8.54 fF to C4NJ, 0.84 fF to VX |
| C4NJ | 31.73 fF | 19.57 fF | 8.54 fF to C4PJ, 0.77 fF to VX |
| VX | 43.37 fF | 34.91 fF | 4.63 fF to VO |
| VO | 54.94 fF | 47.32 fF | 4.63 fF to VX |
| C1L | 60.32 fF | 40.52 fF | 10.01 fF to C4PC, 8.06 fF to C1R |

Note that the 10.09 fF between C3A and C3B adds straight to C3, and C3's 12.82 um units allow for 32 fF on each
plate, so the unit size has to be set again once the whole core is extracted (`signoff/pending`, c3_unit_size).

The wrap gate holds the two preamplifiers and their bias, the two wrap comparators, the hold latches and the wrap
enables in nine rows. From the top they are the pmos half of both preamplifiers, their nmos half with the bias
transistors, the bias resistor (turned on its side) with its two MIM capacitors, then a pmos and an nmos row for
the up comparator, for the down comparator and for the gates. Each row carries its NWell or substrate tie along its
top edge. A device of two fingers is drawn as two devices of one finger, and LVS merges them again. Each
preamplifier's input pair is interdigitated as ABBA, with a dummy finger at each end whose terminals all sit on the
row's supply. LVS drops the dummies, and the extracted netlist keeps them.

Every terminal runs down on Metal1 to a Metal2 track in the channel below its row, and a Metal3 riser joins a net's
tracks in different channels. The risers of UPA and UPB, and of DNA and DNB, keep 1.4 um from every other riser, so
that each output of a pair sees the same wiring. VO, VRP and VRN reach only the two preamplifier rows and leave at
the top edge. STW and P3 come no nearer to them than 30 um, and the extraction finds no capacitance between them.

| Port | Metal | Edge |
|---|---|---|
| VO, VRP, VRN | Metal3 riser, 0.4 um | top |
| VDDA, VSS | Metal3 riser, 1 um | top |
| STW, P3, P3B | Metal3 riser, 0.4 um | bottom |
| WUP, WUPB, WDN, WDNB, WNO, WNOB | Metal3 riser, 0.4 um | bottom |

The extracted wiring capacitance of the wrap gate's nets (`signoff extract signoff/core.toml wrapgate`, Magic,
typical):

| Net | Total | To VSS | To VDDA | Largest coupling |
|---|---|---|---|---|
| VO | 18.82 fF | 4.68 fF | 5.48 fF | 2.24 fF to the nmos preamplifier's tail, 2.20 fF to UPB, 1.94 fF to DNA |
| VRP | 8.26 fF | 3.91 fF | 0.56 fF | 1.38 fF to UPA, 0.74 fF to VO |
| VRN | 8.84 fF | 1.27 fF | 3.10 fF | 2.21 fF to the pmos preamplifier's tail, 1.18 fF to DNA |
| STW | 9.30 fF | 4.19 fF | 1.91 fF | 1.21 and 1.11 fF to the comparators' inverted strobes |
| UPA | 25.45 fF | 3.06 fF | 5.95 fF | 3.12 fF to its comparator's sideP, 2.11 fF to UPB |
| UPB | 24.55 fF | 7.37 fF | 3.80 fF | 2.57 fF to its comparator's sideN, 2.20 fF to VO, 2.11 fF to UPA |
| DNA | 28.04 fF | 6.89 fF | 2.73 fF | 4.25 fF to DNB, 3.12 fF to its comparator's sideP |
| DNB | 27.63 fF | 6.36 fF | 5.22 fF | 4.25 fF to DNA, 2.57 fF to its comparator's sideN |

The integrator's schematic estimates 40 fF on VO for all of its wiring. The array's 54.94 fF and the wrap gate's
18.82 fF already pass it, and the preamplifier outputs carry 25 to 28 fF that the schematic leaves out, so the wrap
thresholds and decision time have to be simulated again on the extracted core.

## Running it

On a fresh machine of the `chip` kind, `bash .ci/run` installs the packages that the checks use and then runs the
test command. After that, three commands serve:

| Command | What it does |
|---|---|
| `make convert` | Runs the whole converter on transistors at the typical corner (-1 dBFS sine over 128 cycles, logic in Icarus through d_cosim) and prints its figures, among them `err_lsb`, `idda_ma` and the run's cost. The run goes in segments that restart from saved node voltages wherever ngspice stops with 'timestep too small' (`doc/simulation.rst`), and its log lists every segment. `make convert CYCLES=4` runs the first 4 cycles of the same sine. |
| `make layout` | Draws the drawn cells of the integrator core into `build/layout/`. |
| `make check` | Builds the logic from source, runs the project's tests (closing with a line `N passed, N failed`), runs `signoff run` whole on every configuration in `signoff/` and prints `signoff/pending`. |

The sign-off needs `signoff`, the project's sign-off tool, which this kind of machine has on its PATH. Only its last
line `SIGNOFF PASS` is a sign-off. While open items stand in `signoff/pending`, the run ends with `SIGNOFF OPEN`.
`signoff sim signoff/trident.toml BENCH --corner tt` runs one bench while you design.

The benches hold VCM through 2 Ohm, where the references have 20 Ohm, because with 20 Ohm on VCM ngspice stopped
with 'timestep too small' at node vcm. This is a workaround for the simulator and stays until those stops are cured.

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | One SPICE subcircuit a block: `ota`, `caparray` (C1, C2, C3 and C3D as drawn), `strongarm_p`, `strongarm` (the NMOS-input latch, in no product netlist and not in the sign-off's library, included by the `comparator` bench alone), `preamp` (NMOS- and PMOS-input preamplifiers and their bias), `flashlatch`, `ladder`, `tgate`, `hvgates` (inverter, NAND, NOR, flip-flop), `phasegen`, `levelshift`, and the levels above them: `integrator`, `flash`, `trident` |
| `layout/` | `core.py`, which draws the integrator core's cells from the kit's PCells |
| `rtl/` | SystemVerilog: ones count, modulo differentiator and the wrapper that the transistor runs load |
| `benches/` | ngspice decks of the specification's rows and of the blocks |
| `scripts/` | Measurements read from the runs (conversion error, supply current, start-up, noise estimate), the trim search, the segmented long run of the whole macro, the device count and the flip-flop stop reproducer |
| `signoff/` | The configurations (`trident.toml` for the macro, `core.toml` for the drawn cells), the specification's locked limits and the list of open items |
| `tests/` | Tests of the measurement scripts and of the logic; planted faults in `tests/faults/` |
| `doc/` | The design review table, the design failures met so far, and the simulation notes of the whole macro |

## CPU time

Each ngspice run uses one thread on one core. The largest deck is the whole macro (`ramp` at every corner and
`convert` at tt), counted by `scripts/devices.tcl` from the netlists:

| Block | Transistors |
|---|---|
| phase generator | 164 |
| integrator (OTA, switches, wrap comparators and their gating) | 255 |
| flash (ladder, bias and 31 units of a preamplifier, a latch and an output buffer, 22 devices each) | 687 |
| CLKD level shifter | 4 |
| whole macro | 1,110 |

Every transistor is an sg13_hv device. The VDDD latch and output buffer of each flash unit and the CLKD level
shifter are thick-oxide as well, because at ff_hot VDDD is 1.32 V and any switching edge carries a node past a
rail (design failures, "Flash outputs and thin-oxide stress").

A 128-cycle run is 137 clocked cycles (68.5 us) with its start, in segments at reltol 2e-3 with KLU and trtol 1
(schematic). Each run prints its own stops, CPU-s a microsecond and time points a cycle when it ends:

| Corner | Before: stops, CPU-s a microsecond, run | After: stops, CPU-s a microsecond, time points a cycle, run |
|---|---|---|
| tt | 20 stops, 65.8 (4,504 CPU-s), `convert` in the whole CI run on commit ba37353 | `convert`: 20 stops, 73.4 (5,024 CPU-s), 1,369; `ramp`: 18 stops, 76.2 (5,218 CPU-s), not printed, since the run ended at its merge |
| ss_cold | 22 stops, 68.8 (78.5 CPU-minutes), `ramp` run to its end with no time-out (design review, row 24) | `ramp`: 22 stops, 75.7 (5,185 CPU-s), 1,373 |
| ss_hot | no run finished: 57.2 of 68.5 us in the 60-minute limit, about 63, `ramp` in the whole CI run on commit ba37353 | `ramp`: 4 stops, 65.6 (4,497 CPU-s), 1,274 |
| ff_hot | 18 stops, 67.7 (77.3 CPU-minutes), `ramp` run to its end with no time-out (design review, row 24) | `ramp`: 15 stops, 73.9 (5,063 CPU-s), 1,395 |

The after figures come from the whole sign-off on commit ac4a48b, with all eight cores busy, and count every
segment that was tried. Whole-macro runs with fewer beside them took 61 to 66 CPU-s a microsecond before this
change, and the circuit did not change, so the rise is taken to come from the machine's load (not measured alone).

A 4-cycle convert at tt takes 925 accepted time points a clocked cycle and 50 to 54 CPU-s a microsecond (three
identical runs side by side, `make convert CYCLES=4`), against about 1,000 a cycle read from 4 us of a
whole-macro run at tt before this change (design review, row 24). The flash sets about 80 % of the cost of every
point (15-cycle runs at tt with and without the flash: 69 against 12.7 CPU-s a cycle), so the 25 CPU-minutes that the plan allows a 128-cycle run need a flash at about a fifth of its cost today. Three
changes to the flash were measured and none was taken (design failures, "Flash cost per cycle"), so the plan's
figure stays open in `signoff/pending`. The stops, their cause and the settings tried are described in
`doc/simulation.rst`.

The output buffers of the flash (design review, row 23) cost at most 3 %. Two pairs of 4-cycle converts at tt,
each pair started side by side, took 59.18 and 48.67 CPU-s a microsecond with the buffers and the loads of the
logic's inputs, against 59.40 and 47.41 on commit 86d8722 without them (385 and 316 against 386 and 308 CPU-s, one
stop each, 1,195 against 1,213 points a cycle, schematic).

Other benches, one run each (CPU-s of `signoff sim` at one corner, schematic):

| Bench | Time of one run | Runs in a sign-off |
|---|---|---|
| `ota_ac` | 21 to 32 s | 4, and 4 more for the planted fault |
| `settle` (six cycles with the real flash, slot 3 stretched to 1 us) | 645 s at tt, about 11 CPU-minutes at each corner | 4 (and 11 runs in `make settle-mismatch`, outside the sign-off) |
| `noise` | 2 to 4 s | 4 |
| `offset` | 337 to 438 CPU-s a sample (a search and nine held points, with a retry of each point that stops) | 10 samples at 3 corners, about 190 CPU-minutes |
| `startup` (8 us of the macro, reltol 1e-3, KLU, chgtol 1e-15) | 854 CPU-s at tt (1,020 to 1,270 at the four corners with the spare comparators, whole sign-off) | 4 |
| `stop_repro` | 190 CPU-s at tt | none, design bench |
| `phasegen` | 107 to 128 s | none, design bench |
| `wrap_threshold` (16 to 18 runs of one cycle) | 403 to 614 s | none, design bench |

The settle bench with the real flash adds about 44 CPU-minutes to a sign-off (four corners at about 11 each) against
under 2 before. No whole `bash .ci/run` has ended on this tree yet, so its time is not known.

A whole `bash .ci/run` on a clean clone with an empty HOME, on commit ac4a48b, took 94 minutes 9 s on 8 cores and
728 CPU-minutes of user time, against the 200 CPU-minutes that the plan allows a sign-off. It ended `SIGNOFF FAIL`
with 90 tests passed, because the ramp at tt ended with 'merged time does not increase' after all its segments had
run (design failures, "Repeated times in a merged long run"). The merge was mended in the next commit and gave
1.218 LSB from that run's own segments; every other row not in `signoff/pending` passed. The run before this
change, on commit ba37353, took 76 minutes 50 s, with the four ramp corners stopped at their 60-minute limit.
