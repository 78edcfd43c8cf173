# Fitting the model's amplifier

## Failure

The first model referred all of the amplifier's noise to its input, took the input-referred spectrum of the follower (the core's amplifier alone, reset closed, ADC capacitor on `out`) as it stood, and closed the loop with the follower's own gain `out` / (`inp` − `col`). Against the transistor `.noise` of the same runs it read the column noise of the reset phase 21%, 27% and 22% high at tt, slow_cold and fast_hot, while the integration phase agreed within 9%. The loop gains taken at the column's pins, v(col) / (v(vref) − v(col)), were no better: above 100 MHz they level off near 0.1, where the input pair's gate capacitance carries `vref` to `col` outside the loop.

## Cause

Three quarters of the reset phase's column noise lies between 10 and 100 MHz, around the follower's crossover, and at fast_hot nearly two thirds of it comes from the second stage, the null resistor and the reset switch, not from the input pair (per-device summary of `.noise` of `col`). In the column the amplifier drives the 0.3 pF of the column through the T-switch besides its own load, so its gain falls faster above the crossover than in the follower alone, and the noise of its output stage is filtered harder. A gain measured into one load does not describe it into another.

## Fix

The amplifier became a Thevenin source: an open-circuit gain with one pole behind an output resistance R_o, with C_L, R_o and the open-circuit gain taken from the follower's output impedance above 200 MHz and its loaded gain. Its noise split into an input part (white and 1/f) and an output part e_o that the loop does not enclose. e_o fitted from the input-referred spectrum through the one-pole gain left the reset phase 10% low at tt, because the real gain keeps the Miller zero's lift near 30 MHz. Fitted instead from the follower's output spectrum through the model's own follower equation, over 10 to 300 MHz, it gives -0.8, +5.5 and -0.3% for the reset phase and -0.6, +6.8 and -5.3% for the integration phase (`model` bench, extracted core, revision 2b548fe).
