# Comparator design notes

## Kickback through unequal source impedances

The first StrongARM, which had its reset released on the same clock edge that turns on the tail, judged inn higher than inp by more than 5 mV. So 12 of 24 decisions at plus and minus 1 mV and 5 mV were wrong at tt, and each of them followed swap and ignored the offset. The tail rises by about 0.7 V at the clock edge and the drains rise by about 1.5 V during the decision. Both steps couple through the input-pair capacitances into the gates as a common-mode kick. The kick recovers through 1 kOhm on inn and through 300 Ohm on inp, and the 0.5 pF on each side does not equalise that. The resulting difference is tied to the nodes, so exchanging the inputs does not cancel it.

Two changes fixed it. A delay stage (a weak l 2 um pullup on a 130 fF MIM node) now holds the latch and drain resets for 8 ns at fast_hot, 12 ns at tt and 23 ns at slow_cold after the tail turns on, so the tail kick settles before the latch is released. A 10 kOhm res_high_po_0p35 in series with each input gate attenuates the kick that the drains cause during the decision. With both changes, a ramp of 0.1 mV steps trips within 0.1 mV of zero offset at tt, slow_cold and fast_hot, with swap low and with swap high.

## Release delay too short at fast_hot

A release delay built on a 5 um by 5 um capacitor gave a clk-to-q time of 5.2 ns at fast_hot, which leaves under 4 ns of delay. That is too short for the gate kick to settle through the 10 kOhm isolation, and it left a node-tied offset of 0.75 mV. An 8 um by 8 um capacitor gives 8 ns and brings the offset below 0.1 mV.

## Simulator tolerance

The default reltol of 1e-3 allows 0.5 mV of error on a 0.5 V input. At that tolerance decisions on a slow offset ramp were not monotonic, and wrong decisions appeared at up to 0.9 mV. The bench sets reltol to 1e-5 and vntol to 1e-8.

## Leakage at fast_hot

At ff, 1.98 V and 125 C with the gate at the source, a 1 um pfet_01v8 at l 0.15 um and a 1 um pfet_01v8_lvt at l 0.5 um each leak about 206 nA. The same pfet_01v8 at l 0.3 um leaks 0.02 nA, and an nfet_01v8 at l 0.15 um leaks 0.4 nA against 0.04 nA at l 0.3 um. Every device that is off between vdda and vss with clk low has l 0.3 um or more and standard threshold voltage. The lvt input pair sits in series with the standard-vt tail switch (l 1 um). The cell leaks 0.66 nA at fast_hot with clk low.

## Chopped calibration wrong at slow_cold under mismatch

With mismatch, the wake-up calibration left up to 14.3 mV of residual offset at slow_cold (sample 17; sample 27 at -8.4 mV) and 5 to 7 mV at fast_hot (samples 15, 20, 26 and 29). Sample 17 has 12.8 mV of vt mismatch in the input pair. A slow staircase on the comparator alone, with that sample's mismatch, gives a clean node-tied offset of -13 mV that the swap cancels. Inside the calibration deck, which runs at the default reltol of 1e-3, the gate difference that sets the threshold came out near -1 mV with swap low and near -27 mV with swap high. The same deck at reltol 1e-4 puts both thresholds at -13 mV and calibrates to 0.19 mV. The staircase alone also moves its swap-high threshold by 6 mV when only the time step changes. So the comparator state did not differ between the two swap settings. The decision was so weak that integration error decided it, and that error does not reverse with the swap.

The cause was the tail switch (w 4 um, l 0.5 um). It held the tail at 1.51 V, so the input pair ran at 1.0 V source-gate with a large overdrive. At reset release the drains slewed to within 0.2 V of the tail in about 1 ns. The pair left saturation before the latch pfets conducted, and only 1 mV of drain difference built up for each millivolt of input. A w 1 um, l 1 um tail switch holds the tail at 1.39 V and cuts the current. The drains now integrate the input for about 3 ns while the pair is in saturation. Both swap settings then follow the same trajectory and the same -11 mV threshold, even at the coarser time step.

After the change, the calibration residuals are 0.19 mV (slow_cold 17), 0.20 mV (slow_cold 27), 0.24 mV (fast_hot 15), 0.61 mV (fast_hot 20), 1.39 mV (fast_hot 26) and 1.45 mV (fast_hot 29). The comparator bench still makes no wrong decisions. The latch resolves in 16.3 ns at tt, 30.9 ns at slow_cold and 11.2 ns at fast_hot, where it was 13.5, 27.2 and 9.1 ns. Leakage at fast_hot is 0.64 nA.

## Offset spread over its budget

The offset record (doc/records/offset_draws.md, 200 mismatch draws a corner, schematic comparator) gives a standard deviation of 5.71, 4.81 and 8.25 mV at tt, slow_cold and fast_hot, against the 10 mV at 3 sigma that the plan budgeted. The cell's comment had claimed about 15 mV at 3 sigma from the kit's mismatch model. The input pair was left as drawn. The two-pass search cancels the comparator's offset, and in every draw the sum of the amplifier's and the comparator's offsets stayed within 11.9 trim steps of code 16, inside the 15 steps that each pass can reach, so no pass clipped and no residual passed 2.4 mV. A larger pair would only buy margin on the trim range at a cost in kickback and input capacitance on `out`.

## Matched sources at the two inputs

The comparator's `inn` reached `vref` through 1 kOhm onto the 0.5 pF load, and its `inp` sat on `out`, which the follower holds. The tail's kick at the strobe moves both pins, and the two recovered differently: `vref` within about 4 ns through its 1 kOhm, `out` with the follower's own ringing, 0.6 mV low 10 to 12 ns after the strobe at tt, where the latch is released. That difference is tied to the pins, so the exchange does not cancel it. The `kick` bench (signoff/records/hawcol_records.toml) holds the core as a follower at code 16 and steps the comparator's reference input through an ideal source in 0.1 mV steps, one strobe a step as in the search; the turn of the decision with the inputs direct and exchanged gives the part that the exchange leaves. At reltol 1e-4 its decisions near the turn changed up to seven times over 1.2 mV at fast_hot, and at 1e-5 they turn once, at 20 ns and at 2 ns largest steps alike, so the bench and the calibration bench run at 1e-5.

`inp` now reaches the exchange switches through 1 kOhm (res_high_po_1p41, l 3.24 um) onto 0.25 pF, and `inn` is fed through `vref`'s 1 kOhm onto 0.25 pF, so both inputs see a matched source. Trial copies of the comparator in the same bench gave these uncancelled parts (mV, nominal devices, extracted core; the direct and exchanged turns were alike wherever both were run, for the comparator as drawn before at fast_hot and for the chosen pair at every corner):

| `inp` side / `inn` side | tt | slow_cold | fast_hot | follower margin at tt (deg) |
|---|---|---|---|---|
| on `out` / 0.5 pF (as drawn before) | +0.65 | +0.05 | +0.55 | 63.7 |
| 1 kOhm, no capacitor / 0.5 pF | | | +1.05 | |
| 1 kOhm onto 0.25 pF / 0.25 pF (chosen) | +0.55 | +0.05 | +0.05 | 61.0 |
| 1 kOhm onto 0.35 pF / 0.35 pF | +0.45 | +0.05 | -0.15 | 60.0 |
| 1 kOhm onto 0.5 pF / 0.5 pF | +0.35 | +0.15 | -0.45 | 58.6 |
| 1 kOhm onto 0.5 pF / 1 kOhm onto 0.5 pF, and 0.5 pF on the pin | +0.25 | +0.15 | -0.35 | |
| 5 kOhm onto 0.5 pF / 5 kOhm onto 0.5 pF, and 0.5 pF on the pin | -0.15 | +0.05 | -0.65 | |
| 1 kOhm onto 1 pF / 1 pF | -0.05 | +0.15 | -1.15 | |

The capacitor behind the 1 kOhm loads `out` almost fully at the follower's crossover, so it costs phase margin: 0.5 pF took the follower from 63.7 to 58.6 deg at tt, under the 60 deg that the plan sets at the typical corner, and 0.25 pF takes it to 61.0 deg (57.7 deg at fast_hot, 61.3 at slow_cold). The chosen pair removes the error at fast_hot and slow_cold, but not at tt, where the follower's own undershoot is still there when the latch is released 12 ns after the strobe (at slow_cold the release comes after 23 ns, when it has settled). A longer release delay at tt and fast_hot would remove that part at the cost of decision time. The decision time is unchanged by the matched sources: resolve_ns is 16.33, 30.87 and 11.13 ns at tt, slow_cold and fast_hot, against 16.35, 30.89 and 11.17 ns before, with no wrong decision (comparator bench at acb1ed9).

## Layout

`make gds` runs layout/hawcol_comp.py, which places every device of `hawcol_comp` by explicit coordinates and wires each net where it lies, and writes build/gds/hawcol_comp.gds. The cell is mirror-symmetric about a vertical axis, with the positive and negative nets exchanged, everywhere except in the timing logic, which lies left of the latch, the nand latch and swap inverter, which lie right of it, and the two bridges and the balancing stub described below. `make doc/hawcol_comp_layout.png` draws doc/hawcol_comp_layout.png.

### Floor plan, top to bottom

| band | what lies there |
|---|---|
| sources | the 0.25 pF capacitor of `inpmatched` left of the axis, the 0.25 pF reference capacitor of `inn` right of it, each 11 um square on its met3 bottom plate at `vss`, and the 1 kOhm series resistor of `inp` on the axis between them; the top plates come out on met4 towards the axis and go down on met3 at 3.8 um either side of it |
| exchange switches | the four switches on one diffusion centred on the axis, `inpmatched` on both end strips, `inn` on the middle strip, `positive` and `negative` between them, with a substrate tap each side |
| isolation | the two 10 kOhm resistors, mirror images, their switch ends at the axis and their gate ends at the outer edges |
| input pair | a cross-quad of two rows, each row an A unit and a B unit of two 1.5 um fingers round their drain, `gatepositive` upper left and lower right, `gatenegative` upper right and lower left, two shorted dummies at each row end, one tail strip in the middle of each row; the tail switch in two halves of w 0.5 um at the row ends |
| well tap | the `vdda` bar across the cell |
| latch, pfets | the latch pfets and the set and reset inverters' pfets in one row, gate heads facing down, symmetric about the axis; the timing pfets left, the nand latch and swap pfets right |
| channel | the gate combs on met1, the cross-coupling of `outpositive` and `outnegative` on met2 and met3 |
| latch, nfets | the latch, the four reset switches and the inverters' nfets in one row facing up, symmetric about the axis; the timing nfets left, the nand latch and swap nfets right |
| substrate tap | the `vss` bar across the cell, with the release delay's 8 um capacitor below its left end |

Every port is labelled in the top cell: `vdda` and `vss` on their met1 bars, `clk` and `swap` on the met1 gate columns of their inverters, `q` on its met3 drop, `inp` on met2 and `inn` on met3 at the top edge.

The cross-quad puts each device's centroid on the axis in both directions, so the pair is common-centroid, and it is also a mirror image of itself with the two devices exchanged, which an ABBA row is not. The price is one crossing of the drains and one of the gates. Both are drawn as two routes that swap heights at the axis over a bridge 1.6 um wide, so each route is the mirror of the other except within 0.8 um of the axis. The two drains drop to the latch on met3 at 3.7 um either side of the axis between vdda shields on met3.

The pair is drawn as four fingers of 1.5 um a device and the tail switch as two parallel halves of 0.5 um, so that the tail reaches both ends of the pair alike. LVS merges parallel fingers, so cells/hawcol_comp.spice keeps its devices and sizes unchanged.

### Figures

`signoff run signoff/hawcol_comp.toml` at ccc5047 ended SIGNOFF PASS, and took 16 s at 88eb083, with no DRC error in KLayout or Magic, LVS matched, and the `comp_decision` row met at every corner. The cell is 1,506 um2 (`hawcol_comp.area_um2`) and its wiring holds 137 fF (`hawcol_comp.wiring_fF`), of which the extracted totals of the matched nets are these (from `signoff extract signoff/hawcol_comp.toml hawcol_comp` at the same revision):

| net pair | positive side (fF) | negative side (fF) |
|---|---|---|
| `drainpositive`, `drainnegative` | 5.72 | 5.70 |
| `outpositive`, `outnegative` | 4.15 | 4.12 |
| `gatepositive`, `gatenegative` | 8.53 | 8.38 |
| `positive`, `negative` | 1.61 | 1.65 |
| `inpmatched`, `inn` | 5.56 | 4.95 |

The 0.6 fF more on `inpmatched` is its met2 to the series resistor, 0.2% of the 0.25 pF that it sits on.

The comparator bench gave these figures before and after extraction. The schematic figures come from `signoff sim signoff/hawcol.toml comparator --corner tt` and `--corner fast_hot,slow_cold` at 4c176d3 (schematic comparator), the extracted ones from `signoff run signoff/hawcol_comp.toml` at ccc5047; `signoff sim signoff/hawcol.toml comparator` at ccc5047, with the comparator extracted in that configuration too, gave 12.68 ns at fast_hot and 37.19 ns at slow_cold with no wrong decision.

| comparator bench | schematic, tt | extracted, tt | schematic, slow_cold | extracted, slow_cold | schematic, fast_hot | extracted, fast_hot |
|---|---|---|---|---|---|---|
| wrong decisions | 0 | 0 | 0 | 0 | 0 | 0 |
| resolve_ns | 16.33 | 19.20 | 30.87 | 37.21 | 11.13 | 12.71 |
| leakage_ua with clk low | 0.00007 | 0.00041 | 0.00006 | 0.00038 | 0.00064 | 0.00105 |

The calibration bench at tt with one nominal run (`signoff sim signoff/hawcol.toml calibration --corner tt --samples 0` at 4c176d3 with the schematic comparator, and at ccc5047 with the extracted one, printed by `python3 -m hawcol.offset --summary`) gave the same result with both: a residual of +0.736 mV (0.281 steps) from -1.857 mV before trim, both passes and the final code at 15, the ideal code 15, and pass thresholds of 0.054 mV in both passes. The mismatch runs of 30 samples a corner were not repeated with the drawn comparator. The `offset_draws` records bench, outside CI, printed the mismatch draw of the input pair by the schematic's device names, which the extracted comparator does not have, and `signoff sim signoff/records/hawcol_records.toml offset_draws --corner tt --samples 2` at b5b65c0 failed on them. The bench now finds the pair's devices by their gate nets in the netlist that it simulates, the two schematic devices or the eight extracted fingers, and the same command ran both samples at tt with the drawn comparator (residuals 0.001 and 1.171 mV). The 200 draws of doc/records/offset_draws.md were not run again.

### Planted faults

signoff/hawcol_comp.toml plants `comp_drain_drop_open`, which leaves out the via2 between `drainpositive`'s drop and the pair's drain crossing; its LVS check must fail, and does. `comp_exchange_miswired` in signoff/hawcol.toml wires one exchange switch to the wrong input. Since the benches simulate the extracted comparator, its patch now carries the same slip in layout/hawcol_comp.py as in cells/hawcol_comp.spice, so LVS still matches and the comparator bench sees the miswired switch. In a patched copy of the project the comparator bench made 9 wrong decisions at tt, both from `signoff sim signoff/hawcol.toml comparator --corner tt` and from `signoff run signoff/hawcol_comp.toml`, which made 9 at each corner.

### Failures met on the way

- The first drawing had the pair as one ABBA row, `drainpositive` on a met1 bar joining the two outer units and `drainnegative` on met2 from the inner ones, and the gates joined likewise on one layer each. It passed DRC and LVS, but the extracted comparator made 18 wrong decisions of 36 at every corner, all with `q` high (`signoff run signoff/hawcol_comp.toml` on that first script, which was not committed). The wiring put 4.6 fF on `drainpositive` and 3.7 fF on `drainnegative`, and at the release the two drains rose 88 mV apart before the input had any effect. The pair is now the cross-quad described above.
- The cross-quad with `drainpositive` crossing on met2 and `drainnegative` on met3, and the release inverter 1.9 um from the left drain drop, still made 6, 3 and 12 wrong decisions at tt, slow_cold and fast_hot. To find out why, a scratch copy of benches/comparator.sp stepped the offset in 0.1 mV steps with swap held, on the extracted netlist with single couplings set to the mean of themselves and their mirror images (not kept). Each 0.01 fF more from `resetgate` on one drain moved the threshold by about 0.25 mV at tt, because `resetgate` falls by the full supply at the release; 0.02 fF more of gate to drain coupling moved it by 0.5 mV, and the drains' totals by 14 mV/fF at tt and 19 mV/fF at fast_hot. The clkb line over the pair on met3 gave `drainpositive` 0.048 fF and `drainnegative` 0.014 fF. The fixes were the height swaps at the axis for both crossings, the clkb line on met2, the release inverter 3.2 um further out with stubs of `resetgate` copied right of the latch (they bring the two drains' `resetgate` coupling to 0.227 and 0.220 fF), the vdda shields beside the drops, and 0.3 um more met2 on `drainnegative`'s stub, which balances the drains' totals. The same scratch bench, on the netlist of `signoff extract signoff/hawcol_comp.toml hawcol_comp` at 88eb083, then put the threshold within 0.25 mV of zero at every corner with swap low and high: -0.05 and +0.05 mV at tt, -0.15 and -0.05 mV at slow_cold, -0.15 and +0.25 mV at fast_hot, against the 0.5 mV of the comparator bench's smallest offsets.
- DRC in KLayout and Magic asked for 1.2 um between a capacitor's bottom plate and other met3 (capm.2b_a) and 1.34 um from the capacitor's edge (capm.11), so the input capacitors sit 5.5 um either side of the axis and 0.6 um above the switch band. The implants of the clock, delay and release pfets were under 0.38 um apart (psdm.1) and now share one implant. Met1 extensions that stopped 15 nm short of a strip's met1 left notches and open dummies, and via pads wider than their met2 left notches; the extensions now overlap and met2 is drawn 0.37 um wide.
