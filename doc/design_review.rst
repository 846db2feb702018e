.. ===========================================================================
.. design_review.rst   Findings of the plan reviews and their tests
.. ===========================================================================

Design review
=============

1. Findings
-----------

The plan was reviewed twice before design work. The first review worked
concrete cases through the plan at the worst corners, and the second reread the
plan and the bench definitions. Findings 12 to 20 come from a later review of
the first built circuit, which worked each failing case through the benches
again before it was recorded. Findings 21 and 22 came from the crossings and
from the first sign-off run with the blocks extracted. Findings 23 to 29 come
from a review of the drawn core, which ran each failing case before it was
recorded, and finding 30 from the fine_zero row that its repairs added.
Findings 31 to 37 come from a review of the model, logic and flow as built,
with every bench timed alone at tt on one thread. Finding 38 came from an
ADC that samples a few nanoseconds after the strobe's fall, and findings 39
and 40 from the comparators' transistor voltages. The table below lists
every finding that held, its failing case, its severity, the fix and the
test or run that covers it.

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
     - sum_vout_coupling, a row of the project's own (coupling bench on the
       extracted reset switch and bank), with the planted fault
       sum_beside_out; the bank's own coupling row; every bench with the
       three blocks extracted.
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
     - startup bench (vref_ua_no_dvdd); logic bench, which asserts rst_n at
       19 slot positions and checks that exc_a and exc_b are never on
       together.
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
       starts in slot 13.
     - pedestal bench (strobe_hold_mv, a row of the project's own), the
       settle bench until finding 26.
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
   * - 13
     - The loop bench combined its two injections with a minus sign that its
       source orientation does not need, so printed margins were about 24
       degrees high (103.7 against 79.5 on the 4 pF range at tt). A one-pole
       toy loop of true gain 1.43 read 6.13.
     - Serious
     - ti = ix/(1 - ix), combined in havcap/measure.py, which also refuses a
       loop gain that starts near the negative real axis.
     - tests/test_measure.py (the toy loop in Python and in ngspice, the
       swapped sign, a two-pole loop), loop bench at every corner.
   * - 14
     - The sum side of tg_rst was NMOS alone, where a CMOS transmission gate
       is asked for.
     - Lesser
     - A 2 um PMOS with its 1.5 um dummy on the sum side (about 27 pA of off
       PMOS leakage at 125 C), since cut to 1 um with no dummy (finding 30).
     - leak bench at 125 C and loop bench (reset loop), every corner.
   * - 15
     - The comparator synchronisers reset to "below 15%", so the first range
       update after rst_n stepped 4 pF down to 1 pF before any comparison and
       conversion 0 ran on the 1 pF range.
     - Serious
     - The range rule waits for the first decision (slot 28 of conversion 0)
       unless fix is high.
     - tests/test_logic_range.py (Icarus, range of conversions 0 to 2, with
       and without fix).
   * - 16
     - The noise figure divided by the nominal 0.25 pF unit, so it read about
       10% low at slow_cold and 10% high at fast_hot.
     - Lesser
     - Cu measured by an AC run in the noise deck itself.
     - noise bench (cu_ff printed), every corner.
   * - 17
     - Readings drifted after reset while vcm settled through its filter. A
       faster divider that joined vcm during reset had a ratio 0.07% off the
       main divider and left a 2 mV step when fast fell.
     - Serious
     - One 80 kohm divider feeds vcm through the bypass during reset, and the
       second divider is gone (design note 14).
     - leak bench on the first conversion after reset, reference bench.
   * - 18
     - While avdd ramps without dvdd, a shifter output rose to 0.6 V (tt) and
       1.6 V (slow_cold), which can close exc_a and exc_b together across
       vref (1.16 mA peak from vref at slow_cold).
     - Serious
     - A 20 fF preset capacitor on each latch node (a to avdd, b to avss),
       with no DC path that in's edges could pump (design note 15).
     - startup bench (exc_drive_peak_v, a row of the project's own, and
       vref_peak_ua_no_dvdd), every corner.
   * - 19
     - The 3.3 V control nets and the bench clock carried no capacitance, so
       the time-step control never saw a clock edge and the switch drivers
       saw no wire load.
     - Lesser
     - Estimated wire loads of 30 to 40 fF on every control net in
       havcap_core and a 2 pF clock pad in the benches.
     - every transient bench.
   * - 20
     - The sensor model was written twice (ramp and inl), readings were
       paired twice (ramp and measure), the startup deck named a shunt it does
       not have, and the noise and loop benches lost the operating point at
       fast_hot -40 C and slow_cold.
     - Lesser
     - benches/sensor.inc, one strobe pairing in havcap/measure.py, the
       comment removed, and a noiseless 1e12 H inductor beside each bench
       resistor.
     - tests/test_measure.py and tests/test_ramp.py, noise and loop benches
       at every corner.
   * - 21
     - At ss, 3.0 V and 125 C the reset switch read 465 ohm against the plan's
       300 ohm.
     - Lesser
     - Series NMOS widened to 44 um (design note 18).
     - tg_rst configuration, with that crossing as a fourth corner.
   * - 22
     - With the bank extracted, the 4 pF range reads 1.0 to 1.5% of full scale
       high against 16 measured units, because the plate wiring adds about 2%
       to the one-unit group and 0.8% to the 16-unit group (design note 19).
     - Serious
     - Bank redrawn with every unit in the same wiring, each gap shielded
       and every track roofed (design note 19). Ratios 0.20 to 0.23% off
       1:4:16.
     - cf_bank configuration, row range_ratio; ramp bench (function rows).
   * - 23
     - avdd ripple reached the reading through vcm, which sat on the
       amplifier's + input through a 4.4 kHz filter and was multiplied by the
       noise gain of about 57 on the 0.25 pF range. AC on avdd at tt and
       125 C, weighted by the two samples: 0.38, 0.59, 0.61 and 0.45 fF of
       input per mV of ripple at 3.2, 10, 22 and 100 kHz.
     - Serious
     - vcm_hold holds vcm on the + input from slot 3, while the integrator is
       still in reset, to slot 29. The hold's dummy is long enough that avdd
       reaches the held node in the same share as it reaches sum through the
       reset switch's dummy (design note 22).
     - supply_rejection, a row of the project's own (ripple bench, 1 kHz to
       1 MHz, -40 and 125 C, every corner); leak, noise and offset rows.
   * - 24
     - Magic extracts the amplifier as 136 PSP instances, one a finger,
       against 25 in its schematic, which cost about a quarter of the ramp's
       77 to 82 minutes a corner.
     - Lesser
     - The amplifier is simulated from a netlist with parallel fingers
       merged, series rppd joined and shorted dummies dropped
       (havcap/merge_extracted.py, design note 21).
     - ota configuration (gain unchanged to 0.001 dB); the ramp's CPU time
       in the sign-off run.
   * - 25
     - Only the array's four corners carry dummies, so 12 of the 16 units of
       the 4 pF group face the bank's edge. A one-sided etch bias of 10 nm
       moves the 4 pF range by about 0.06% against the others, and
       extraction cannot see it.
     - Lesser
     - Open, for the next layout work: a full ring of dummy units tied to
       avss, or dummy plates at the same gap.
     - range_ratio row of the cf_bank configuration, once redrawn.
   * - 26
     - strobe_hold was measured on the settle bench, whose clock runs four
       times slow, so the reset level had 8.75 us to settle instead of
       2.19 us.
     - Lesser
     - strobe_hold is taken from the pedestal bench at the 3.2 MHz clock.
     - strobe_hold row, every corner.
   * - 27
     - With avdd at 0 and vref at 1.2 V, the p+ of the vref-side excitation
       gates' PMOS forward-biases into its n-well on avdd, and vref supplies
       about 1 mA into the unpowered supply.
     - Lesser
     - The power-up order is stated with the ports: vref must not rise more
       than 0.3 V above avdd. The circuit is unchanged.
     - startup bench (vref_first_ua, printed, no row).
   * - 28
     - The input quad's dummy fingers stand 3.4 um from the last active
       finger, facing the edge of each half's own ring, so they do not act
       as dummies. Matching holds only because the four halves are
       identical cells with mirrored surroundings.
     - Lesser
     - Open, for the next layout work: two dummy end fingers on each half's
       own active area, tied to tail.
     - offset row on the redrawn amplifier.
   * - 29
     - The reset level stepped away when the reset switch opened: 76 mV on
       the 1 pF range at tt, and on the 0.25 pF range an alternation between
       -0.51 and +1.24 V at fast_hot from one conversion to the next, with
       conversion 0 at the top of the output's swing. The comparators'
       sampling capacitors joined vout on that same edge, and every dummy
       (reset switch and the amplifier's reset-mode switch) turned on before
       its switch turned off.
     - Serious
     - cs starts one slot after the reset switch opens. rst_driver gives the
       reset switch and the amplifier's reset mode one gate signal and a
       complement taken from it, so the dummies turn on after the switches
       turn off (design note 23).
     - pedestal row (every range) and fine_zero row (0.25 pF range),
       conversions 0 to 9, every corner.
   * - 30
     - At fast_hot the zero-input reading on the 0.25 pF range was -1.46 mV
       against 0.5 mV, with no pedestal left. 71 pA of junction leakage
       reached sum at 125 C: 51 pA from the p+ drains of the deselected
       groups' series PMOS, whose plates the bypasses held on sum, and 20 pA
       from the reset switch's sum-side PMOS and its dummy. An off PMOS drain
       leaks about 5 pA per um of width, an NMOS drain 0.05 pA.
     - Serious
     - The bank's series switches join each plate to sum and are NMOS
       alone, since sum stays at vcm, and the bypasses join the plates to
       out, so a deselected group leaves no junction on sum. The reset
       switch's sum-side PMOS is 1 um with no dummy (design note 24).
     - fine_zero row (0.25 pF range, every corner), leak row.
   * - 31
     - CI took about 600 minutes of CPU and 110 minutes on 8 cores, so on a
       machine with two cores it could not finish within its 120 minutes.
       Per bench at tt: ramp 75 minutes (203 conversions), offset 1.6
       minutes for each of 90 samples, pedestal 19.5 minutes a corner and
       again for its planted fault, stray 8.7, inl 8.1, startup 5.2.
     - Serious
     - A leaner level shifter keeper, a 7.6 us power-up, one read
       conversion where a row needs one, records that end at the last
       strobe, the pedestal's three ranges in one run and a graded ramp of
       68 conversions (design note 30).
     - The clean-clone CI run timed with /usr/bin/time, and the bench table
       of design note 30.
   * - 32
     - The planted faults did not follow the specification, which asks for
       two in circuits (one moving a figure of the model), one in the layout
       and one in the logic. There was one in a circuit and two in layout.
     - Lesser
     - bias_output_finger_width, a bias output NMOS given its finger width as
       w, moves the model's gain and unity-gain frequency and is caught by
       supply_rejection (design note 33).
     - The fault list at every corner.
   * - 33
     - The model's agreement row compared the 1 pF range at mid-scale, where
       the finite-gain term is about 0.008% of full scale and leakage over
       4 us is microvolts, so a model without either term would still agree.
     - Lesser
     - Rows of the project's own: agreement on the 0.25 pF range at 90% of
       full scale with 5 pF stray, and the model's zero-input droop from 4 to
       40 us at 125 C against the leak deck, within 0.05 mV. The model gained
       the drift of the held vcm, which a model without it missed by
       0.016 mV at tt.
     - model_agreement_fine and model_droop rows, every corner.
   * - 34
     - The model typed vref (1.2 V) and the wire load on sum (60 fF), so a
       change of either in the rig would never reach it.
     - Lesser
     - The model bench reads vref from the core run at the read strobe and
       the wire loads on sum and on the held node from havcap_core.
     - Model bench, every corner, and its tests.
   * - 35
     - The datasheet said that reset_dummy_halved moves the model's
       injection parameter, which enters no equation of the reading.
     - Lesser
     - The datasheet names what the fault moves: the printed injection, the
       leakage into sum at 125 C and the transistor reading.
     - Reading of the datasheet, and a model bench run on a patched copy.
   * - 36
     - On a machine without the Python packages, `make test` stopped at
       once with "No module named pytest", and `make demo` ran the whole
       203-conversion ramp for 80 minutes before its plot step needed
       matplotlib, which nothing installed.
     - Lesser
     - Both targets install requirements.txt first. The demo runs 19
       conversions on transistors at tt through every range, up and down.
     - `make demo` timed in a clean clone with an empty virtual environment
       first on PATH.
   * - 37
     - requirements.txt named numpy, scipy, matplotlib and pytest without
       versions, so a fresh machine could take a release that changes a fit
       or a plot.
     - Lesser
     - The versions tested are pinned.
     - .ci/run on a clean clone.
   * - 38
     - cth rose as smps fell and cs fell as smpr fell, so an ADC sampling
       5 ns late read up to 29 mV.
     - Serious
     - smps in slot 24, cs off at slot 10 (design note 37).
     - strobe_hold, late_zero, function_late, every corner.
   * - 39
     - Latch input gates on 100 kohm loads were carried to 4.8 V by the
       comparators' precharge.
     - Serious
     - Loads switched by cth, cmp a slot longer, slow latch clock, ratioed
       SR latch (design note 38).
     - comparator_voltage, unmet at fast_hot.
   * - 40
     - The open item on comparator_voltage described sub-nanosecond edges;
       x1 and x2 float below avss for most of slot 28.
     - Minor
     - Datasheet, pending list and design note 38 corrected.
     - Documents only.
