# Fitting the model's amplifier

## Failure

The first model referred all of the amplifier's noise to its input, took the input-referred spectrum of the follower (the core's amplifier alone, reset closed, ADC capacitor on `out`) as it stood, and closed the loop with the follower's own gain `out` / (`inp` − `col`). Against the transistor `.noise` of the same runs it read the column noise of the reset phase 21%, 27% and 22% high at tt, slow_cold and fast_hot, while the integration phase agreed within 9%. The loop gains taken at the column's pins, v(col) / (v(vref) − v(col)), were no better: above 100 MHz they level off near 0.1, where the input pair's gate capacitance carries `vref` to `col` outside the loop.

## Cause

Three quarters of the reset phase's column noise lies between 10 and 100 MHz, around the follower's crossover, and at fast_hot nearly two thirds of it comes from the second stage, the null resistor and the reset switch, not from the input pair (per-device summary of `.noise` of `col`). In the column the amplifier drives the 0.3 pF of the column through the T-switch besides its own load, so its gain falls faster above the crossover than in the follower alone, and the noise of its output stage is filtered harder. A gain measured into one load does not describe it into another.

## Fix

The amplifier became a Thevenin source: an open-circuit gain with one pole behind an output resistance R_o, with C_L, R_o and the open-circuit gain taken from the follower's output impedance above 200 MHz and its loaded gain. Its noise split into an input part (white and 1/f) and an output part e_o that the loop does not enclose. e_o fitted from the input-referred spectrum through the one-pole gain left the reset phase 10% low at tt, because the real gain keeps the Miller zero's lift near 30 MHz. Fitted instead from the follower's output spectrum through the model's own follower equation, over 10 to 300 MHz, it gives -0.8, +5.5 and -0.3% for the reset phase and -0.6, +6.8 and -5.3% for the integration phase (`model` bench, extracted core, revision 2b548fe).

## The comparator's matched source on `out`

With the comparator's `out` input behind 1 kOhm onto 0.25 pF, the CI run at e00ed0d read the model row at 15.52% at slow_cold against its 15% limit, the integration phase 15.5% high. Above 200 MHz, where R_o and C_L are fitted, that branch's real part (about (wC)^2 R) passes for a conductance at `out`, and the fit gave R_o 1.15 to 1.21 kOhm where the amplifier has about 2 kOhm. The model bench now takes the comparator's input admittance from an AC run of the comparator alone (`comparator` deck), removes it from the measured output impedance before the fit, and adds its capacitance below 100 MHz (`c_comparator_ff`, 238 to 306 fF) to C_L, since in the bands of both phases the 1 kOhm is a few percent of the capacitor's reactance. The row then read 10.02, 12.04 and 11.56% at tt, slow_cold and fast_hot, with R_o 1.68, 1.98 and 1.50 kOhm (`signoff sim signoff/hawcol.toml model --corner CORNER`, core extracted, the revision after e00ed0d). `tests/test_model.py::test_a_series_rc_load_is_taken_off_the_output_fit` checks the subtraction on a known amplifier and load.
