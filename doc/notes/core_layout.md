# Drawn core

`make gds` runs layout/hawcol_core.py, which writes build/gds/hawcol_core.gds. The script places each group of devices at coordinates written into it and wires each net where it lies. It reads no netlist: the finger patterns, the net of every strip and gate, and the order of each group's buses are written out in the script, so a change of W or L in cells/ needs the script edited by hand, and LVS reports any difference.

Three functions carry the drawing. `bank` draws one diffusion with draw.Segment, takes each strip down on met1 to a met2 bus below the diffusion and each gate up to a met2 bus above it or onto a met1 bar across the gate heads, and ties dummy fingers to their own strips. `line` puts banks of different widths on one diffusion bottom with shared buses. `spine` is a met3 wire dropped onto the buses of one net where it crosses them. Every group sits in its own tap ring, and every body bus is tied to its ring.

## Floor plan

Positions are in um, the outer edges of each ring or the extent of each group of wires, with the origin at the top left of the DAC array's first line (x to the right, y upwards), from the drawing of revision f707986.

| group | x | y | contents |
|---|---|---|---|
| DAC and tail array | -0.9 to 59.5 | -51.3 to 1.9 | four DAC lines, two tail lines between them, steering at the right of the tail lines, start-up pull-up below |
| bias | -0.9 to 58.9 | -95.0 to -53.1 | three lines of the multiplier's wide devices, the diode at the end of the last, the two degeneration resistors |
| DAC logic, pfets and nfets | 61.3 to 74.1 | -57.7 to -35.9 | bit and search complements, the DAC's power-down inverter and clamp |
| bias logic, pfets and nfets | 61.3 to 76.9 | -83.6 to -59.5 | the bias's power-down inverter and clamps, start-up pull-down and kick, the four reset phases |
| channel | 77.5 to 81.0 | -90 to -14 | met3 wires of `trimb`, `reset_out`, `reset_clamp`, `reset_col`, `tail` and `trima`, left to right |
| output source | 82.8 to 122.6 | -11.6 to 1.9 | one line of sixteen 10 um fingers |
| input pair | 82.8 to 98.8 | -33.5 to -12.5 | two lines |
| `vref`, `vss` and `col` wires, Cf | 99.1 to 105.5 | -41 to -13 | Cf 3.6 um right of the pair's ring, level with its first line |
| nulling resistor | 101.3 to 114.1 | -42.2 to -38.6 | right of the reset switch, 1.2 um above the Miller plate |
| reset switch | 82.8 to 89.0 | -42.2 to -35.3 | T-switch, clamp and dummy |
| mirror loads | 82.8 to 132.4 | -59.0 to -43.1 | one line, their two degeneration resistors below it |
| second-stage drive | 82.8 to 130.6 | -90.6 to -59.9 | four lines of sixteen fingers |
| Miller capacitor | 85.0 to 129.5 | -87.9 to -43.4 | over the loads and the drive |
| `out` | 133.0 | -87 to -10 | met3 on the right edge |

The bounding box is 134.2 by 97.2 um, 13,048 um2 (`hawcol_core.area_um2` of `signoff run signoff/hawcol_core.toml` at f707986).

## Matching

- The input pair is two lines, ABBA over BAAB in two-finger units round a drain (`trima` under the A units, `trimb` under the B units), each line one diffusion whose tail strips are shared, with two dummy fingers at each end on the tail. The drain buses run `trima`, `tail`, `trimb` downwards, so the tail lies between the two drains.
- The mirror loads are one line D O O D D O O D in two-finger units of 9.5 um fingers, with a dummy at each end. The diffusion breaks where the source changes between `degend` and `degeno`.
- The DAC units and the tail share one array in one ring. The four DAC lines hold twelve 2.8/4.5 fingers each, the units of one bit paired round a shared drain: bit 4 two pairs at the ends of every line, bit 3 one pair in every line, bit 2 in the first and last lines point-symmetric, bit 1 in the second line opposite a dummy pair in the third. The single bit-0 unit and the fixed unit take opposite corners, and the quarter-step cell's two series units sit at the left end of the second line, opposite two dummy fingers at the right end of the third. The two tail lines between them hold the tail and both bias mirrors in two-finger units, each line mirrored about its centre (TPNTNP PNTNPT and NTPTPN NPTPTN). Every line has a dummy finger at each end. The steering switches lie at the right of the tail lines inside the same ring, and the Miller plate covers none of the array.

## What changed from the generic drawing

The generic drawing of revision 4c176d3 and this one were each extracted with `signoff extract signoff/hawcol_core.toml hawcol_core` (capacitance only). Each coupling is the sum of Magic's capacitors between the two nets.

| extracted figure (fF) | generic, 4c176d3 | by placement, f707986 |
|---|---|---|
| `xota.zero` to every net but `out` | 60.2 | 6.1 |
| `trima` to `trimb` | 49.1 | 7.6 |
| `trima` to the start-up node `xbias.kick` | 0.74 | 0 |
| `middle`, in all | 24.0 | 0.26 |
| `vref` to `out` | 10.8 | 0.02 |
| `out` to `vbp` | 39.3 | 12.2 |
| `out` to `trima` | 32.9 | 57.2 |
| `col`, in all | 66.4 | 5.4 |
| `col` to `out` | 0.83 | 0.12 |
| `col` to `vref` | 1.06 | 0.34 |
| `col` to `reset_col` | 0.014 | 0.006 |
| `col` to `reset_clamp` | 0.046 | 0.011 |
| area (um2, `signoff run`) | 34,856 | 13,048 |

- The nulling resistor lies beside the reset switch, 1.2 um above the Miller plate that covers the second stage, and a met4 strap joins its `zero` end to the plate's stripes. It took `zero`'s wiring from 60 fF to 6 fF. The plate's own `zero` to `out` figure (98 fF before, 104 fF now) is Magic's count of met4 over the bottom plate, described in cf_coupling.md.
- `trima` and `trimb` leave the steering on separate buses and reach the pair and loads on met3 wires at the two ends of the channel, and each line's drain buses keep the tail or a degeneration bus between them.
- The T-switch's middle node is a strip bus under 5 um long inside the reset ring.
- In the reset ring the strip buses run `vref`, `middle`, `col`, `vss`, `out`, so a `vss` bus lies between `vref` and `out`. Beside the pair a `vss` wire runs between the `vref` and `col` wires, and the pair's gate buses hold a `vdda` bus between `col` and `vref`.
- The Miller capacitor covers the loads and the drive, and `vbp` runs nowhere under it. The `out` to `trima` coupling rose by 24 fF now that the plate covers the drive, whose gates are `trima`. It lies in parallel with the 4 pF Miller capacitor.
- The fill-blocking layers of met1 to met4 (62/24, 105/52, 107/24 and 112/4, Magic's `fillblock`) cover one box over the pair, Cf, the reset switch and the `col` and `vref` wires.
- The wiring that `col` sees fell from 66 fF to 5 fF. The noise bench now reads `c_col_ff` 288.0 fF at tt, against 323 to 332 fF on the generic drawing in the crossings runs (doc/crossings_results.rst).
- The `col` to `out` wiring, which the netlist counted as 0.8 fF beside Cf's 19.3 fF, is now 0.12 fF. The benches read Cf as 19.39 fF at tt (`cf_ff`, noise bench) where the generic drawing gave about 20.1 fF. Cf is now drawn 3.0 um square instead of 2.95 um (revision ad7436b), which the kit's model gives as 19.85 fF at tt, so that with this wiring it makes the specified 20 fF. The injection bench reads it as 20.11 fF at tt (`cf_ff`, `signoff sim signoff/hawcol.toml injection --corner tt` at ad7436b, against 19.44 fF at 8215175).

## Column rows on the new extraction

Each bench ran once at one corner with `signoff sim signoff/hawcol.toml BENCH --corner CORNER` on the extracted core of f707986. The figures before are those of the last CI run on the generic drawing, except settling, which was run on the generic drawing at 4c176d3 with the same command.

| bench, figure | corner | generic | by placement | row |
|---|---|---|---|---|
| noise, `q_cds_e` | tt | 65.2 | 60.64 | |
| noise, `read_noise_e` | tt | 103.9 | 100.32 | met (120) |
| noise, `q_cds_e` | fast_hot | 92.4 | 87.84 | |
| noise, `read_noise_e` | fast_hot | 126.5 | 122.37 | met (180) |
| stability, `pm_follower_deg` | slow_cold | 59.8 | 60.28 | met |
| stability, `pm_follower_deg` | fast_hot | 59.7 | 63.04 | met |
| injection, `difference_shift_mv` | tt | 2.12 | 1.50 | met |
| injection, `pedestal_mv` | tt | 0.41 | 2.60 (signed -2.60) | missed (2) |
| injection, `pedestal_mv` | slow_cold | | 3.14 (signed +3.14) | missed (2) |
| injection, `pedestal_mv` | fast_hot | 0.76 | 0.11 (signed -0.11) | met |
| model, `noise_error_pct` | slow_cold | 12.0 | 13.18 | met (15) |
| settling, `settle_us` | slow_cold | 0.954 | 0.866 | met (2) |

`signoff run signoff/hawcol_core.toml` at f707986 gave `core_loop` follower margins of 66.1, 62.2 and 66.7 deg at tt, slow_cold and fast_hot (61.5 deg at worst on the generic drawing, README). The calibration bench and the whole CI were not run.

The reset pedestal is the one row that the redraw breaks. The dummy switch on `col` was widened to 0.435 um to take back the pedestal of the generic drawing (cf_coupling.md), whose reset phases carried 28 to 46 fF of wiring each, whose middle node carried 24 fF and whose `reset_clamp` coupled 0.046 fF onto `col`. Here the phases carry 17 to 31 fF, the middle node 0.26 fF and the clamp 0.011 fF, and the pedestal spreads from -2.60 mV at tt to +3.14 mV at slow_cold. A trial drawing, not kept, that moved the `reset_col` wire away from `trima` (2.4 to 1.0 fF of coupling) gave -2.47 and +3.15 mV at tt and slow_cold, so the coupling into the amplifier's first stage is not the cause. To separate the causes, capacitors to `vss` were added to the extracted netlist of f707986 and the injection bench was run on it through a copy of signoff/hawcol.toml with the cell's `extracted` key set to that netlist (neither file is kept). Each row adds what the generic drawing had more.

| `pedestal_signed_mv`, injection bench | tt | slow_cold |
|---|---|---|
| extracted, f707986 | -2.60 | +3.14 |
| with 24 fF on `middle` | -2.39 | +1.97 |
| with 10 to 18 fF more on each reset phase | -0.45 | +2.68 |
| with both | -0.68 | +1.88 |

The lighter phase wiring, whose edges are faster, moves the pedestal most at tt, and the lighter middle node most at slow_cold. With both restored the pedestal comes back to about what the generic drawing gave (-0.72 and +1.22 mV, cf_coupling.md). These figures were taken at the injection bench's default tolerances, whose time step error turned out to be as large as the pedestal. The bench now runs at tighter ones, and a dummy switch 0.485 um wide brings the pedestal of the extracted core to -0.04, -0.28 and +0.81 mV at tt, slow_cold and fast_hot (`signoff sim signoff/hawcol.toml injection` at ad7436b). The cause, the change and the figures are in reset_pedestal.md, under Core drawn by placement.

## Area

The drawing is 13,048 um2 against the 12,000 um2 of the plan. The diffusion alone is 4,696 um2 and the tap rings with the buses inside them enclose 9,471 um2, so the rings hold 72% of the box. The rest is the channel between the columns, the well spacing between rings, the area beside the pair that holds only Cf, its wires and the nulling resistor, and the space left of the tail lines in the DAC ring. Reaching 12,000 um2 would take the logic folded into the rings it serves and those spaces filled, which this drawing does not do.

## Failures met on the way

- Magic reads the fill-blocking layers as obstructions that abut the metal, and then misreads the enclosure of every cut inside the blocked box: 108 via1 and 14 via2 errors in the pair. Holes of 0.3 um round the cuts gave spacing errors against the obstruction instead. The blocks are now plain boxes, and every cut inside them has 0.085 um of metal on all sides (0.32 um met1 pads on via1, 0.37 um square met2 pads on the via2 of the `col` and `vref` wires).
- A net that was both a strip bus and a gate bus of one bank (`vss` in the quarter-step cell's steering) took one position for both, and its met1 was drawn upside down. The two sets of buses are now kept apart.
- The quarter-step cell's middle strip has no bus, and had no met1 over its contacts. Every strip now gets met1.
- The tail lines were more than 15 um from a tap (LU.3), and so was the drive's second line (LU.2). Tap bars now run above and below the tail lines and between the drive's second and third lines.
- Resistors 0.6 um apart broke the rpm spacing; they are now 1.0 um apart. Cf 0.9 um from the `col` wire and the Miller plate 1.5 um in from its ring broke the MIM's spacing to other met3 (1.34 um); they are now 1.7 and 2.2 um.
- LVS found `tail` shorted to `trim4`, because the tail's met2 from the tail lines crossed the steering lines' buses; the tail now goes over the steering on met4. It found `trima` shorted to `vss` through a met1 tie left on the nulling resistor's `trima` end, and `vdda` shorted to `vss` where the supply wires of two logic rings were drawn at the same x.
- The `vss` wire between the `vref` and `col` wires was first left floating, because its lower end landed beside the reset ring rather than on it. LVS cannot see a floating wire; Magic's extraction listed it as a floating net. A met1 strap along the ring's top side now ties it.
- LVS found `pd`, `vbp` and the start-up node open where a met3 wire passed beyond the end of a narrower line's buses; those buses now run on to the wire.
- The first complete drawing put the logic below the bias and the Miller capacitor over the drive alone: 16,551 um2. The logic in the channel and the plate over the loads and the drive brought it to 13,048 um2.
