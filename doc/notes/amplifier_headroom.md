# Input pair headroom at fast_hot

With the input pair's body tied to its source and lvt nfet mirror loads, the pair ran at the edge of triode at fast_hot (ff, 1.98 V, 125 C). The lvt pfet needs only 0.45 V of source-gate voltage there, so the tail node sat near 0.95 V, while the mirror loads carried 1.6 times the typical current. The open-loop gain fell to 50 to 57 dB.

The drain headroom of the pair is about 0.5 V plus its threshold minus the gate voltage of the load, whatever the pair's size. The pair's body is now on `vdda`, which raises its threshold by about 0.1 V at fast_hot and only 0.05 V at slow_cold, where the tail keeps 0.27 V. The loads are wide regular nfets (w 30, l 1), whose output resistance is about twice that of the lvt devices. The gain is now 75 dB at tt, 74.6 dB at slow_cold and 68 dB at fast_hot.
