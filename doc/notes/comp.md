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
