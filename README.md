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

## Ports

The macro (`cells/trident.spice`) has these pins.

| Port | Direction | Level | Use |
|---|---|---|---|
| VDDA, VSS | supply | 3.0 to 3.6 V | analog supply and common ground |
| VDDD | supply | 1.08 to 1.32 V | output side of the level shifters |
| VIN | input | VCM ± 0.5625 V | signal |
| VCM | input | VDDA/2 | common mode |
| VRP, VRN | input | VCM ± 0.6 V | reference, VRP − VRN = VR = 1.2 V |
| IBIAS | input | 10 µA into the macro | bias current |
| CLK | input | VSS to VDDA, 6 MHz, 50 % duty | master clock; a 1.2 V clock does not run the phase generator |
| TRIM0 to TRIM5 | input | VSS or VDDA, static | offset trim code; a pin driven high at 1.2 V reads as 0 |
| T0 to T30 | output | VDDD | flash thermometer code, valid on CLKD's rising edge |
| CLKD | output | VDDD, 2 MHz | clock for the logic |

## Results

Every figure below comes from the schematic, since the integrator core is not drawn whole yet (see Layout), and
names the run that printed it. The margin is taken from the worst corner. `signoff sim signoff/trident.toml BENCH`
prints the same figures, and the sign-off run holds them to the specification.

| Quantity | Limit | Worst figure | Margin | Run | Status |
|---|---|---|---|---|---|
| OTA gain over VO = VCM and VCM ± 1.16 V | ≥ 80 dB | 100.2 dB at ss_hot (114.1 at tt) | 20.2 dB | `ota_ac`, four corners | met |
| OTA phase margin in P1, P2 and P3 (P1 with a 1.5 pF stand-in for the strobed flash, and with the real flash in reset) | ≥ 60 deg | 62.4 deg at ff_hot (68.8 at tt) | 2.4 deg | `ota_ac`, four corners | met |
| Wrap settling, error 150 ns into P3 | ≤ 0.5 mV | 0.168 mV at ff_hot (0.019 at tt, 0.015 at ss_cold, 0.100 at ss_hot) | 0.332 mV | `settle` with the real flash on the phase generator in the whole CI on commit b3ece65, see the wrap table below | met on the schematic; the row asks for the extracted core |
| Wrap steps against VR, up and down (budget) | within 0.25 % (3 mV) | +1.17 mV (up from +1.15 V) at ff_hot, -0.98 mV (up) at ss_cold | 1.83 mV | `settle` in the whole CI on commit b3ece65, see the wrap table below | met |
| Sign-independent part of a wrap (budget) | ≤ 0.3 mV | +0.107 mV at ss_cold (+0.059 at tt); +0.187 mV worst over ten mismatch seeds at tt | 0.113 mV | `settle` (`wrap_even_mv`) in the whole CI on commit b3ece65; seeds from `make settle-mismatch` on commit a6a397b | met |
| Wrap thresholds in the circuit, up and down (budget) | within 5 mV of VRP and VRN | +1.999 mV (up) at ff_hot | 3.0 mV | `wrap_threshold`, four corners | met |
| Wrap decision 1 mV beyond the threshold, STW to the hold latch (budget) | ≤ 4 ns at ss_hot | 9.51 ns (up) at ss_hot, 0.49 ns before P3 at ff_hot | -5.51 ns | `wrap_threshold`, four corners | missed at every corner, though it ends before P3 rises |
| In-band input-referred thermal noise, estimate | ≤ 45 uVrms | 46.5 at ff_hot (39.1 at tt, 33.0 at ss_cold, 41.0 at ss_hot) | -1.5 uVrms | `noise` (across the departing capacitor), four corners | missed at ff_hot |
| Offset after trim, code held over supply and temperature | ≤ 2 mV | 1.417 mV at ff_hot (sample 3, 3.6 V, -40 C); 0.798 to 1.264 mV at tt, 0.669 to 1.392 at ss_hot, 0.885 to 1.417 at ff_hot | 0.583 mV | `offset`, 10 samples at each of tt, ss_hot and ff_hot in the whole sign-off on commit ac4a48b, each stopped point retried (doc/simulation.rst) | met |
| Offset before trim | reported | 13.19 mV at ff_hot (sample 2); 0.085 to 13.19 mV over the 30 samples | | `offset`, as above | reported |
| Start-up from 0 V, cycles | ≤ 8 | 2 at every corner | 6 cycles | `startup` at chgtol 1e-16 at tt, ss_cold and ff_hot (the bench's deck from the whole CI on commit b3ece65, run again with that one setting changed), and 2 at ss_hot in that CI at chgtol 1e-15 | met |
| Ramp error, every corner | ≤ 1.5 LSB | 0.958 LSB at ss_cold (0.958 at tt, 0.946 at ss_hot, 0.916 at ff_hot) | 0.542 LSB | `ramp` at the four corners in the whole CI on commit b3ece65, x read at the source | met |
| Flash reading against the taps below VO (budget) | within one unit | one unit high in one cycle of the ramp at ss_hot (22.72 us), exact in every other cycle of the four 128-cycle ramps and the convert; VO kicked 4.67 mV at most (ff_hot) | none beyond one unit | `ramp` at the four corners and `convert` at tt in the whole CI on commit b3ece65, `flash_reading.py` | met |
| Sine error, tt | ≤ 1.5 LSB | 0.950 LSB over 128 outputs | 0.550 LSB | `convert` at tt in the whole CI on commit b3ece65, x read at the source | met |
| Analog supply current, tt | ≤ 1.1 mA | 0.607 mA over 128 cycles | 0.493 mA | `convert` at tt in the whole CI on commit b3ece65 | met |

The conversion script reads x at the source ahead of the 500 Ohm source resistance, because P1E's fall kicks the
pin by 10 to 14.5 mV for about 100 ps, and takes the LSB as a mean of VRP - VRN over time (design review, row 22).
Read at the pin, the ramp at tt gave 1.218 LSB and the sine 1.014 LSB on commit ac4a48b, 0.27 to 0.39 LSB high
from that kick.

The model, the decimator, the logic bench, the reset test and the OpenROAD flow are not built yet. `signoff/pending`
lists every open row with its reason, and `doc/failures.rst` the design failures met so far.

Block figures from the design benches (no row, schematic): switch on-resistance 0.70 to 2.85 kOhm over 0.9 to 2.1 V
at every corner (`tgate`). Shortest gap 7.7 ns at tt, 9.6 ns at ss_hot, 9.2 ns at ss_cold and 6.4 ns at ff_hot,
shortest phase 152.4 ns at ss_hot and STW rising 1.48 to 2.24 ns after P2's switches open (`phasegen` at the four
corners, with 600 fF on STF). With the flash's strobe inverter on STF as built, STF ends 1.79 ns after P1's switches
open at tt and 1.64 ns at ff_hot, and the inverter's output rises 3.40 and 3.23 ns after them (`phasegen` at tt and
ff_hot, where the gaps and STW's rise agree with the figures above). With CLKA from the phase generator (0.29 to 0.53 ns
edges), the level shifter's delay is at most 1.85 ns and CLKD's edges (10 to 90 %) at most 3.16 ns, both falling at
ss_hot, into 37.8 fF, and CLKD goes at most 2.93 mV past a VDDD rail, at ss_cold (`levelshift` at the four corners on
commit 62d29db). T goes 2.05 mV past a VDDD rail at most at ff_hot (`flash_stress`, 10 ps steps).

The wrap steps come from the settle bench: the integrator on the phase generator with the flash itself (ladder,
bias and 31 units, outputs loaded as in the macro) on VO, VRP, VRN and STF, and slot 3 stretched to 1 us. It runs an
up and a down wrap in mid-range, an up and a down wrap from VCM ± 1.15 V and two cycles with no wrap, and takes each
step against the mean of the two cycles without one. The sign-independent part is half the sum of an up and a down
step less that mean, the larger of the mid-range and edge pairs (schematic):

| Corner | Steps against VR, mid-range up and down | From ± 1.15 V, up and down | Sign-independent part | Settling error |
|---|---|---|---|---|
| tt | -0.03 and +0.09 mV | 0.00 and +0.09 mV | +0.059 mV | 0.019 mV |
| ss_cold (3.0 V) | -0.98 and -0.77 mV | -0.95 and -0.77 mV | +0.107 mV | 0.015 mV |
| ss_hot | -0.65 and -0.61 mV | -0.57 and -0.61 mV | -0.020 mV | 0.100 mV |
| ff_hot | +1.12 and +1.13 mV | +1.17 and +1.13 mV | -0.019 mV | 0.168 mV |

Every figure of the table comes from `settle` in the whole CI on a clean clone of commit b3ece65 (schematic). Over
ten mismatch seeds at tt (`make settle-mismatch`, commit a6a397b, before the filter on the flash outputs) the
sign-independent part lies from -0.070 to +0.187 mV, every step from -0.71 to +0.46 mV against VR and the settling
error at most 0.033 mV.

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

Of the integrator core, the capacitor array, the three switch cells, the OTA and the wrap gate are drawn. `layout/core.py` places the
kit's own PCells one at a time and draws every wire itself, and `make layout` writes one GDS a cell to
`build/layout/`. `signoff run signoff/core.toml` checks them (kind analog). The core's own specification row waits
for the whole core, so that run ends with `SIGNOFF OPEN`.

![The capacitor array, the OTA and the wrap gate as drawn](doc/img/core_cells.png)

The plot (`doc/img/core_cells.png`, written by `make layout-plot` from the GDS of `make layout`) shows, from the left,
the capacitor array, the OTA and the wrap gate at one scale, text layers hidden.

| Cell | Size | DRC, kit's KLayout deck on one thread | LVS | Area |
|---|---|---|---|---|
| `caparray` | 120.72 x 140.22 um | 0 errors | 16 devices and 11 ports match | 16,927 um² |
| `tgate` | 3.57 x 14.22 um | 0 errors | 2 devices and 6 ports match | 50.8 um² |
| `tgate_half` | 3.57 x 10.47 um | 0 errors | 2 devices and 6 ports match | 37.4 um² |
| `tgate_precharge` | 3.57 x 9.35 um | 0 errors | 2 devices and 6 ports match | 33.4 um² |
| `ota` | 208.80 x 206.64 um | 0 errors | 131 devices and 14 ports match | 43,146 um² |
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

The OTA is drawn in ten rows of PCells, each with a tap rail below it (ptap for nmos rows, ntap for pmos rows
in one NWell) and a routing channel above it. Every strip and gate that leaves its row rises on Metal1 to a Metal2
track in the channel, tracks of one net in different channels meet on a Metal3 column, and every port's column
runs on to the top edge, where it is labelled. VSS and VDDA run up both side edges on Metal3 and feed the rails,
which are strapped on Metal2. From the bottom up, the rows hold:

| Row | Devices |
|---|---|
| 1 and 2 | Trim tails of bits 5 to 2, in stacks of PCells 4 fingers wide |
| 3 and 4 | Trim pairs of bits 5, 4, 3, 2 and 0, each bit's two devices on their shared source in ABBA stacks (bit 0 as AB), and the tail of bit 1 |
| 5 | The nmos mirror of IBIAS, the tail split either side of its diode, between dummies, and the tail of bit 0 |
| 6 | The input pair, 13 fingers each in one diffusion as A BB AA .. B, between dummies, and the trim pair of bit 1 |
| 7 | The nmos mirror pair (interleaved, between dummies), the nmos cascodes, class-AB control, output sink and the nmos trim switches |
| 8 | The output source, class-AB control, pmos cascodes and their bias, and the pmos trim switches |
| 9 | The folding sources, their 14 finger pairs in ABBA order with a dummy finger at each end, and the pmos bias sources |
| 10 | The trim ladder, the bias resistors (in series pieces), the Miller resistors and the two 17 um MIM capacitors |

Every dummy has all its terminals on its rail, because LVS drops only a dummy whose terminals are all on one net.
The schematic's estimated wire loads stand in a subcircuit of their own, `ota_wiring`: the benches take it from
`cells/ota_wiring.spice`, and the drawn OTA's checks take the empty one in `cells/ota_wiring_drawn.spice`, since
LVS refuses ideal elements and the layout carries its own wiring. The seven loads that the benches simulate are
unchanged, and `ota_ac` at tt prints the same figures with either arrangement.

The extracted wiring capacitance of the OTA's inner nets, inputs and output (`signoff extract signoff/core.toml
ota`, Magic, typical), against the schematic's estimates:

| Net | Total | Estimate | To VSS | Largest coupling |
|---|---|---|---|---|
| FOLDP | 106.55 fF | 10 fF | 30.98 fF | 15.20 fF to BIASP, 9.06 fF to INP, 7.79 fF to VDDA |
| FOLDN | 110.08 fF | 10 fF | 24.95 fF | 13.58 fF to BIASP, 8.30 fF to INN, 6.86 fF to VDDA |
| GATEP | 53.76 fF | 15 fF | 1.77 fF | 27.61 fF to VDDA, 11.44 fF to OUT |
| GATEN | 39.85 fF | 15 fF | 15.59 fF | 4.71 fF to TRIMHIGH, 3.44 fF to OUT |
| MIRROR | 32.74 fF | 10 fF | 11.37 fF | 5.56 fF to FOLDN, 2.51 fF to SINKN |
| TAIL | 40.66 fF | 5 fF | 14.12 fF | 8.32 fF to INP, 6.71 fF to FOLDN, 6.14 fF to IBIAS |
| OUT | 64.38 fF | 10 fF | 13.35 fF | 11.44 fF to GATEP, 9.90 fF to VDDA |
| INN | 47.53 fF | none | 31.16 fF | 8.30 fF to FOLDN |
| INP | 46.70 fF | none | 24.15 fF | 9.06 fF to FOLDP, 8.32 fF to TAIL |

Most of the folding nodes' load is Metal2 track across the trim rows, which are wide because the trim devices are
18 and 24 um long, and the PCells' own drain strips beside the gates of the folding sources. With the extracted
OTA in place of its schematic, `ota_ac` prints a phase margin of 67.05 deg at tt and 60.63 deg at ff_hot (68.85
and 62.37 on the schematic, limit 60) and a gain of 114.23 and 109.08 dB. Those two runs used a copy of
`signoff/trident.toml` that gives the OTA its layout, so the benches still simulate the schematic, and the settle,
noise and offset benches have not run on the extraction (`signoff/pending`, ota_wiring). Magic gives the first
dummy on VSS the whole VSS diffusion of the cell (as = 2,728 um²), which is harmless because all its terminals are
on VSS.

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
| `cells/` | One SPICE subcircuit a block: `ota` (its estimated wire loads in `ota_wiring`, empty for the drawn OTA), `caparray` (C1, C2, C3 and C3D as drawn), `strongarm_p`, `strongarm` (the NMOS-input latch, in no product netlist and not in the sign-off's library, included by the `comparator` bench alone), `preamp` (NMOS- and PMOS-input preamplifiers and their bias), `flashlatch`, `ladder`, `tgate`, `hvgates` (inverter, NAND, NOR, flip-flop), `phasegen`, `levelshift`, and the levels above them: `integrator`, `flash`, `trident` |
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

| Corner | Before: stops, CPU-s a microsecond, time points a cycle | After: stops, CPU-s a microsecond, time points a cycle | Whole CI on commit 6de4445 |
|---|---|---|---|
| tt | `convert`: 20 stops, 73.4 (5,024 CPU-s), 1,369; `ramp`: 18 stops, 76.2 (5,218 CPU-s), not printed | `convert`: 22 stops, 78.2 (5,355 CPU-s), 1,480; `ramp`: 26 stops, 73.6 (5,044 CPU-s), 1,337 | `convert`: 22 stops, 84.9 (5,814 CPU-s), 1,480; `ramp`: 26 stops, 79.2 (5,426 CPU-s), 1,337 |
| ss_cold | `ramp`: 22 stops, 75.7 (5,185 CPU-s), 1,373 | `ramp`: 24 stops, 75.6 (5,181 CPU-s), 1,338 | `ramp`: 24 stops, 81.6 (5,591 CPU-s), 1,338 |
| ss_hot | `ramp`: 4 stops, 65.6 (4,497 CPU-s), 1,274 | `ramp`: 1 stop, 63.8 (4,372 CPU-s), 1,206 | `ramp`: 1 stop, 68.9 (4,719 CPU-s), 1,206 |
| ff_hot | `ramp`: 15 stops, 73.9 (5,063 CPU-s), 1,395 | `ramp`: 8 stops, 67.6 (4,633 CPU-s), 1,294 | `ramp`: 8 stops, 72.9 (4,995 CPU-s), 1,294 |

Before is the whole sign-off on commit ac4a48b and after the whole CI on a clean clone of commit b3ece65, both with
all eight cores busy, counting every segment that was tried. Between them the flash got its output buffers and
filters and the integrator its C3D halves (design review, rows 19 to 25). Whole-macro runs with fewer runs beside
them took 61 to 66 CPU-s a microsecond, so part of these figures is the machine's load (not measured alone).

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
| `offset` | 262 to 410 CPU-s a sample in the whole CI on commit 6de4445 (a search of three or four codes and eight held points, with 0 to 3 retries of points that stopped), and 528 to 892 in the whole CI of 24 December 2026 on the machine at about half speed; 337 to 438 with the earlier search of about nine codes | 10 samples at 3 corners |
| `startup` (8 us of the macro, reltol 1e-3, KLU, chgtol 1e-16) | 620 to 698 CPU-s at tt, ss_cold and ff_hot with six runs side by side | 4 |
| `stop_repro` | 190 CPU-s at tt | none, design bench |
| `phasegen` | 107 to 128 s | none, design bench |
| `wrap_threshold` (16 to 18 runs of one cycle) | 403 to 614 s | none, design bench |

The settle bench with the real flash adds about 44 CPU-minutes to a sign-off (four corners at about 11 each) against
under 2 before.

A whole `bash .ci/run` on a clean clone with an empty HOME, on commit 6de4445, took 98 minutes 33 s on 8 cores and
ended `SIGNOFF OPEN` for both configurations, every open row standing in `signoff/pending`, with 99 tests passed
(schematic). Its figures equal those of commit b3ece65 (ramp 0.958 LSB at ss_cold, sine 0.950 LSB, 0.607 mA), and
its 128-cycle runs had the same stops and points a cycle. The convert at tt, at 97 minutes, came nearest to the
110-minute limit of the ramp and convert benches. Its total user time was not recorded. In the hour before it, the
phase generator bench took 158 s at tt alone and 131 to 145 s as eight runs side by side, against 107 to 128 s in
the table above, so the machine's speed changes from hour to hour.

A whole `bash .ci/run` on a clean clone with an empty HOME on 24 December 2026, on a commit that did not land (the
circuits, benches and trim search of commit 6de4445 with 200-minute limits), took 187 minutes 34 s on 8 cores,
against the 100 minutes that a whole run may take here (`signoff/pending`, macro_run_time), and ended `SIGNOFF
OPEN` for both configurations, every open row standing in `signoff/pending` (schematic). Its five 128-cycle runs
had the same stops and points a cycle as on commit b3ece65, at 129.5 to 161.5 CPU-s a microsecond (8,871 to 11,063
CPU-s) against 63.8 to 78.2, so the machine ran the same work at about half the speed. On a machine at that speed a
whole CI does not end within CI's 120 minutes, and the ramp and convert benches now fail at their 110-minute limit.
Its total user time was not recorded.

A whole `bash .ci/run` on a clean clone with an empty HOME, on commit 22fd631, took 92 minutes 32 s on 8 cores and
688 CPU-minutes of user time, with one layout run of one core beside it, and ended `SIGNOFF OPEN` for both
configurations, every open row standing in `signoff/pending`. Its ramp, convert and settle figures equal those of
commit b3ece65 below. `startup` ran every corner through at chgtol 1e-16, and the convert at tt recovered 22 stops,
one of them (35.59 us) only by the retry at chgtol 1e-15, at 74.8 CPU-s a microsecond and 5,121 CPU-s in all.
The ramps took 4,186 to 4,952 CPU-s (61.1 to 72.3 CPU-s a microsecond).

A whole `bash .ci/run` on a clean clone with an empty HOME, on commit b3ece65, took 97 minutes 27 s on 8 cores and
690 CPU-minutes of user time, with up to three other runs of one core each beside it. It ended `SIGNOFF FAIL` with
94 tests passed, because `startup` stopped with 'timestep too small' at tt, ss_cold and ff_hot (design failures,
"Start-up stops after the flash changes"); every other row not in `signoff/pending` passed.

A whole `bash .ci/run` on a clean clone with an empty HOME, on commit ac4a48b, took 94 minutes 9 s on 8 cores and
728 CPU-minutes of user time, against the 200 CPU-minutes that the plan allows a sign-off. It ended `SIGNOFF FAIL`
with 90 tests passed, because the ramp at tt ended with 'merged time does not increase' after all its segments had
run (design failures, "Repeated times in a merged long run"). The merge was mended in the next commit and gave
1.218 LSB from that run's own segments; every other row not in `signoff/pending` passed. The run before this
change, on commit ba37353, took 76 minutes 50 s, with the four ramp corners stopped at their 60-minute limit.
