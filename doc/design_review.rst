.. ===========================================================================
.. design_review.rst   Findings of the plan reviews and their tests
.. ===========================================================================

Design review
=============

1. Findings
-----------

The plan was reviewed twice before design work. The first review worked
concrete cases through the plan at the worst corners, and the second reread the
plan and the bench definitions. Finding 12 comes from a later review of the
first built circuit. The table below lists every finding that held, its
failing case, its severity, the fix and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Reset phase on the 0.25 pF range with 5 pF stray. The feedback factor is
       near 1 and the amplifier drives about 19 pF, so an amplifier fast enough
       to integrate in 4 us has no phase margin in reset.
     - Serious
     - Reset mode in the amplifier (about three times Cc of extra Miller
       capacitance while rst is high), gm2 of 2 mS or more, tg_rst of 300 ohm
       or less at slow_cold.
     - loop bench, reset loop with Cx at Cref and at Cref + 3 pF, every corner;
       power bench.
   * - 2
     - The noise bench and the 4 pF stability case hold sum on capacitors
       alone, so the operating point is undefined and .noise or .ac would
       linearise a saturated amplifier.
     - Serious
     - A 1 Gohm bench resistor from vout to sum. Both benches stop with an
       error when vout is more than 0.1 V from vcm at the operating point.
     - noise and loop benches (op_vout_minus_vcm_v).
   * - 3
     - The noise budget was five to eight times optimistic. Amplifier noise is
       sampled as about 4 gamma kT/(beta Cc) at its input, and vcm noise
       appears 57 times at vout.
     - Serious
     - Cc of 2.2 pF or more, gm1 of 250 uS or more at slow_cold, a vcm filter
       with R C^2 of 1.2e-15 ohm F^2 or more.
     - noise bench at -40 and 125 C, every corner.
   * - 4
     - A continuous Cx ramp adds vcm dCx to every reading (1.6% to 8% of full
       scale), so correct transistors would fail the ramp.
     - Serious
     - Cx steps once a conversion while reset is closed, through a sensor
       modelled by its charge Cx(t) v.
     - ramp bench.
   * - 5
     - Every femtofarad from sum to vout in the drawn reset switch or bank adds
       0.4% gain error on the 0.25 pF range.
     - Serious
     - 1 fF or less, extracted. tg_rst is two gates in series with the
       midpoint held at vcm while open.
     - Not built yet. The ramp and settle benches on the extracted core will
       cover it once the core is drawn (listed as pending).
   * - 6
     - Gate-induced drain leakage of an off PMOS (about 0.9 pA per um at
       fast_hot) droops the 1 pF range by more than 5 mV in 36 us.
     - Lesser
     - At most 40 um of off PMOS on sum, junction areas on every device.
     - leak bench at 125 C, every corner.
   * - 7
     - The vcm filter takes about 0.2 ms to charge after power-up.
     - Lesser
     - The filter resistor is bypassed while rst_n is low (signal fast).
     - startup bench (first_reading_us).
   * - 8
     - With dvdd absent the shifter outputs are undefined, and an
       asynchronous reset could leave exc_a and exc_b on together.
     - Lesser
     - level_up holds out low without dvdd. The reset state holds every
       excitation switch off, and exc_a comes on one slot after release.
     - startup bench (vref_ua_no_dvdd). The logic bench that asserts rst_n in
       mid-conversion is not built yet (listed as pending).
   * - 9
     - The stray figure was signed. Finite gain makes the reading fall with
       stray, so a change of -0.5% passed a limit of 0.25%. The model
       agreement had the same hole.
     - Serious
     - change_pct, inl_pct and the model agreement are magnitudes.
     - tests/test_measure.py (a change of each sign), stray bench.
   * - 10
     - The ramp applied the 115% limit and the range rule to the measured
       reading, so a dead Cref plate on the 4 pF range gave readings above
       115% that stayed on the top range and passed.
     - Serious
     - The 115% limit, the range rule and the 3% guard band apply to the ideal
       value, and a ramp that leaves any range unused fails.
     - tests/test_ramp.py (stuck top range, missing range), ramp bench.
   * - 11
     - smpr fell on the same edge that opened exc_a, so the plates' injection
       (about 3 mV at 20 ns on the 0.25 pF range) reached an ADC whose strobe
       lags by 20 ns.
     - Lesser
     - exc_a stays on through slot 11, slot 12 is the break and integration
       starts in slot 13. smps still falls 4.06 us after the step.
     - settle bench (strobe_hold_mv, a row of the project's own).
   * - 12
     - Long transients stopped in ngspice with a collapsed time step: the ramp
       at tt at 759 us and at slow_cold at 229 us, both at the comparator
       decision. A trial step that spans a shifter or latch flip sends Newton
       to NaN in the kit's OSDI models, and every retry starts from NaN.
     - Serious
     - trtol stays at the 1 that ngspice sets for XSPICE devices, on every
       bench (design note 13).
     - ramp bench at tt, slow_cold and fast_hot (function_typical, function),
       and every transient bench at every corner in the sign-off run.
