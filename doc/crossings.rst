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
for the charge-transfer mode with overexposed neighbours. The ``transfer`` bench applies the mode's limits of the temperature: those of 27 C from 0 to
70 C, of -40 C below 0 C and of 125 C above 70 C. Because the datasheet states the mode's ranges
over every process and capacitor corner of a temperature, it also runs at ss_high_room,
ss_low_room, ff_high_room and ff_low_room (27 C, ss at 1.62 V and ff at 1.98 V, high and low R and
C), ff_low_cold and ff_high_cold (-40 C, 1.98 V) and ss_low_hot (125 C, 1.62 V).

Results
-------

Every figure is in the generated table below, from one run of ``make crossings`` at revision
966153d, whose circuits and layouts are those of the CI run at c6dce26, with the core, the
comparator and the pixel pairs extracted from their layouts. In summary:

- The reference started, the comparator made no wrong decision and the trim range stayed at
  34.9 mV or more at every crossing, with the quarter-step cell's shift between 0.226 and 0.233
  of a step.
- The follower's margin stayed at 49.3 deg or more (ss_low_rc; 48.1 deg with the generic core
  drawing), the integrating margin at 96 deg or more.
- Charge-transfer settling of the 0.5 V step took 1.00 us at most (ff_low_hot).
- The read noise of direct integration was at most 138.1 e (ss_hot), under the 180 e limit. The
  table also prints the tt-only stretch bound of 120 e as missed at the three hot crossings,
  because a single-bench run judges every row at the corner it is given; the specification sets
  that bound at tt only.
- The charge-transfer read noise missed its 180 e at ss_hot with 184.4 e (186.2 e with the generic
  core drawing and schematic pixels at revision 0c1023c, 198.5 e with the amplifier of 7cff101),
  from kT/C of the larger capacitors at the high capacitance corner and the dark current's shot
  noise. ff_high_rc and ff_low_hot give 176.2 and 169.1 e. ``signoff sim
  signoff/crossings/hawcol_crossings.toml noise --corner ss_hot --at temp=100`` at revision 966153d
  gave 164.0 e, so the datasheet's statement of the mode's read noise to 100 C over every corner
  stands, and the ss_hot case stays in signoff/pending as ``crossing_transfer_hot_read_noise``.
- The ``transfer`` bench held every one of its rows at all 13 of its crossings: the error against
  the nominal gain at most 14.5 mV (ff_low_cold), the error against the part's own gain at most
  8.5 mV (ff_high_rc), the clamp's loss at most 2.52%, the top of the range at most 340 mV of first
  difference (ff_low_hot) and the eclipse pixel at least 1051 mV (ff_high_cold).

The run before, at revision 0c1023c with the circuits of 4276048, had the core of the generic
drawing extracted and the comparator and pixels schematic.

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
