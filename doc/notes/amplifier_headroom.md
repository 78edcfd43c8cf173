# Input pair headroom at fast_hot

With the input pair's body tied to its source and lvt nfet mirror loads, the pair ran at the edge of triode at fast_hot (ff, 1.98 V, 125 C). The lvt pfet needs only 0.45 V of source-gate voltage there, so the tail node sat near 0.95 V, while the mirror loads carried 1.6 times the typical current. The open-loop gain fell to 50 to 57 dB.

The drain headroom of the pair is about 0.5 V plus its threshold minus the gate voltage of the load, whatever the pair's size. The pair's body was therefore moved to `vdda`, which raises its threshold by about 0.1 V at fast_hot and only 0.05 V at slow_cold, where the tail keeps 0.27 V. In the amplifier of revision 6242945 the loads were also changed to wide regular nfets (w 30, l 1), whose output resistance is about twice that of the lvt devices, and that amplifier's gain was 75 dB at tt, 74.6 dB at slow_cold and 68 dB at fast_hot, as recorded in this note at that revision.

The noise redesign (doc/notes/amplifier_noise.md) returned to lvt loads, now 24/4, for their low 1/f noise, with the pair at 48/0.8 and its body still on `vdda`. The loads run at 0.20 V of overdrive at tt and leave about 0.15 V of margin across the pair at fast_hot (cells/hawcol_ota.spice). The open-loop gain now misses its budget. The stability bench in the clean-clone `.ci/run` at revision 208583e (core extracted, other blocks schematic) gave these open-loop gains against the budget of 72 dB; at revision c4e05e9 fast_hot read 54.0 and 62.7 dB (doc/notes/stability_bench.md).

| open-loop gain (dB), stability bench, extracted core | tt | slow_cold | fast_hot |
|---|---|---|---|
| at the reset level, 0.5 V (`gain_low_db`) | 60.6 | 66.8 | 58.2 |
| at the top of the swing, 1.3 V (`gain_high_db`) | 61.6 | 66.5 | 65.1 |

The INL row is met at every corner with these gains.
