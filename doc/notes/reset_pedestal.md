# Reset pedestal depends on the edge of amp_rst

## Failure

At tt a dark pixel in the frame and readout benches read 12.8 mV above the reset level, while the same read with `amp_rst` from a plain pulse source read 1.5 mV. In the benches with the trim logic, `amp_rst` leaves the logic through a `dac_bridge`, and the size of the pedestal followed the shape of that edge. The core's complement inverter (l 0.5 um, sized for leakage) lagged the buffered edge, so the clamp and the dummy turned on while the series switches of the T-switch were still half on. Their gate coupling pulled the T-switch's middle node down to 0.19 V before its clamp to `vref` turned on, and the column-side switch, still conducting, refilled it from the column. The integrator restores the column through Cf, so the charge taken from the column appears at `out` multiplied by C_col/Cf, about 21.

The injection bench shows the same dependence on the old core at tt: 0.28 mV with `amp_rst` from a 3 ns pulse through the kit buffer, and 8.0 mV with the same pulse passed through an `adc_bridge` and a `dac_bridge` first.

## Fix

The core now derives every reset phase from one local chain of four inverters on `amp_rst` (l 0.35 um, so the power-down leakage stays low). The chain fixes the order of the edges whatever the edge of `amp_rst` looks like. At the release the column-side switch opens first. One stage later the clamp and the half-size dummy turn on, and one stage after that the output-side switch opens. While the middle node is pulled down by gate coupling, the column is already isolated, so the middle node is refilled from `out` and `vref` only. The dummy turns on after the column-side switch has opened, so the charge it takes back is integrated and not absorbed by the follower. When the reset closes, the order reverses: the clamp opens before the output-side switch closes.

## Figures

The pedestal is the step of `out` at the release in a dark read, with a line fitted from T_pre + 0.2 us to the signal sample carried back to the release. The line is read one integrator time constant after the release, because the output trails the leakage ramp by that time. The time constant is where the injected read reaches 63% of its shift over the plain read. Without that correction the leakage ramp at fast_hot (about 27 mV/us) would read as a pedestal of -4.5 mV.

The injection bench was run on the schematic at revision c4e05e9 with `signoff sim signoff/hawcol.toml injection --corner tt,slow_cold,fast_hot --schematic -j 2`.

| injection bench, schematic | tt | slow_cold | fast_hot |
|---|---|---|---|
| `pedestal_signed_mv` | -0.80 | 0.09 | -1.81 |
| `pedestal_settle_mv` (reset sample against the settled ramp) | 0.008 | 0.001 | 0.054 |
| `settle_tau_ns` (63% of the injected shift) | 140 | 148 | 137 |

When this fix was made, at revision c0a45bd, the schematic gave 0.38, 0.89 and 0.08 mV. The dummy switch has since been widened to take back the pedestal of the drawn core (cf_coupling.md), which moves the schematic's figure, and the row judges the extracted core.

In the frame bench at tt, where `amp_rst` comes from the trim logic through its bridge, the same measure gave -0.94 mV on every dark pixel at revision 8371e8b, against +12.8 mV before the change.

## Read timing

With a pedestal under 1 mV, 0.4 us would settle it within 0.1 mV. The reset sample must also wait for the noise charge that the column freezes at the release, which settles with the same time constant of about 0.16 us. At T_pre = 0.4 us the injection bench left 8.2% of an injected charge in the pixel value (7.5 mV of 92 mV at tt). T_pre is now 0.6 us, which leaves 2.3% (2.1 mV of 92 mV at tt), so the 400 to 560 e of frozen reset charge leave under 13 e in the difference. The full-scale pixel value falls from 0.57 V to 0.50 V by `timing.full_scale()`, or 0.55 V with the integrator's lag, as measured in the readout bench.

## Drawn core

On the first extracted core the pedestal was 101 mV at tt, because 1.1 fF of wiring coupled `reset_col` onto `col`. The layout fix and the wider dummy that took back the last 2 mV are in cf_coupling.md.
