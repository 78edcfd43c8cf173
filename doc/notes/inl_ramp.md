# Endpoint inside the ramp's start-up lag

The first INL bench reset the amplifier to 0.48 V and ramped the output at 0.2 V/us. The output reached the 0.5 V endpoint 0.2 us after the photocurrent started, while the integrator's tracking lag was still building up with a time constant of about 0.15 us. The lag then showed as a 6.6 mV bend near the low endpoint and an INL of 0.83%.

The bench now resets to 0.45 V and ramps at 75 mV/us, so the lag has settled long before 0.5 V, and the INL reads 0.006% at tt. The ramp carries 22.5 fC, so it still reaches 1.3 V on the 23.7 fF of Cf at the high capacitance corner.

## An empty span read as zero

The endpoint measurement returned an INL of 0% when no sample lay between the two endpoint crossings, for example on a ramp sampled too coarsely. A check that cannot measure must fail, so it now raises when fewer than three samples lie between the endpoints, and a test holds it to that.
