# Charge-transfer range at 125 C and the capacitor corners

## Failure

The `transfer` bench meets its 16 mV at tt, slow_cold and fast_hot, but at the crossings of 125 C with the high capacitance corner it misses. With fast_hot's limits (3.77 fC on the brightest pixel, 100 nA on each neighbour, the last read 7.8 us after the release) the worst errors were 25.0 mV at ss_hot and 44.0 mV at ff_high_rc, both on the brightest pixel, against 14.0 mV at ff_low_hot (`signoff sim signoff/crossings/hawcol_crossings.toml transfer --corner ss_hot,ff_low_hot,ff_high_rc -j 3`, revision 4bc99e8, extracted core, outside CI).

## Cause

The row judges each value against the nominal 20 fF, and no gain is taken from the brightest pixel. Cf spans about ±15% over the capacitor corners, so a value carries that share of its charge as error. At 125 C the photodiode's dark current (384 pA) adds 2.65 fC to a pixel between its reference read and a read 7.8 us after the release, and the clamp takes about 0.4 fC from the brightest pixel as it falls towards 0.24 V. At fast_hot Cf is low, every value reads 17% high and the clamp's loss offsets it (4.1 mV on the brightest pixel). With Cf high, every value reads 15% low and the clamp's loss adds to it (122.7 mV read against 166.7 mV at ff_high_rc). A dark pixel read at 7.8 us alone would carry about 15% of 2.65 fC, 20 mV, at the high capacitance corner.

## Outcome

No V_ab or reset switch removes a gain error of Cf, and a shorter read sequence does not remove enough dark charge: windows of 1.8 us would still leave 2.07 fC, 15.6 mV at 15%, before any signal. The mode is therefore stated with a temperature ceiling over the whole capacitor spread. A copy of the deck that applies fast_hot's limits from 60 C up, run at 105 C at ss_hot and ff_high_rc (`--at temp=105`), gave 9.0 mV at both, with 0.44 fC of dark charge on the dark pixel read 5.5 us after the release. Above 105 C the limits of fast_hot hold at the low capacitance corner only. The case is listed in signoff/pending. A gain calibrated for each part would leave the clamp and the dark current as the limits.

# Charge-transfer range at the crossings of 27 C and -40 C, and the mode's read noise when hot

## Failure

`make crossings` at revision ef96ba4 ran the `transfer` bench at every crossing. At 27 C and -40 C the bench applies the limits of tt and slow_cold, and two crossings missed the 16 mV: sf with 50.7 mV on the brightest pixel (6.24 fC at 0.8 nA), and ss_low_rc with 16.2 mV on the brightest pixel (1.95 fC at 0.25 nA). The noise bench at the same crossings gave the mode's read noise as 197.6 e at ss_hot and 190.0 e at ff_high_rc against 180 e.

## Cause

At sf the photodiode is 15.4 fF, against 20.0 fF at tt (`c_pd_ff` of the noise bench at sf), so 6.24 fC takes it about 0.4 V down from `vpix`, well into the reach of the reset switch at V_ab, which returns about 1 fC before the read. At ss_low_rc Cf is 17.0 fF, so every value reads 18% high against the nominal 20 fF, as at fast_hot; slow_cold has the high capacitance corner and reads 15% low. At the hot crossings with high capacitors, kT/C of Cf and of the photodiode (71 e each at ss_hot) and Q_cds with the dark current's shot noise (108 e at the mode's T_cds) add to more than 180 e.

## Fix

The stated range is lowered to what holds at the crossings of the same temperature. In a copy of the deck at sf, 0.7 nA (5.46 fC) gave 24.0 mV and 0.6 nA (4.68 fC) gave 8.2 mV; at ss_low_rc 0.23 nA (1.80 fC) gave 15.0 mV. The bench now uses 0.6 nA at 27 C and 0.23 nA at -40 C, and gives 0.87 mV at tt and 11.80 mV at slow_cold (`signoff sim signoff/hawcol.toml transfer --corner CORNER` at fec380f, one corner at a time; fast_hot unchanged at 14.18 mV).

The temperature ceiling over the capacitor spread is lowered from 105 C to 100 C, because the read noise sets it: `signoff sim signoff/crossings/hawcol_crossings.toml noise --corner ss_hot --at temp=105` gave 180.8 e, `--at temp=100` 178.4 e, and ff_high_rc at 105 C 172.8 e. The bench applies fast_hot's limits above 90 C, and with the same deck at 100 C (`transfer --corner ss_hot --at temp=100`, then ff_high_rc) the worst transfer errors were 7.6 mV at ss_hot and 7.3 mV at ff_high_rc. A range at 27 C over the capacitor spread would be limited by Cf's gain error as at 125 C; the crossings of 27 C keep nominal capacitors, and the datasheet states the ranges at each corner's capacitors.

# The ranges per temperature with vpix raised

The `transfer` bench now exposes every pixel for a stated T_exp, raises `vpix` to 0.7 V and judges the same reads against the nominal gain (one pixel at 1.5 fC, 1.7 fC at 125 C) and against the part's own gain (the brightest at 7 fC at 27 C, 8 fC at -40 C and 6.5 fC at 125 C), doc/notes/transfer_exposure.md. `make crossings` at revision 0bfcf25 ran it at every process and capacitor corner of each temperature, and every transfer row held, ss_hot and ff_high_rc included: the worst own-gain error at 125 C was 8.1 mV at ff_high_rc and the worst nominal-gain error 12.7 mV at ss_low_hot. The read noise of the mode still misses at 125 C with the high capacitance corner (198.5 e at ss_hot, 191.2 e at ff_high_rc) and now at ff_low_hot (181.5 e), and gives at most 179.2 e at 100 C (`signoff sim signoff/crossings/hawcol_crossings.toml noise --corner ss_hot,ff_high_rc,ff_low_hot --at temp=95,100` at 5604438), so the 100 C statement of the read noise stands.
