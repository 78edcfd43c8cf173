Design review
=============

The plan was reviewed before design by reviewers who had only the requirements and the plan. They
worked concrete cases by hand and simulated nothing. A second reading of the plan added three more
cases (R8 to R10). When the first circuit showed that the frozen reset noise alone exceeds the
read-noise limit, the double-sampled read was reviewed in the same way, and that round added nine
(R11 to R19). Each finding is listed below with the change it caused and the bench that now
covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 31 20

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The read-noise deck with the reset open has no DC path from ``out`` to ``col``, so the
       amplifier rails and ``.noise`` linearises a saturated circuit. Integrating the integrator's
       1/f² response from 1 Hz also counts noise that a 2 us read never sees.
     - Serious
     - A bench-only noiseless 100 GOhm resistor (``noisy=0``) across Cf holds the operating point,
       the bench fails unless ``out`` sits within 10 mV of the reset level, the output spectrum is
       weighted by :math:`|1 - e^{-j2\pi f t_{int}}|^2`, and each kT/C term is added once.
     - ``noise`` bench (prints the hold resistor, operating point and terms);
       ``tests/test_noise.py::test_window_weight_matches_white_current_on_an_integrator``
   * - R2
     - The column's reset noise, frozen when the reset opens and multiplied by C_col/Cf at the
       output, was left out of the budget.
     - Serious
     - A reset term from ``.noise`` in the follower configuration times the measured C_col; Miller
       capacitor raised to about 3 pF.
     - ``noise`` bench, term ``reset_e``
   * - R3
     - Charge transfer takes the whole select channel charge from Cf (53 mV at tt, 80 mV at
       fast_hot) and lit neighbours leak into the column at 125 C.
     - Serious
     - Direct integration is the main mode: the pixel leaves reset and is selected while the
       amplifier is still in reset, and is sampled before the select opens. Charge transfer is used
       only for settling, with the other pixels in reset.
     - ``frame`` and ``readout`` benches; lit-neighbour leakage at fast_hot is a listed crossing
   * - R4
     - The trim range ignored the comparator offset and had no margin, so a chopped pass clipped at
       slow_cold.
     - Serious
     - Comparator offset budgeted at 10 mV (3 sigma), trim range aimed at 30 mV at slow_cold, one
       fixed DAC unit so code 16 is zero trim, and a ``clip`` flag for an end code in either pass.
       The built comparator pair (9 um² each) reaches about 15 mV at 3 sigma by the kit's mismatch
       model, over its budget. Each pass still stays inside the 31 mV trim range at slow_cold.
     - ``trim`` and ``calibration`` benches; the logic bench drives both end codes
   * - R5
     - Exchanging the comparator inputs does not cancel kickback when the two inputs see different
       loads (1 kOhm and under 0.2 pF against 0.5 pF).
     - Serious
     - A 0.5 pF MIM capacitor on the comparator's reference input.
     - ``comparator`` bench with the 1 kOhm source and 0.5 pF load; ``calibration`` bench
   * - R6
     - Nine interface buffers on ``vdda`` leak 0.1 to 0.15 uA at fast_hot.
     - Minor
     - The buffers run from the logic supply ``vccd``.
     - ``powerdown`` bench measures ``vdda`` alone
   * - R7
     - Pixel full charge is 11 fC from 0.5 V to 0 V, not 9 fC.
     - Minor
     - Settling uses a 0.5 V pixel step.
     - ``settling`` bench prints its step
   * - R8
     - Reset noise on the whole column is close to kT/C_col (238 e at 27 C, 274 e at 125 C), so the
       read-noise row cannot be met by sizing the switch or the amplifier while a read keeps it.
     - Serious
     - Every pixel is read as the signal sample minus the reset sample of ``out``, which cancels the
       charge frozen on the column. The frozen term is still printed (``reset_e``), not added.
     - ``noise`` bench, terms ``q_cds_e`` and ``reset_e``; ``injection`` bench
   * - R9
     - Nothing defined the return to power-down: ``wake`` read as a start pulse leaves the column
       powered between frames, and read as a level a short pulse aborts calibration.
     - Serious
     - ``wake`` is a level held through the frame. Its fall, in any state, clears ``ready`` and
       asserts ``pd``.
     - Logic bench lowers ``wake`` in every phase and after ``ready``, then wakes again
   * - R10
     - Comparing total read noise lets the model pass with amplifier noise 40% wrong, because both
       totals carry the same calculated kT/C terms.
     - Serious
     - The model row compares the integrated output noise of the reset and integration spectra
       separately, without the kT/C terms, and reports the larger error.
     - ``model_noise`` row (``model`` bench, every corner); the test
       ``test_a_model_40_percent_low_on_one_term_fails_even_where_totals_agree``; the planted fault
       ``ota_null_resistor_long``, where the reset phase agrees within 4% and the integration phase
       is 40% low at fast_hot

   * - R11
     - The column-leakage budget had no means behind it. 0.2 nA of column junction leakage over a
       2 us read on the 16.9 fF of Cf at fast_hot is 23.7 mV, and the difference of two samples
       cannot remove charge that arrives between them. Its shot noise over 2 us is 82 e.
     - Serious
     - T_cds is 1 us, and the select drains on the column are shared by pixel pairs. The shot noise
       of the junction currents is part of Q_cds through ``.noise``.
     - ``readout`` row at fast_hot; ``noise`` bench at fast_hot
   * - R12
     - Photocurrent before the reset sample eats the swing. Under steady light at full scale the
       wait for a 12.8 mV pedestal to settle puts the signal sample at 1.60 V at tt and clips it on
       a 1.62 V supply at slow_cold. No row saw it, because lit pixels were pulses between samples.
     - Serious
     - Pedestal budget 2 mV, which would allow a T_pre of 0.4 us. T_pre is 0.6 us, because the
       charge frozen on the column at the release settles with the integrator's time constant.
       Full scale is 0.8 V × T_cds / (T_pre + T_cds), 0.50 V. Lit readout pixels see steady
       light, and the brightest reaches 1.3 V at the signal sample at every corner.
     - ``readout`` row at every corner; ``pedestal`` row; ``inl`` row
   * - R13
     - The read-noise figure dropped a term that the estimate names: the frozen reset charge is
       cancelled only by a subtraction that the column ADC performs outside the IP.
     - Serious
     - The two samples and their timing are part of the IP's interface and are stated with the
       ports. The reset term is printed beside the total, and a transient bench injects a known
       charge onto the column at the release to show that it moves each sample but not their
       difference.
     - ``injection`` rows; ``noise`` bench term ``reset_e``
   * - R14
     - The integrator's loop-gain bench had no controlled operating point. At fast_hot 0.54 nA
       through the 1 GOhm hold resistor put ``out`` at 1.04 V, and above about 2.5 GOhm the output
       rails, so a stale margin could be printed.
     - Serious
     - The stability bench measures the loops at the core's pins, returns the measured column
       leakage with a noiseless source, and prints no margin unless ``out`` sits within 10 mV of
       its target at the reset level and at the top of the swing.
     - ``stability`` bench at fast_hot
   * - R15
     - The pair's gate capacitance bridges ``vref`` to ``col``, so the loop-gain formula reads the
       integrator's margin a few degrees high (about 7 deg for a 0.1 pF gate).
     - Minor
     - The stability bench says so beside the formula. The core's own row is the follower's, where
       the error is small.
     - ``stability`` and ``core_loop`` benches
   * - R16
     - Noise outside the breakdown: the column ADC's own sampling noise (about 16 e for two samples
       on 0.5 pF) and the 1 kOhm reference source (about 19 e at tt).
     - Minor
     - The ADC's sampling noise lies outside the IP and is stated, not added. The reference source
       is inside the ``.noise`` run.
     - ``noise`` bench; README, read noise
   * - R17
     - The CDS weighting repeats every 1/T_cds, so at 20 points a decade the white-noise integral
       reads 7% low.
     - Minor
     - The noise sweep uses 200 points a decade.
     - ``noise`` bench; ``tests/test_noise.py``
   * - R18
     - With one dummy at each end of an ABBA row the A and B fingers of the input pair sit at
       different distances from the active edge.
     - Minor
     - Two dummy fingers at each end of every row of the pair.
     - ``layout/hawcol_core.py``; DRC and LVS of ``signoff/hawcol_core.toml``
   * - R19
     - The 3 pF Miller capacitor is about 1,500 um², not most of the 0.015 mm² core budget.
     - Minor
     - The core's area is reported from its drawn layout.
     - Figure ``hawcol_core.area_um2`` of ``signoff/hawcol_core.toml``

The reviewers recomputed and held the wake-up table (87 clocks, 8.7 us), the feedback factor of
1/18, the input-pair and tail headroom at slow_cold, the kT/C terms of 57 e and 66 e, the reset
leakage of 5 pA, the phase cost of the reset-switch pole, the SAR rounding and the CI time.

The review of the double-sampled read recomputed and held the read-noise totals of 114 e at tt and
144 e at fast_hot from a Q_cds of 80 and 110 e, the split of Q_cds between white and 1/f noise at a
noise gain of 18, the weighting formula for the stationary output noise, the residual-offset budget
of 1 LSB + 1 mV, the trim range, wake-up, phase margins, settling and active current.
