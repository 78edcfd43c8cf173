# Drawn core

`make gds` runs layout/hawcol_core.py, which reads the four core netlists by instance name and writes build/gds/hawcol_core.gds. Devices are drawn from layers, in lines of fingers on shared diffusion, and every finger count follows from the netlist's W (about 5 um a finger, in two-finger units round a shared drain). Each line has its gate tracks above it and its source and drain tracks below it, on met2. The tracks run right to vertical met3 trunks, one for each net, where the ports are labelled. Each trunk lies as far left as the rings and capacitors beside its span allow, so the nets of the narrow logic rings take little width. The four reset phases are the exception: their trunks lie left of the rings, so that their tracks cross no trunk of the amplifier (see cf_coupling.md). A change of W, L or finger count in the netlists needs no change to the script, and a transistor that no role names is drawn in the logic lines.

## Rings, top to bottom

| ring | lines | matching |
|---|---|---|
| bias | wide devices of the beta multiplier on shared degeneration strips, diode and start-up, poly resistors | none beyond equal fingers |
| mirror | mirror loads, second stage | loads interdigitated in two-finger units, one dummy each end |
| reset | T-switch, clamp and dummy | none |
| pair | two lines of the input pair | ABBA and BAAB in two-finger units round a drain, sources on one tail diffusion in each line, two dummies each end |
| source | output source | two-finger units, one dummy each end |
| dac | DAC units in lines above and below one line of the tail and the bias mirror | units of one bit paired round a shared drain, the pairs point-symmetric about the array's centre with the smallest bits in the middle, a shorted dummy pair in the spare place, the two single units at opposite corners; tail and mirror units symmetric about the centre of their line |
| logicp | steering switches, then inverters, clamps and the start-up pull-up | steering pairs share their `trima` and `trimb` strips |
| logicn | inverters, clamps, start-up and the reset drive | none |

Each ring is a tap ring on the body net, with tap bars between lines so that every diffusion lies within the latch-up distance of a tap. One nwell covers the pfet rings. Dummy fingers have gate, source and drain on one net, because LVS drops only devices shorted in all three terminals.

The Miller capacitor lies over the DAC ring and Cf at the right edge level with the pair ring, in the widest gap between its tracks. Both bottom plates are on `out` and reach its trunk on met3, and `vss` runs between the `out` and `col` trunks. The top plates reach their trunks on met4.

## Failures met on the way

- LVS kept the first dummies, whose gates were on the supply while their strips were on `xota.tail` or a DAC cell node. Their gates now share the strips' net.
- The first DRC runs failed on off-grid contacts from halved spans, on the rpm of res_high_po_0p35 (1.27 um minimum width), on nsdm and psdm of neighbouring rings 0.35 um apart, on notches between the nwells of rows of different widths, and on the met3 arm of a bottom plate 0.27 um from the next trunk. Positions are now snapped to the 5 nm grid, rpm is at least 1.27 um wide, rings are 0.9 um apart, one nwell covers the pfet rings and each arm ends at its trunk's edge.
- A ring of five lines left the middle line more than 15 um from a tap (LU.3 in Magic's rules). Tap bars between lines fixed it.
- With the amplifier cells of amp 53f998a the bias ring grew to 78 um across and the core to 19,193 um2 (the lvs figure of `signoff run signoff/hawcol_core.toml`). Long devices are now folded into lines of at most 45 um, logic into lines of 20 um, and the trunks follow the rings' edges, which brought the same cells to 13,954 um2. With the cells of amp ecb8a8f and read 2f3f747 the core is now 13,768 um2, and 10,177 um2 with main's first cells. The shields beside `col` and the reset phases' trunks left of the rings brought it to 14,989 um2. The second stage's drive at 324/2.5, four times the gate area of 81/3, brought it to 16,663 um2 (`signoff run signoff/hawcol_core.toml` at 3b0b46f and in the CI run at 5604438). The trim DAC's quarter-step cell (two unit devices in series, a steering pair and an inverter on `search`) lands among the logic lines, away from the matched DAC array, and brought the core to 17,459 um2 with DRC clean and LVS matching 100 devices and 13 ports, `search` among them (`signoff run signoff/hawcol_core.toml` at acb1ed9); the layout script needed no change for the new pin.
- The coupling between `col` and `out` is in cf_coupling.md.
- Once `hawcol_core` was listed with its layout in signoff/hawcol.toml, the first whole run stopped the `startup` bench on an unknown `hawcol_bias`: the bench still instantiated the bias, amplifier and DAC one by one, and the sign-off netlist now holds only the extracted core. The bench now starts three cores, each in reset as a follower with its own metered supply.
