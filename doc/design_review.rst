Design review
=============

The plan was reviewed before design from the requirements and the plan alone. Its cases were
worked by calculation with the kit's model parameters, and nothing was simulated. A second reading
of the plan added three more cases (R8 to R10). When the first circuit showed that the frozen reset
noise alone exceeds the read-noise limit, the double-sampled read was reviewed in the same way,
from the requirements, the revised plan and the first circuit's figures, and that round added nine
(R11 to R19). With every row met on the extracted core, the landed design (netlists, layout, model,
tests and notes) was reviewed a third time, by calculation and with trial runs,
and that round added five (R20 to R24). The cases that the same round found in the landed design
itself are R25 to R30. Their figures come from the runs that each row names, the mutations of R29
were applied and tested by ``tests/mutations.py`` (``make mutations``), and the documents of R30
were compared with the runs that they quote. A fourth review of the landed design, reading netlists
and waveforms with trial runs, found the charge-transfer mode, the gain bench, the tests and the
documents short of what the datasheet offers, and added R31 to R40. The same round's review of the
revised plan added R41 to R43, on the calibration's centring and the read-noise aims. A review of the first
drawing of the core and of the plan for drawing every analog block added R44 to R53, on the layout
of the core, the comparator and the pixel pair. Each finding is listed below
with the change it caused
and the bench, test or run that now covers it.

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

   * - R20
     - Charge transfer carries the switch charges again. A dark pixel read by charge transfer gets
       the select's channel and overlap charge (0.9 fC, 53 mV at tt and 80 mV at fast_hot), 10 to
       20 mV from the pixel reset's release and up to 8 mV from ``vpix`` against ``vref`` plus the
       residual offset. Scaling by the brightest pixel cannot remove an error on a dark one.
     - Serious
     - Each charge-transfer value is the first difference minus a reference read of the same pixel,
       reset, released and read again with the same sequence. The reference also cancels the column
       leakage over T_cds, and its noise cost is budgeted (about 145 e at tt, 170 e at fast_hot).
     - ``transfer_error`` row (bench ``transfer``), judged against the metered charge over the
       nominal 20 fF; ``transfer_read_noise`` row of the ``noise`` bench
   * - R21
     - At 125 C the anti-blooming clamp eats the range. With about 97 mV a decade of subthreshold
       slope, a clamp that carries 10 nA at +0.05 V passes about 27 pA at 0.25 to 0.3 V, so the
       linear range is 4 to 5 fC. The diode's 0.4 nA of dark current fills a dark pixel in about
       10 us, a hundredfold overflow lets twelve neighbours' selects leak 0.5 to 0.8 nA, and a gain
       taken from the brightest pixel hides the charge that the clamp steals.
     - Serious
     - The datasheet states for each corner the mode's linear range, its largest overflow and its
       longest time from release to last read, and the row runs at those limits with its gain fixed
       at the nominal 20 fF. A reset switch of lower threshold than the select is named beside V_ab.
     - ``transfer_error`` row at every corner
   * - R22
     - The transfer's settling did not fit in T_cds. The extracted core settles from the select
       edge in 0.88 to 0.92 us, so with the select 0.1 to 0.2 us after the reset sample slow_cold
       misses 1 mV at the signal sample by 1 to 2 mV.
     - Serious
     - The select edge is a fixed delay after the reset sample, given in the datasheet's timing
       table (0.1 us, with T_cds 1.1 us in this mode, ``python/hawcol/timing.py``), which leaves the
       transfer 1.0 us to settle within 1 mV. A T_cds of 1.5 us missed the mode's read-noise limit at
       fast_hot (185.1 e), because the shot noise of the column's leakage grows with it.
     - ``transfer_error`` row, whose error includes the unsettled part; ``transfer_read_noise``
       row (178.0 e at fast_hot)
   * - R23
     - The pixel pair's configuration could not judge its row. Its settling deck builds the whole
       column, so with only the pair listed the run misses the core's and the comparator's
       subcircuits, or simulates them without their wire loads.
     - Serious
     - The pair's configuration lists all three drawn leaves with their layouts, and its one row
       names the pair.
     - ``signoff run`` on signoff/hawcol_pixel_pair.toml, which judges the row with the pair, the
       core and the comparator extracted: 0.864, 0.872 and 0.895 us in the CI run at c6dce26
   * - R24
     - The CI budget had nothing behind it. The landed run took 37 to 46 minutes, the calibration
       about 36 of them, before two more configurations and a full-column row at three corners.
     - Serious
     - Each calibration run ends at ``ready`` plus its residual window, saves only the nodes
       that it measures, steps at most 20 ns with the KLU solver and runs on a column top whose
       pixels all rest in reset. Its 90 runs now take about 20 s each.
     - The CI time of a clean clone, recorded in the README against 30 minutes, with the time of
       each configuration that ``make test`` prints: 986 s at revision c6dce26 with all four
       configurations, of which signoff/hawcol.toml took 923 s and the three drawn blocks' own
       configurations 49 s
   * - R25
     - Charge transfer fails with lit neighbours at tt as well as at fast_hot once the light stays
       on through the read. In a trial on the schematic, 10 nA on the neighbours took their diodes
       to -0.34 V, turned on their off selects and drove ``out`` to the supply within about 1.5 us
       at tt. The crossing bench, whose light went off before the read, never reached that point.
     - Serious
     - The pixel's own reset switch is the anti-blooming drain: ``prst`` of a pixel out of reset
       rests at the row driver's low rail V_ab (0.4 V), driven through kit buffers. Charge transfer
       is a verified read mode with a per-read reference (R20).
     - ``transfer_error`` row (bench ``transfer``) at every corner, with the light on through the
       read
   * - R26
     - Nothing read a pixel after an overexposed one in direct integration. A pixel a hundred times
       over full scale clips ``out`` and takes the column off its virtual ground, and the next
       pixel's read was never checked.
     - Serious
     - A bench reads an overexposed pixel and then a normal one, whose error must stay within the
       readout limit.
     - ``overexposure_recovery`` row (bench ``overexposure``) at every corner
   * - R27
     - ngspice's BSIM4 gives the transistors' junction leakage no shot noise, while the kit diode's
       leakage has it, so ``.noise`` leaves out the shot noise of the leakage of the selects and the
       T-switch on the column. The part of Q_reset still unsettled at the reset sample (about 2% of
       it at T_pre 0.6 us) was not counted either.
     - Serious
     - The noise bench adds the shot noise of the measured transistor-junction leakage on the
       column as a noise current, and the unsettled part of Q_reset, so the estimate stays an upper
       one.
     - ``noise`` bench, its junction-shot and unsettled-reset terms, in the ``read_noise`` and
       ``transfer_read_noise`` rows
   * - R28
     - The calibration leaves more than the ideal search. The model's two-pass search over 200
       mismatch draws a corner leaves at most about one trim step, while the transistor runs left
       1.6 to 2.4 steps, and the residual misses its budget of 1 LSB + 1 mV at tt and slow_cold
       (3.26 and 4.2 mV in the CI run at eea2d31).
     - Serious
     - The calibration bench prints each sample's two pass codes, the code that an ideal search
       would choose and each comparison's level and decision. The excess came from the
       comparator's weak decisions at the bench's default reltol of 1e-3, where integration error
       that does not reverse with the exchange of the inputs decided them. The bench runs at
       reltol 1e-4, and the cosimulation wrapper holds each input of the logic at its last known
       level. The 30 samples now leave at most 1.73, 1.63 and 2.71 mV (CI run at 208583e), inside the budget, with the
       search's own bias of up to one step left as designed and +0.7 mV of kickback at fast_hot.
     - ``calibration`` bench and its per-sample trace at every corner (``offset_residual`` row);
       ``doc/notes/calibration_residual.md``
   * - R29
     - Slips survived the tests. A set of mutations of the model, the measurements and the decks
       passed all 151 tests of the landed design.
     - Serious
     - Each listed mutation now fails a test, with literal answers where a formula is tested:
       Cf 20 fF on C_col 300 fF is a noise gain of 16, and a passive column with
       e_o² = 4kT·R_o integrates to kT/C_col in the reset phase and to
       kT/(C_L + Cf·C_col/(Cf + C_col)) in the integration phase. The range of the trim DAC moved
       from the deck to ``python/hawcol/trim.py``, so that it can be tested.
     - The mutation table below; ``make mutations``
   * - R30
     - The documents did not match their runs. The open-loop gain was quoted at slow_cold only, as
       if at the reset level; the noise contributors were called nearly all thermal; notes held
       tables without the run that made them, and one described loads no longer in the netlist; the
       unmet residual-offset budget was not listed; the records did not name their generator; and
       the model copied the 1 kOhm of ``vref``'s source instead of measuring it.
     - Minor
     - The README opens with the block diagram and the results. The open-loop gain at both ends of
       the swing at every corner and the measured contributor shares are quoted with their runs.
       Every table in the notes names its revision and command or is rerun. The records' first
       line names the generator, command and revision. The model bench measures the source of
       ``vref``, and each text replacement in a deck must happen exactly once.
     - Stability and noise benches of the CI run at 208583e, which the README and datasheet
       quote; ``tests/test_sweep_records.py`` and
       ``tests/test_records.py``; ``tests/test_column_decks.py::test_replacement_in_a_deck_must_happen_once``
   * - R31
     - The first pixel read by charge transfer had no exposure of its own. The global release came
       0.2 us before the first window, so pixel 0 was exposed for 0.9 us, as long as its reference,
       and read zero whatever its light: at 0.6 nA it read 0.62 mV where pixel 3 read 206.5 mV, and
       the row called it correct. Pixels 0 and 2 of the bench were dark.
     - Serious
     - The mode has an exposure T_exp from the global release to the first select edge, and the
       datasheet states the read skew. Every pixel of the bench is lit, pixels 0 and 3 at the top
       of the range, and each light follows from the charge that its pixel must collect by its own
       select edge.
     - ``transfer_error``, ``transfer_own_gain_error`` and ``transfer_range`` rows (bench
       ``transfer``) at every corner; ``test_transfer.py::test_values_follow_the_collected_charge``
   * - R32
     - A full column could not be read hot, and the bench could not show it. Its last read came
       7.8 us after the release, while the sixteenth first read of a column comes about 35 us after
       the first, and 384 pA of dark current over 35 us at 125 C is 13 fC.
     - Serious
     - The bench reads pixel 3 in the sixteenth window, 40.5 us after the release, up to 70 C. Above
       70 C it reads four pixels in consecutive windows after 1.5 us of exposure, and the datasheet
       states the full column to 70 C and, above it, how many pixels keep their dark charge under a
       tenth of the range. The bench prints the dark charge of its last pixel.
     - ``transfer`` bench at every corner and at 70, 85 and 100 C (``--at temp``), datasheet
       (Charge transfer); doc/notes/transfer_exposure.md
   * - R33
     - A pixel far above the range read black. Its first read and its reference both clip ``out``,
       and the two differences cancel: 10, 30 and 100 nA read 57.5, -0.06 and 0.01 mV at tt. No
       bench read such a pixel in this mode.
     - Serious
     - The datasheet gives the imager a saturation rule, a first difference above 0.5 V reads full
       scale. The bench reads an overexposed neighbour at the largest overflow current stated at
       its temperature, first read and reference.
     - ``eclipse`` row (its first difference at least 500 mV) and ``saturation_threshold`` row
       (the top of the range at most 500 mV) at every corner
   * - R34
     - The stated ranges held only at their own capacitor corners. ss with high R and C at 27 C read
       31.9 mV at the tt range, all of it Cf's gain error, and ff with low R and C at -40 C read
       16.35 mV. At fast_hot the clamp's loss (0.548 fC of 3.77 fC) hid Cf's error, and 3.00 of
       those 3.77 fC were dark charge.
     - Serious
     - ``vpix`` is 0.7 V in this mode, which gives the diode about 0.4 V of swing. The ranges are
       stated per temperature over every process and capacitor corner of it, against the nominal
       gain (``transfer_error``, the pixel at 1.5 fC) and against the part's own gain from the pixel
       at half of the range (``transfer_own_gain_error``, 7 fC at 27 C), with the clamp's loss
       printed apart as a linearity figure.
     - ``transfer`` bench at every corner, and ``make crossings`` at the process and capacitor
       corners of each temperature (doc/crossings_results.rst)
   * - R35
     - The stability bench read A_p/(1 - beta A_cm) as the open-loop gain. Driving ``vref`` and
       dividing by v(vref) - v(col) reproduced every printed figure, and beta moved from 0.62 to
       0.39 with the low-threshold reset switch, the unexplained 4 dB at fast_hot.
     - Serious
     - The bench reads |v(out)/v(col)| with ``vref`` held and a current into ``col``, at 0.5 V,
       1.3 V and 0.24 V, and prints the common-mode gain apart. The second stage's drive is 324/2.5,
       and the gain holds 72 dB from 0.44 V to 1.3 V at every corner. At 0.24 V it gives 64.9 dB at
       fast_hot, and the budget stays unmet after the attempts of doc/notes/amplifier_headroom.md.
     - ``stability`` bench at every corner and crossing; signoff/pending
       (``budget_open_loop_gain``)
   * - R36
     - Raising ``vpix`` takes ``out`` below the budgeted gain range, to about 0.27 V in a dark read,
       where the drive device at fast_hot sits at the edge of triode and the gain error differs
       between the two reads.
     - Serious
     - The gain is measured at 0.24 V, and the charge-transfer rows are met at every corner and
       crossing with ``vpix`` at 0.7 V, because the reference read shares most of the error. A
       ``vpix`` that kept the dark level above 0.44 V would leave too little swing for 6 fC.
     - ``stability`` bench (``gain_bottom_db``); ``transfer`` bench at every corner and crossing
   * - R37
     - The eclipse pixel could exceed the stated overflow current. A hundred times the range over a
       short exposure is 120 nA at 5 us, above the 20 nA that the kit diode's model allows at -40 C.
     - Serious
     - The eclipse pixel carries the largest overflow current stated at its temperature (100 nA,
       or 20 nA at -40 C), and the datasheet states the shortest T_exp against it.
     - ``eclipse`` row; datasheet (Charge transfer)
   * - R38
     - The dark charge's shot noise over an exposure had no place in the datasheet, although at
       125 C 2.65 fC of dark charge carries 129 e.
     - Minor
     - The datasheet states it beside the read noise, not in it, at the longest T_exp of each
       temperature.
     - Datasheet (Charge transfer), from the dark charge that the ``transfer`` bench prints
   * - R39
     - Slips in the charge-transfer, overexposure, noise and offset code survived every test: a max
       for a min in the neighbour's voltage and the reference exposure, the overflow in pA, two
       deleted timing checks, the clip margin tenfold, the excursion halved, Cf and C_pd exchanged,
       the transfer read weighted at 1.0 us, the offset read after the strobe, and the smallest DNL.
     - Serious
     - Each has a test with a known answer and unequal values in both orders, and the new figures
       of the transfer bench have their own slips.
     - The mutation table below; ``make mutations``
   * - R40
     - The pending list and the documents did not match the files. Unmet budgets were missing from
       signoff/pending, R23 claimed a configuration that does not exist, the datasheet's plots named
       no run, and six notes and two measurement modules could not be reached from the README.
     - Minor
     - signoff/pending lists each unmet budget under a key without a colon. The plots are drawn
       again with the command and revision in each caption, and the README maps every block to its
       netlist, benches, rows and notes.
     - ``.ci/run``, which prints signoff/pending; README
   * - R41
     - The search left a one-sided residual. Each pass keeps a bit while ``out`` reads above
       ``vref``, so both passes ended on the largest code still above: four fast_hot samples all
       ended positive, one from 0.167 mV before trim to 2.707 mV after, and 20 of 30 fast_hot
       samples ended a code below the ideal. The tail's kick, which ``out`` (held by the follower)
       and ``vref`` (1 kOhm) answered differently, added +0.70 mV that the exchange does not cancel.
     - Serious
     - A quarter-step cell of the trim DAC (half a unit onto ``trimb``) raises ``out`` while a
       line ``search`` from the logic is high, from the first trial of pass 1 to the last decision
       of pass 2; the comparator's ``out`` input goes through 1 kOhm onto 0.25 pF, as ``vref``
       through its 1 kOhm onto 0.25 pF. The calibration bench prints the residual in steps, its
       mean and spread and the codes against the ideal code. In the CI run at 606118f no sample of
       90 was more than one code from the ideal, 30 of 30 were on it at fast_hot and 28 of 30 at
       slow_cold; at tt the kick still leaves +0.55 mV, and 12 of 30 ended a code below.
     - ``offset_residual`` row (bench ``calibration``) at every corner; ``logic_bench`` and
       ``logic_reset`` for the ``search`` line; ``trim`` bench (``search_shift_lsb``);
       doc/notes/calibration_residual.md
   * - R42
     - The quarter-step shift had the wrong sign in the revised plan. Moving ``out`` low makes each
       pass stop earlier, and a model of the logic's search gave a worst residual of 1.25 steps and
       a mean of +0.50 step.
     - Serious
     - ``out`` moves a quarter step high during the search. The model of the search
       (``model.trim_search``) gives a worst of 0.75 step and a mean of zero with the shift high,
       and 1.25 steps with it low, and the trim bench reads the cell's shift at 0.226 to 0.243 of a
       step at every corner and crossing.
     - ``tests/test_model.py`` (the search with the shift of either sign); ``trim`` bench at every
       corner and crossing (doc/crossings_results.rst)
   * - R43
     - A Q_cds aim of 50 e at tt could not be met: the 1 kOhm ``vref`` source (about 16 e) and the
       bias (about 21 e) already add to about 26 e.
     - Serious
     - The aims are 60 e at tt and 83 e at fast_hot. The tail runs at eight units with a 4.0 pF
       Miller capacitor, the mirror loads are degenerated lvt devices (with their resistors their
       share of the integrator's noise power fell from 44% to about a quarter), and the bias runs
       at eight units. In the CI run at
       606118f Q_cds is 65.2 e at tt and 92.4 e at fast_hot on the extracted core (75.7 and 100.2 e
       before), the read noise 103.9 and 126.5 e, and the charge-transfer read noise 171.0 e at
       fast_hot against 180 e (179.6 e before); the aims stay unmet after the attempts recorded in
       doc/notes/amplifier_noise.md, and the active current rose from 283 to 446 uA.
     - ``read_noise``, ``transfer_read_noise`` and ``model_noise`` rows; signoff/pending
       (``budget_q_cds``, ``budget_bias_share``, ``budget_active_current``)
   * - R44
     - The generic core drawing put the nulling resistor in the bias ring, about 108 um from the
       Miller capacitor, on a ``zero`` trunk of 118.7 fF.
     - Minor
     - The core is drawn by placement, with the resistor beside the reset switch 1.2 um from the
       Miller plate that covers the second stage. ``zero``'s wiring to nets other than ``out`` fell
       from 60.2 fF to 6.1 fF (doc/notes/core_layout.md).
     - ``signoff run signoff/hawcol_core.toml`` (``core_loop``); ``phase_margin_follower`` and
       ``model_noise`` rows
   * - R45
     - ``trima`` and ``trimb`` ran side by side for about 140 um with 35.7 fF between them, and
       ``trima`` took 15.2 fF from the 178 um start-up trunk.
     - Minor
     - The two lines leave the steering on separate buses and reach the pair and loads at the two
       ends of the channel, with the tail or a degeneration bus between them. Their coupling fell
       from 49.1 fF to 7.6 fF, and ``trima`` to the start-up node from 0.74 fF to 0.
     - ``trim`` and ``calibration`` rows; doc/notes/core_layout.md
   * - R46
     - The reset T-switch's middle node went about 50 um out to a trunk (13.8 fF).
     - Minor
     - The middle node is a strip bus under 5 um long in the reset ring (24.0 fF to 0.26 fF in
       all). The injection bench then read the reset pedestal as -2.60 mV at tt and +3.14 mV at
       slow_cold. Most of that was the bench's time-step error on a difference of two charges of
       about 0.5 fC, so the bench now runs at reltol 1e-4 and trtol 1, and on it the dummy switch,
       sized against the generic drawing, took back too little charge; at 0.485 um it gives -0.04,
       -0.28 and +0.81 mV, and Cf, 3.0 um square, reads 20.1 fF with its drawn wiring
       (doc/notes/reset_pedestal.md).
     - ``reset_pedestal``, ``injection_difference`` and ``injection_samples`` rows
   * - R47
     - ``vref`` ran 0.14 um from ``out`` for about 49 um (5.9 fF, against 0.83 fF for ``col``).
     - Minor
     - A ``vss`` bus runs between ``vref`` and ``out`` in the reset ring and a ``vss`` wire between
       ``vref`` and ``col`` beside the pair; ``vref`` to ``out`` fell from 10.8 fF to 0.02 fF.
     - ``offset_residual`` and ``reset_pedestal`` rows; doc/notes/core_layout.md
   * - R48
     - The Miller plate covered five of the six DAC lines and part of the tail line, so matched
       units sat under unequal metal, and ``out`` coupled 38.7 fF into ``vbp``.
     - Minor
     - The Miller capacitor covers the mirror loads and the drive and none of the DAC and tail
       array, and ``vbp`` runs nowhere under it; ``out`` to ``vbp`` fell from 39.3 fF to 12.2 fF.
       ``out`` to ``trima`` rose from 32.9 fF to 57.2 fF, in parallel with the 4 pF Miller
       capacitor, since the plate now covers the drive.
     - ``trim`` and ``calibration`` rows; ``phase_margin_follower`` row
   * - R49
     - The core had no fill blocking, although it is tuned to sub-fF couplings (Cf counted 0.8 fF
       of wiring, the dummy switch was trimmed against 0.03 fF).
     - Minor
     - The fill-blocking layers of met1 to met4 cover the pair, Cf, the reset switch and the
       ``col`` and ``vref`` wires.
     - DRC of ``signoff run signoff/hawcol_core.toml`` (both decks read the layers)
   * - R50
     - Half of the generic core's area lay outside device rings (14,989 um2 then, 34,856 um2 with
       the low-noise amplifier).
     - Minor
     - The core by placement is 13,048 um2, 72% of it inside tap rings, against the plan's
       12,000 um2; the rest is the logic channel and well spacing.
     - ``hawcol_core.area_um2`` of ``signoff run signoff/hawcol_core.toml``; signoff/pending
       (``budget_core_area``)
   * - R51
     - The pixel netlist halved its select's and reset's junctions for a shared-drain drawing that
       did not exist, although the fast_hot readout rests on the column leakage.
     - Serious
     - cells/hawcol_pixel_pair.spice holds two pixels mirrored about one shared column drain with
       the junctions as drawn by layout/hawcol_pixel_pair.py at a 7 um pitch. The column drain
       is as assumed (0.0588 um2 a select), and each diode node is 0.252 um2 against the 0.118 um2
       assumed, since the low-threshold implant must stay 0.415 um from the select gate. The
       pair's ``col`` wiring adds 15.5 fF over eight pairs to the 0.2 pF line, and C_col is
       304 fF at tt with the core by placement (doc/notes/pixel_pair.md).
     - ``readout`` and ``transfer_error`` rows at fast_hot; ``read_noise`` row
   * - R52
     - The comparator was judged only as a schematic, although its decisions at 0.5 mV depend on
       balanced drains.
     - Serious
     - layout/hawcol_comp.py draws it mirror-symmetric, the input pair as a cross-quad with two
       dummies at each row end, the two sources matched either side of the axis. A first drawing
       with one ABBA row and 4.6 against 3.7 fF on the drains made 18 wrong decisions of 36 at
       every corner; the cross-quad and mirrored crossings brought the drains to 5.72 and 5.70 fF
       and the row to zero (doc/notes/comp.md).
     - ``signoff run signoff/hawcol_comp.toml`` (``comp_decision``); ``comparator_decision`` and
       ``offset_residual`` rows in signoff/hawcol.toml
   * - R53
     - A slip in a drawn layout other than the core's could pass unnoticed.
     - Minor
     - Two planted layout faults: the pair's shared column contact left out
       (``pair_col_contact_missing``) and one via of a comparator drain drop left out
       (``comp_drain_drop_open``); ``comp_exchange_miswired`` patches the comparator's layout
       script as well as its netlist, since the benches simulate the extracted comparator.
     - ``faults`` check of signoff/hawcol_pixel_pair.toml and signoff/hawcol_comp.toml (LVS), and of
       signoff/hawcol.toml (``comparator_decision`` row)

Mutations
---------

``tests/mutations.py`` applies each mutation below to a scratch copy of the project and runs pytest
on it. ``python3 tests/mutations.py`` reported every one of them failed by at least the tests named,
at revision 26d3105 for the rows above the slips of R39, and for all 45 of them at revision
5604438, whose measurement code and tests are those of the CI run that the README quotes.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Mutation
     - Failing tests
   * - ``noise_gain`` without the 1 +
     - ``test_model.py::test_noise_gain_of_20_ff_on_300_ff_is_16``, ``test_reference_source_of_1_kohm_in_both_phases``
   * - the reset switch term without \|D\|²
     - ``test_model.py::test_passive_reset_phase_leaves_ktc_of_the_column``
   * - the sign of jωR_o·C_col in the reset phase
     - ``test_model.py::test_passive_reset_phase_leaves_ktc_of_the_column``
   * - e_o doubled
     - ``test_model.py::test_passive_reset_phase_leaves_ktc_of_the_column``, ``test_passive_integration_phase_leaves_ktc_of_the_load_and_the_series_capacitors``
   * - the reference term doubled
     - ``test_model.py::test_reference_source_of_1_kohm_in_both_phases``
   * - the sign of ``bypass``
     - ``test_model.py::test_passive_integration_phase_leaves_ktc_of_the_load_and_the_series_capacitors``
   * - Cf dropped from D'
     - ``test_model.py::test_passive_integration_phase_leaves_ktc_of_the_load_and_the_series_capacitors``
   * - C_pd replaced by Cf in ``read_noise_electrons``
     - ``test_model.py::test_read_noise_takes_the_photodiode_capacitance_apart_from_cf``
   * - the sign of the G term in ``inl_pct``
     - ``test_model.py::test_inl_of_a_quadratic_transfer``
   * - the span check of the model bench disabled
     - ``test_model_bench.py::test_static_transfer_short_of_the_swing_fails``, both ends
   * - the ngspice error scan dropped
     - ``test_column_decks.py::test_an_error_in_the_log_fails_the_run_even_with_exit_0``
   * - ``value()`` accepting extra words
     - ``test_column_decks.py::test_value_of_a_line_with_more_words_or_none_fails``
   * - a text replacement in a deck left unchecked
     - ``test_column_decks.py::test_replacement_in_a_deck_must_happen_once``
   * - max for min in the trim range
     - ``test_trim.py::test_range_is_the_smaller_shift_in_either_order``, ``test_range_takes_the_code_0_side_when_it_is_shorter`` and two more
   * - an undetermined comparator decision ignored
     - ``test_comparator.py::test_undetermined_decision_counts_as_wrong``, ``test_decision_needs_80_percent_of_the_supply_either_way``
   * - the comparator's decision threshold at half supply, high or low
     - ``test_comparator.py::test_decision_needs_80_percent_of_the_supply_either_way``
   * - a NaN row accepted by the waveform reader
     - ``test_waveform.py::test_a_row_that_is_not_a_number_fails``, ``test_trim.py::test_command_fails_on_a_missing_or_garbled_file``
   * - a NaN row accepted by the comparator's reader
     - ``test_comparator.py::test_row_that_is_not_a_number_fails``
   * - the T_cds tolerance widened tenfold
     - ``test_readout.py::test_strobes_50_ns_from_their_times_fail``, ``test_early_reset_strobe_fails``
   * - first and last crossing swapped in the INL
     - ``test_inl.py::test_a_glitch_across_an_endpoint_stays_inside_the_span``, at each end
   * - log-log interpolation made linear
     - ``test_density.py::test_density_between_points_a_decade_apart_follows_the_power_law``
   * - the operating-point check of the noise bench disabled
     - ``test_noise.py::test_operating_point_away_from_the_reset_level_fails``, both sides
   * - C_col without the -1
     - ``test_noise.py::test_column_capacitance_from_the_noise_gain``
   * - ``amp_white_nv`` without removing the 1/f part
     - ``test_noise.py::test_amplifier_white_noise_leaves_out_the_flicker``, ``test_amplifier_flicker_above_its_total_fails``
   * - the settle wait after ``ready`` dropped
     - ``test_offset.py::test_residual_waits_for_the_settle_and_averages_its_window``
   * - a point value for the 0.5 us mean after ``ready``
     - ``test_offset.py::test_residual_waits_for_the_settle_and_averages_its_window``
   * - max for min in the trim range, with its arguments exchanged
     - ``test_trim.py::test_range_is_the_smaller_shift_in_either_order`` and three more
   * - the neighbour's diode voltage taken as its highest
     - ``test_transfer.py::test_overflow_current_and_neighbour_dip``
   * - the overflow current in pA for nA
     - ``test_transfer.py::test_overflow_current_and_neighbour_dip``
   * - the shortest reference exposure for the longest
     - ``test_transfer.py::test_longest_reference_exposure_in_either_order``, both orders
   * - an ``amp_rst`` rise inside a transfer read ignored
     - ``test_transfer.py::test_amp_rst_pulse_inside_a_read_fails``
   * - a release after the ``amp_rst`` fall ignored
     - ``test_transfer.py::test_release_after_the_amp_rst_fall_fails``
   * - the overexposure clip margin tenfold
     - ``test_overexposure.py::test_a_read_short_of_the_supply_or_of_the_column_fall_fails``
   * - the overexposure column fall halved
     - ``test_overexposure.py::test_a_read_short_of_the_supply_or_of_the_column_fall_fails``
   * - Cf and C_pd exchanged in the transfer read noise
     - ``test_noise.py::test_transfer_read_noise_with_unequal_capacitors``, both orders
   * - the transfer read weighted at the direct read's T_cds
     - ``test_noise.py::test_noise_bench_weights_each_mode_at_its_own_t_cds``
   * - the offset trace read after the strobe
     - ``test_offset.py::test_levels_are_read_before_the_kickback_of_each_strobe``
   * - the smallest DNL for the worst
     - ``test_trim.py::test_worst_dnl_in_either_order``, both orders
   * - the nominal error taken over every pixel
     - ``test_transfer.py::test_nominal_error_is_the_pixel_at_the_nominal_range``
   * - the lowest first difference for the top pixel's
     - ``test_transfer.py::test_first_differences_of_the_top_and_eclipse_pixels``, both orders
   * - the eclipse pixel's first difference from its reference read
     - ``test_transfer.py::test_eclipse_first_difference_is_its_first_read``
   * - the clamp loss of the dimmest pixel
     - ``test_transfer.py::test_clamp_loss_of_the_brightest_pixel``, both orders
   * - the dark charge of the first pixel read
     - ``test_transfer.py::test_dark_charge_of_the_last_pixel``
   * - the own gain from the brightest pixel
     - ``test_transfer.py::test_nominal_error_is_the_pixel_at_the_nominal_range`` and three more

The review's calculations recomputed and held the wake-up table (87 clocks, 8.7 us), the feedback factor of
1/18, the input-pair and tail headroom at slow_cold, the kT/C terms of 57 e and 66 e, the reset
leakage of 5 pA, the phase cost of the reset-switch pole, the SAR rounding and the CI time.

The review of the double-sampled read recomputed and held the read-noise totals of 114 e at tt and
144 e at fast_hot from a Q_cds of 80 and 110 e, the split of Q_cds between white and 1/f noise at a
noise gain of 18, the weighting formula for the stationary output noise, the residual-offset budget
of 1 LSB + 1 mV, the trim range, wake-up, phase margins, settling and active current.
