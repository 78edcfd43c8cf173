# Charge-transfer range at 125 C and the capacitor corners

## Failure

The `transfer` bench meets its 16 mV at tt, slow_cold and fast_hot, but at the crossings of 125 C with the high capacitance corner it misses. With fast_hot's limits (3.77 fC on the brightest pixel, 100 nA on each neighbour, the last read 7.8 us after the release) the worst errors were 25.0 mV at ss_hot and 44.0 mV at ff_high_rc, both on the brightest pixel, against 14.0 mV at ff_low_hot (`signoff sim signoff/crossings/hawcol_crossings.toml transfer --corner ss_hot,ff_low_hot,ff_high_rc -j 3`, revision 4bc99e8, extracted core, outside CI).

## Cause

The row judges each value against the nominal 20 fF, and no gain is taken from the brightest pixel. Cf spans about ±15% over the capacitor corners, so a value carries that share of its charge as error. At 125 C the photodiode's dark current (384 pA) adds 2.65 fC to a pixel between its reference read and a read 7.8 us after the release, and the clamp takes about 0.4 fC from the brightest pixel as it falls towards 0.24 V. At fast_hot Cf is low, every value reads 17% high and the clamp's loss offsets it (4.1 mV on the brightest pixel). With Cf high, every value reads 15% low and the clamp's loss adds to it (122.7 mV read against 166.7 mV at ff_high_rc). A dark pixel read at 7.8 us alone would carry about 15% of 2.65 fC, 20 mV, at the high capacitance corner.

## Outcome

No V_ab or reset switch removes a gain error of Cf, and a shorter read sequence does not remove enough dark charge: windows of 1.8 us would still leave 2.07 fC, 15.6 mV at 15%, before any signal. The mode is therefore stated with a temperature ceiling over the whole capacitor spread. A copy of the deck that applies fast_hot's limits from 60 C up, run at 105 C at ss_hot and ff_high_rc (`--at temp=105`), gave 9.0 mV at both, with 0.44 fC of dark charge on the dark pixel read 5.5 us after the release. Above 105 C the limits of fast_hot hold at the low capacitance corner only. The case is listed in signoff/pending. A gain calibrated for each part would leave the clamp and the dark current as the limits.
