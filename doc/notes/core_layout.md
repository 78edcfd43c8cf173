# Drawn core

`make gds` runs layout/hawcol_core.py, which reads the four core netlists by instance name and writes build/gds/hawcol_core.gds. Devices are drawn from layers, in lines of fingers on shared diffusion. Every line has its gate tracks above it and its source and drain tracks below it, on met2. The tracks run right into a channel of vertical met3 trunks, one for each net, where the ports are labelled. Nets whose trunks do not overlap in height share a column. A change of W, L or finger count in the netlists needs no change to the script.

## Rings and lines

| ring | lines | matching |
|---|---|---|
| bias | beta multiplier nfets and start-up, poly resistors | diode and the four wide devices in units of the same fingers |
| logicn | inverters, clamps, start-up and the reset drive | none |
| reset | T-switch, clamp and dummy | none |
| mirror | mirror loads, second stage | loads interdigitated in two-finger units round a shared drain, one dummy each end |
| pair | two lines of the input pair | ABBA and BAAB in two-finger units round a drain, sources on one tail diffusion in each line, two dummies each end |
| source | output source, bias mirror | units of the bias reference (two fingers), mirror-symmetric, the lines mirrored |
| dac | four lines of DAC units round one line of the tail | units of one bit paired round a shared drain, the pairs point-symmetric about the array's centre with the smallest bits in the middle, a shorted dummy pair in the spare place, the two single units at opposite corners |
| logicp | steering switches, inverters, clamps, start-up pull-up | steering pairs share their `trima` and `trimb` strips |

Each ring is a tap ring on the body net, with tap bars between lines so that every diffusion lies within the latch-up distance of a tap. One nwell covers all the pfet rings. Dummy fingers have gate, source and drain on one net, because LVS drops only devices shorted in all three terminals.

The Miller capacitor lies over the DAC ring and Cf over the right end of the mirror ring, next to the pair. Both bottom plates are on `out` and reach its trunk, the first column, on met3. The top plates reach their trunks on met4.

## Failures met on the way

- LVS kept the first dummies, whose gates were on the supply while their strips were on `xota.tail` or a DAC cell node. Their gates now share the strips' net.
- The first DRC runs failed on off-grid contacts from halved spans, on the rpm of res_high_po_0p35 (1.27 um minimum width), on nsdm and psdm of neighbouring rings 0.35 um apart, on notches between the nwells of rows of different widths, and on the met3 arm of a bottom plate 0.27 um from the next trunk. Positions are now snapped to the 5 nm grid, rpm is at least 1.27 um wide, rings are 0.9 um apart, one nwell covers all pfet rings and each arm ends at its trunk's edge.
- A ring of five lines left the middle line more than 15 um from a tap (LU.3 in Magic's rules). Tap bars between lines fixed it.
- The coupling between `col` and `out` is in cf_coupling.md.
