Crossings
=========

The corners of the check are tt, slow_cold and fast_hot. The specification's ranges also allow
crossings of process, supply and temperature that those three do not reach, so each block's
shortest bench was run once at each of them, outside CI, with ``make crossings``. The crossings
are corners of ``signoff/crossings/hawcol_crossings.toml``, which includes the configuration of the
check and adds only the corners.

.. list-table::
   :header-rows: 1
   :widths: 16 12 10 10 52

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Purpose
   * - ss_hot
     - ss, high R and C
     - 1.62 V
     - 125 C
     - slow devices where leakage and noise are largest
   * - ff_low_hot
     - ff, low R and C
     - 1.62 V
     - 125 C
     - fast devices with the least headroom
   * - sf, fs
     - skewed
     - 1.8 V
     - 27 C
     - nfet against pfet, which sets the mirror and second-stage operating points
   * - ss_low_rc
     - ss, low R and C
     - 1.62 V
     - -40 C
     - passives against transistors: the nulling zero and Cf at their low ends
   * - ff_high_rc
     - ff, high R and C
     - 1.98 V
     - 125 C
     - passives against transistors: the other way

Each block has one bench: ``startup`` for the bias, ``stability`` for the amplifier in the core,
``trim`` for the DAC, ``comparator`` for the comparator, ``settling`` (charge transfer of a 0.5 V
step) for the pixel and the column, ``noise`` for the read noise of both modes, and ``transfer``
for the charge-transfer mode with overexposed neighbours. The ``transfer`` bench applies the limits
of the corner of the same temperature: those of tt at 27 C, of slow_cold at -40 C and of
fast_hot above 90 C.

Results
-------

Every figure is in the generated table below, from one run on the schematic. In summary:

- The reference started, the comparator made no wrong decision and the trim range stayed at
  26.5 mV or more (ss_low_rc) at every crossing.
- Both phase margins stayed above 58 deg (the follower at ss_low_rc), and the gain-bandwidth at
  or above 15.4 MHz (ss_hot).
- Charge-transfer settling of the 0.5 V step took 1.00 us at most (ss_hot). At the hot crossings
  the output drifts by 21 to 29 mV/us after settling, which is the selected pixel's own junction
  current at 125 C.
- The read noise of direct integration was 146.7 e at ss_hot and 141.5 e at ff_high_rc, under the
  180 e limit. The table also prints the tt-only stretch bound of 120 e as missed at the three hot
  crossings, because a single-bench run judges every row at the corner it is given; the
  specification sets that bound at tt only.
- The open-loop gain at the 0.5 V reset level falls to 51.6 dB at ff_low_hot and 48.2 dB at fs,
  against the 72 dB budget, because the first stage's lvt mirror loads and short pair lose output
  resistance when hot and fast. The ``inl`` bench at ff_low_hot, run once after an earlier
  crossing run (``signoff sim signoff/crossings/hawcol_crossings.toml inl --corner ff_low_hot``),
  gave 0.131%, inside the 0.5% limit but far above the 0.004% of tt.
- Charge transfer with overexposed neighbours held the 16 mV of ``transfer_error`` at sf (8.2 mV),
  fs (0.9 mV), ss_low_rc (15.0 mV) and ff_low_hot (14.0 mV). At the two hot crossings with the
  high capacitance corner it missed, with 25.0 mV at ss_hot and 44.0 mV at ff_high_rc, and the
  mode's read noise missed its 180 e there too, with 197.6 e and 190.0 e (179.1 e at
  ff_low_hot). Cf 18% above its nominal value reads every value 15% low against the nominal 20 fF,
  the clamp's loss on the brightest pixel adds to it, and kT/C of the larger capacitors with the
  dark current's shot noise sets the noise. Runs of the same configuration at 100 C (``--at
  temp=100``) held ``transfer_error`` at both crossings (7.6 and 7.3 mV) and the read noise at
  ss_hot (178.4 e); ff_high_rc gave 172.8 e already at 105 C. So the datasheet states the mode to 100 C over the
  capacitor spread (doc/notes/transfer_range.md), and the case stands in signoff/pending as
  ``crossing_transfer_hot_high_cap``.
- The lit-neighbour settling deck of earlier runs, in which every pixel's ``prst`` rested at 0 V
  out of reset, left the crossings once the ``transfer`` bench ran there: with ``prst`` at V_ab the
  reset switch drains an overexposed diode before the selects conduct (doc/notes/lit_neighbours.md).

.. include:: crossings_results.rst
