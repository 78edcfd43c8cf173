# Bench photodiode in forward bias

## Failure

A transient stops with "timestep too small" once a bench photodiode (sky130_fd_pr__diode_pw2nd_05v5, 18.1 um2 and 17.02 um) is forward-biased by about 0.1 V. A deck of the diode alone with 10 nA of photocurrent stopped with the diode node at about -0.1 V at tt, slow_cold and fast_hot. The same deck stopped at the same point with `method=gear`, with `chgtol=1e-12`, with `trtol=20` and with a 10 ns largest step, so no option of the simulator reaches past it.

## Cause

The kit gives the sidewall a built-in potential (php) of 0.2 V, and ngspice switches the sidewall's depletion charge to its linear extension above fc·php of forward bias, 0.1 V. In that branch ngspice-45 (src/spicelib/devices/dio/dioload.c) adds the constant term czeroSW·F1 with the bottom wall's F1 in place of the sidewall's, so the junction charge steps at 0.1 V by czeroSW·(F1 − F1SW). For the bench diode that is about 0.13 fC at fast_hot (0.53 fF of sidewall, F1 of 0.35 V against F1SW of 0.10 V). A voltage ramp of 1 V/us across the diode passes the point with current spikes of about 0.3 uA on 1 ns steps, the signature of a step of charge. A node fed by a current source has no solution across such a step within one time step unless the source delivers the whole 0.13 fC in that step. A shorter step only makes that harder, so the run ends at the step floor.

## What was done

The photodiode stays the kit's diode with its geometry. The cause lies in the deck's forward path, and the benches keep every photodiode either above the step or fed hard enough to cross it.

- The forward path is the pixel's reset switch with `prst` at V_ab (doc/notes/lit_neighbours.md). It takes an overexposed diode's current above the step in the charge-transfer bench, where each neighbour carries the datasheet's largest overflow current. The clamped neighbours sit at -0.072 V at slow_cold with 20 nA and above -0.05 V at tt and fast_hot with 100 nA, and the datasheet's overflow limit at slow_cold is set by this margin.
- The overexposure bench drives a diode at a hundred times the full-scale current, 1.1 to 1.3 uA. There the clamp cannot hold the diode, which falls with the column to -0.23 V at slow_cold. The diode node falls with the column, so only its share of the discharge, about 80 nA, feeds the step, which then needs about 2 ns. With the default largest step of 2 ns the run crossed the step at the three corners but stopped there at the ss_hot crossing. The deck lets the step grow to 10 ns, which crossed it at ss_hot and left the figures at the three corners within 0.002 mV of the 2 ns runs (0.329, 0.351 and 3.219 mV).
- A bench whose photocurrent rises slowly into forward bias (about 10 nA, which needs 13 ns at the step) stops. The earlier lit-neighbour trial met this, and worked around it with a copy of the diode whose sidewall potential was raised to 0.73 V. No bench uses such a copy.

## Gear integration in the overexposure bench

With the amplifier of revision 8bc797e (larger tail current and Miller capacitor) the overexposure bench stopped at the step at slow_cold, 15.2 us into the run, with the overexposed diode at about -0.1 V while the column fell at about 3 V/us. Trial copies of the deck at slow_cold with largest steps of 4, 7, 15, 20 and 40 ns stopped at the same point. A copy with `.option method=gear` and the 10 ns step ran through and gave a recovery error of 0.314 mV. The deck now integrates with gear. At tt and fast_hot the recovery error moved from 0.322 to 0.319 mV and from 3.292 to 3.287 mV against the trapezoidal runs of the same circuit (`signoff sim signoff/hawcol.toml overexposure --corner CORNER`, core extracted, revision after 8bc797e with the Miller capacitor at 4.0 pF).
