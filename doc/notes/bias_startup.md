# Reference start-up lock at slow_cold

The first start-up branch of `hawcol_bias` connected the kick transistor from `vbp` to `vbn`. At slow_cold (ss, 1.62 V, -40 C) both the slow supply ramp and the fast power-down release stopped at 0.7 uA instead of 20 uA. The kick transistor, held fully on, tied `vbp` and `vbn` together at about 0.55 V. That level is below the threshold of both the pfet mirror and the nfet diode, so no branch carried current, and `vbn` never rose far enough to turn the start-up inverter off.

The kick transistor now pulls `vbp` to `vss`, so the pfet mirror always conducts while the reference is off. The start-up inverter's pull-down is an nfet_01v8_lvt, so `vbn` at its slow_cold operating level (0.72 V) turns it on firmly. benches/startup.sp covers both release cases at every corner.
