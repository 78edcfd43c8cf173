Crossings
=========

The corners of the check are tt, slow_cold and fast_hot. The specification's ranges also allow
crossings of process, supply and temperature that those three do not reach, so each block's
shortest bench was run once at each of them, outside CI, with ``make crossings``. The crossings
are corners of ``signoff/crossings/hawcol_crossings.toml``, which includes the configuration of the
check and adds the lit-neighbour bench.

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
``trim`` for the DAC, ``comparator`` for the comparator, ``settling`` (charge transfer) for the
pixel and the column, and ``noise`` for the read noise. Charge transfer with lit neighbours runs at
fast_hot in ``settling_lit``, where every pixel leaves reset and is discharged near 0 V before
pixel 0 is selected.

Results
-------

Every figure is in the generated table below, from one run on the schematic. In summary:

- The reference started, the comparator made no wrong decision and the trim range stayed at
  29.5 mV or more (ss_low_rc) at every crossing.
- Both phase margins stayed above 62 deg, and the gain-bandwidth at or above 16.4 MHz (ss_hot).
- Charge-transfer settling took 0.88 us at most. At the hot crossings the output drifts by 20 to
  28 mV/us after settling, which is the selected pixel's own junction current at 125 C.
- The read noise was 146 e at ss_hot and 141 e at ff_high_rc, under the 180 e limit. The table
  also prints the tt-only stretch bound of 120 e as missed at the hot crossings, because a
  single-bench run judges every row at the corner it is given.
- The open-loop gain at the 0.5 V reset level falls to 47.7 dB at ff_low_hot and 51.2 dB at fs,
  against the 72 dB budget, because the first stage's lvt mirror loads and short pair lose output
  resistance when hot and fast. The ``inl`` bench at ff_low_hot, run once after the crossings on
  the same revision (``signoff sim signoff/crossings/hawcol_crossings.toml inl --corner
  ff_low_hot``), gave 0.131%, inside the 0.5% limit but far above the 0.004% of tt.
- Charge transfer with lit neighbours at fast_hot settled in 1.70 us but then drifted by
  48.7 mV/us. Fifteen unselected pixels whose diodes sit near 0 V leak through their select
  switches into the column at 125 C, about 0.8 nA in all. Over a 1 us T_cds that is about 49 mV of
  error, against the 16 mV of the readout row. Direct integration, the main mode, reads with the
  other pixels held in reset, so no row of the specification uses this case. Three attempts in the
  pixel were recorded afterwards (doc/notes/lit_neighbours.md): the exposed diodes end 20 to 37 mV
  below ground, so their off select switches conduct, and neither a longer select nor two select
  switches in series brought the drift under 42 mV/us. It stands in signoff/pending as
  ``crossing_lit_neighbours``, out of reach inside the IP.

.. include:: crossings_results.rst
