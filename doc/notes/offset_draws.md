# Offset draws bench

## Mismatch draws follow the netlist order

ngspice draws each device's mismatch as it expands the netlist, so one seed gives another circuit when the instances come in another order. A MIM capacitor placed before the comparator takes draws too. With the same seed at tt, the comparator's decision turned at +5 mV with the ADC capacitor placed before it and at -5 mV without it. The bench therefore puts the comparator first in both of its decks, and it prints the threshold shift (delvto) of the two input devices in each deck and fails when they differ. The core's draws come after the comparator's, at places that the comparator deck gives only to its kit buffers and its load.

## Search against a staircase

A staircase of 50 decisions at 1 mV steps, clocked at 10 MHz, took about 18 s a draw with the comparator alone and about 5 minutes with the extracted core in the same transient. The bench instead runs a successive-approximation search of seven decisions, each a transient from the operating point at its input level, which takes about 3 s. On four draws of the record that make records-offset wrote at 7866498 (fast_hot samples 25, 54 and 55 and tt sample 5, with offsets from -2 to 24 mV) a clocked staircase of 12 decisions at 1 mV steps around the search's result turned at the same step as the search.
