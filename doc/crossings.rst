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
- The open-loop gain at the 0.5 V reset level read 51.6 dB at ff_low_hot and 48.2 dB at fs. That
  bench read v(out) / (v(vref) - v(col)) with ``vref`` driven, which the common-mode gain and the
  column's leakage move. The gain from ``col`` is given below. The ``inl`` bench at ff_low_hot, run once after an earlier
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

Open-loop gain from ``col``
---------------------------

The stability bench now reads the gain from ``col`` to ``out`` with ``vref`` held, at the reset
level, at 1.3 V and at 0.24 V (doc/notes/stability_bench.md). It was run at every crossing with the
core extracted, at revision dcec15a with the second-stage drive at 81/3 (``signoff sim
signoff/crossings/hawcol_crossings.toml stability --corner ss_hot,ff_low_hot,sf,fs,ss_low_rc,ff_high_rc
-j 3``) and at revision 3b0b46f with the drive at 324/2.5 (the same command with one crossing at a
time). The budget is 72 dB.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 14 14

   * - Crossing
     - gain at 0.24 V, 0.5 V, 1.3 V (dB), dcec15a
     - gain at 0.24 V, 0.5 V, 1.3 V (dB), 3b0b46f
     - follower margin (deg), dcec15a, 3b0b46f
     - common-mode gain (dB), 3b0b46f
   * - ss_hot
     - 52.4, 70.7, 64.4
     - 67.9, 74.0, 68.2
     - 70.4, 64.2
     - 26.3
   * - ff_low_hot
     - 39.6, 62.2, 54.6
     - 63.8, 71.1, 63.3
     - 63.8, 57.6
     - 40.8
   * - sf
     - 63.6, 74.6, 74.3
     - 71.6, 75.6, 75.2
     - 72.1, 65.2
     - 10.3
   * - fs
     - 61.0, 71.6, 71.5
     - 70.3, 74.2, 73.8
     - 70.3, 63.1
     - 24.9
   * - ss_low_rc
     - 67.9, 75.3, 72.0
     - 73.0, 75.9, 73.6
     - 58.0, 50.9
     - 9.9
   * - ff_high_rc
     - 51.5, 69.4, 71.1
     - 67.2, 73.3, 73.7
     - 78.7, 70.9
     - 30.6

At 1.62 V and 125 C (ss_hot, ff_low_hot) the output source has 0.32 V left with ``out`` at 1.3 V
and runs near triode, so the gain at the top of the swing stays under 72 dB with either drive. At
ff_low_hot the reset level also reads 71.1 dB. The integrating margins stayed at 95 deg or more.

.. include:: crossings_results.rst
