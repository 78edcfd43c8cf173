Design review
=============

The plan was reviewed before design by reviewers who had only the requirements and the plan. They
worked concrete cases by hand and simulated nothing. A second reading of the plan added three more
cases (R8 to R10). Each finding is listed below with the change it caused and the bench that now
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
       read-noise row cannot be met by sizing the switch or the amplifier.
     - Serious
     - Open. See the read-noise section of the README for the figures from the ``noise`` bench
       and the candidate fixes. The row stays in signoff/pending.
     - ``noise`` bench, term ``reset_e``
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
     - Not built yet: the model is listed in signoff/pending with this rule

The reviewers recomputed and held the wake-up table (87 clocks, 8.7 us), the feedback factor of
1/18, the input-pair and tail headroom at slow_cold, the kT/C terms of 57 e and 66 e, the reset
leakage of 5 pA, the phase cost of the reset-switch pole, the SAR rounding and the CI time.
