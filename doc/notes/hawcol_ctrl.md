# Trim logic notes

## Hold repair filled the block with delay cells

The first routed run of `hawcol_ctrl` carried 107 timing-repair buffers in a block of about 110 logic cells, and detailed routing took 4.5 minutes. A single `set_clock_uncertainty` of 0.5 ns applied to hold as well as setup, so with the flow's 0.1 ns hold margin every register-to-register path at the fast corner needed more delay than a flip-flop's clock-to-output gives, and the repair added a delay gate to nearly every one. The uncertainty is now split into 0.5 ns for setup and 0.1 ns for hold, which left 30 repair buffers and cut routing to about 35 seconds.

## Pin on the right edge held a routing violation

In the same run one spacing violation on met3, between the `ready` pin on the right edge and a VDD strap, survived 26 of the router's iterations before it cleared. Pins are now placed on the top and bottom edges only (`PLACE_PINS_ARGS`), where they sit on met2, and the router finishes clean after a few iterations.

## Reset held from time zero took effect only at the first clock

In Icarus, an `rst_n` that starts at 0 makes no falling edge, so the asynchronous reset of `always_ff @(posedge clk or negedge rst_n)` acted only at the first rising clock edge and every output was unknown until then. The reset test therefore starts `rst_n` unknown and drives it low before the clock runs, as a power-on reset does, and counts unknown outputs from that point.

## Comparisons in ngspice control blocks

In a `.control` block, `let x = a > b` is read as an output redirect and fails with "ambiguous output redirect". The control scripts use `gt` and `eq` in place of `>` and `=`.
