# Comparator design notes

## Kickback through unequal source impedances

The first StrongARM, which had its reset released on the same clock edge that turns on the tail, judged inn higher than inp by more than 5 mV. So 12 of 24 decisions at plus and minus 1 mV and 5 mV were wrong at tt, and each of them followed swap and ignored the offset. The tail rises by about 0.7 V at the clock edge and the drains rise by about 1.5 V during the decision. Both steps couple through the input-pair capacitances into the gates as a common-mode kick. The kick recovers through 1 kOhm on inn and through 300 Ohm on inp, and the 0.5 pF on each side does not equalise that. The resulting difference is tied to the nodes, so exchanging the inputs does not cancel it.

Two changes fixed it. A delay stage (a weak l 2 um pullup on a 130 fF MIM node) now holds the latch and drain resets for 8 ns at fast_hot, 12 ns at tt and 23 ns at slow_cold after the tail turns on, so the tail kick settles before the latch is released. A 10 kOhm res_high_po_0p35 in series with each input gate attenuates the kick that the drains cause during the decision. With both changes, a ramp of 0.1 mV steps trips within 0.1 mV of zero offset at tt, slow_cold and fast_hot, with swap low and with swap high.

## Release delay too short at fast_hot

A release delay built on a 5 um by 5 um capacitor gave a clk-to-q time of 5.2 ns at fast_hot, which leaves under 4 ns of delay. That is too short for the gate kick to settle through the 10 kOhm isolation, and it left a node-tied offset of 0.75 mV. An 8 um by 8 um capacitor gives 8 ns and brings the offset below 0.1 mV.

## Simulator tolerance

The default reltol of 1e-3 allows 0.5 mV of error on a 0.5 V input. At that tolerance decisions on a slow offset ramp were not monotonic, and wrong decisions appeared at up to 0.9 mV. The bench sets reltol to 1e-5 and vntol to 1e-8.

## Leakage at fast_hot

At ff, 1.98 V and 125 C with the gate at the source, a 1 um pfet_01v8 at l 0.15 um and a 1 um pfet_01v8_lvt at l 0.5 um each leak about 206 nA. The same pfet_01v8 at l 0.3 um leaks 0.02 nA, and an nfet_01v8 at l 0.15 um leaks 0.4 nA against 0.04 nA at l 0.3 um. Every device that is off between vdda and vss with clk low has l 0.3 um or more and standard threshold voltage. The lvt input pair sits in series with the standard-vt tail switch (l 0.5 um). The cell leaks 0.66 nA at fast_hot with clk low.
