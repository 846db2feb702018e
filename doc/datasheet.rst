.. ===========================================================================
.. datasheet.rst   Havcap capacitance readout datasheet
.. ===========================================================================

Havcap datasheet
================

1. Description
--------------

Havcap is a switched-capacitor capacitance-to-voltage readout for IHP SG13G2
(sg13_hv devices, avdd 3.0 to 3.6 V, -40 to 125 C). It reads a capacitive
membrane pressure sensor of about 4 pF against an on-board reference
capacitor and converts once every 10 us:

.. math::

   V_{out} - V_{reset} = V_p \frac{C_x - C_{ref}}{C_f}, \qquad V_p = 1.2\ \mathrm{V}

Cf is 0.25, 1 or 4 pF of cap_cmim units, chosen for each conversion by two
window comparators and a range state machine. Full scale is 1.0 V above the
reset level, which is sampled after the reset switch opens, so reset kT/C,
switch injection and amplifier offset cancel in the difference of the two
samples taken by the external ADC.

The table below gives the sensitivity and span of each range.

.. list-table::
   :header-rows: 1

   * - Range
     - Cf
     - Sensitivity
     - Full scale, Cx - Cref
     - Moves up above
     - Moves down below
   * - 0
     - 0.25 pF (1 unit)
     - 4.8 mV/fF
     - 0.208 pF
     - 90% of full scale
     - (finest range)
   * - 1
     - 1 pF (4 units)
     - 1.2 mV/fF
     - 0.833 pF
     - 90% of full scale
     - 15% of full scale
   * - 2
     - 4 pF (16 units)
     - 0.3 mV/fF
     - 3.33 pF
     - (coarsest range)
     - 15% of full scale

Readings stay correct up to 115% of full scale. The integrator is a
folded-cascode amplifier with a common-source second stage and a Miller
capacitor isolated by a source follower, with extra Miller capacitance in
reset. The reset switch is two CMOS gates in series with the midpoint
clamped to vcm, and the feedback bank joins each group's plate to the
summing node through an NMOS series switch and to vout through a bypass
while deselected.

2. Ports
--------

The analog top level is havcap_core. Its logic-side controls come from
havcap_logic through one kit buffer each, and reach the 3.3 V switches
through level shifters.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - avdd, avss
     - supply
     - 3.0 to 3.6 V analog supply and ground
   * - dvdd
     - supply
     - 1.08 to 1.32 V logic supply of the shifters
   * - vref
     - in
     - 1.2 V excitation reference (Vp)
   * - cx_drv, cr_drv
     - out
     - drive plates of Cx and Cref
   * - sum
     - inout
     - common plate of Cx and Cref, the integrator's summing node
   * - vout
     - out
     - integrator output, 5 pF load
   * - rst, exc_a, exc_b, sel0 to sel2, cs, cth, cmp, fast, track
     - in
     - 1.2 V controls from havcap_logic
   * - hi, lo
     - out
     - comparator decisions at 1.2 V: hi is high above 90% and lo above
       15% of full scale

havcap_logic has the ports below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk
     - in
     - 3.2 MHz master clock, 32 slots of 312.5 ns a conversion
   * - rst_n
     - in
     - asynchronous reset, active low; the first conversion after it runs
       on 4 pF
   * - hi, lo
     - in
     - comparator decisions, each registered twice
   * - fix, fix_range[1:0]
     - in
     - hold the range given (0: 0.25 pF, 1: 1 pF, 2 and 3: 4 pF)
   * - rst, exc_a, exc_b, sel[2:0], cs, cth, cmp, fast, track
     - out
     - switch and comparator controls
   * - smpr, smps
     - out
     - ADC strobes. The ADC samples vout on their falling edges, at most
       20 ns after them
   * - range[1:0]
     - out
     - range of the conversion in progress

The supplies may come up in either order, but vref must not rise more than
0.3 V above avdd. With avdd at 0 and vref at 1.2 V, the PMOS of the
vref-side excitation gates conduct from their p+ into their n-well, and
vref supplies 0.97, 0.81 and 1.42 mA at tt, slow_cold and fast_hot
(startup bench, vref_first_ua, in the run of section 4). While dvdd is absent every shifter holds its output low, so no
switch joins vref to ground.

3. Conversion timing
--------------------

Each conversion is 32 slots of the master clock. The table below lists
what havcap_seq drives in each slot.

.. list-table::
   :header-rows: 1

   * - Slots
     - Phase
     - Action
   * - 0 to 2
     - reset
     - rst, exc_a and track on, new range applied at slot 0
   * - 3
     - reset
     - track off, so the amplifier's + input holds vcm
   * - 4
     - reset level
     - rst off
   * - 5 to 9
     - reset level
     - cs on (comparators follow vout)
   * - 10
     - reset level
     - cs off, smpr high
   * - 11
     - hold
     - exc_a still on, so no control changes within a slot of the smpr fall
   * - 12
     - break
     - both excitation phases off
   * - 13 to 24
     - integrate
     - exc_b on, smps high in slot 24, 3.75 us after the step
   * - 25
     - hold
     - no control changes within a slot of the smps fall
   * - 26 to 27
     - compare
     - cth on (preamplifiers), cmp high from slot 27
   * - 28
     - decide
     - cth off, so the preamplifier outputs fall to avss before the latch
       is released, hi and lo registered, next range chosen
   * - 29 to 31
     - restore
     - rst and track on and exc_b and cmp off at 29, exc_a on at 30

The reading is the vout sample at the smps fall less the sample at the smpr
fall, 4.38 us apart. No control changes on a strobe's falling edge or in the
slot after it, because the kick of cs or of the comparators' preamplifiers
reaches vout within a few nanoseconds. After rst_n rises, one whole slot
passes in the reset state before slot 0, so exc_a never turns on within a
slot of an asynchronous reset, and fast bypasses the vcm filter resistor
until then. The range register moves on the edge into slot 0 while the reset
switch is closed, one range at a time. A reading above 90% of full scale
never moves the range down, even with lo low.

4. Electrical characteristics
-----------------------------

The corners are tt (3.3 V, 27 C), slow_cold (ss, 3.0 V, -40 C, passives
wcs) and fast_hot (ff, 3.6 V, 125 C, passives bcs). Every figure below was
simulated with the amplifier, the reset switch and the bank from their
extracted layouts (capacitance only) and every other block from its
schematic with junction areas and estimated wire loads, which the table
calls extracted. Every figure comes from the clean-clone CI run of commit
33a916c, started 2026-12-25 09:51 UTC, whose `signoff run
signoff/havcap.toml` ended with SIGNOFF OPEN, because the comparator's
transistor voltages miss their row at fast_hot (section 8). The figures are
given as tt / slow_cold / fast_hot.

.. list-table::
   :header-rows: 1
   :widths: 40 10 36 14

   * - Characteristic
     - Limit
     - tt / slow_cold / fast_hot
     - View
   * - Function: wrong conversions of the graded 100 kHz Cx ramp, 68 conversions
     - 0
     - 0 / 0 / 0
     - extracted
   * - The same with both samples 2, 5 or 20 ns after their strobes
     - 0
     - 0 / 0 / 0
     - extracted
   * - Settling to 0.1% FS, 0.25 pF, 5 pF stray, -40 / 125 C (us)
     - 4
     - 2.26 / 2.58, 2.54 / 2.87, 2.00 / 2.30
     - extracted
   * - Reading change for 0 to 5 pF stray, 1 pF range (%)
     - 0.25
     - 0.0019 / 0.0027 / 0.0034
     - extracted
   * - End-point INL, nine steps, 1 pF range (% FS)
     - 0.1
     - 0.00038 / 0.00037 / 0.00041
     - extracted
   * - Zero-input droop, 4 to 40 us, 125 C, 1 pF range (mV)
     - 5
     - 0.099 / 0.058 / 0.176
     - extracted
   * - Zero-input error before trim, mean less and plus 3 sigma, 30 samples (mV)
     - 10
     - -0.011 to 0.002, -0.008 to 0.000, -0.024 to -0.023
     - extracted, mismatch
   * - Input-referred noise, 0.25 pF, 5 pF stray, -40 / 125 C (fF rms, estimate from .noise)
     - 0.3
     - 0.160 / 0.224, 0.164 / 0.229, 0.159 / 0.221
     - extracted
   * - Supply power at typical (mW)
     - 2.5
     - 1.310
     - extracted
   * - Phase margin, worst of reset and 4 pF loops (deg)
     - 60 or more
     - 77.8 / 78.2 / 77.0
     - extracted
   * - Bias start-up after a 10 us supply ramp (us)
     - 20
     - 0 / 0 / 0
     - extracted
   * - Reset pedestal, 0.25 / 1 / 4 pF, conversions 0 to 6 (mV)
     - 50
     - 17.2 / 4.0 / 0.8, 24.4 / 5.9 / 1.4, 3.3 / 0.4 / 0.2
     - extracted
   * - Zero-input reading, 0.25 pF range, conversions 0 to 2 (mV)
     - 0.5
     - 0.082 / 0.139 / 0.121
     - extracted
   * - vout 2, 5 and 20 ns after each smpr and smps fall against the fall, every range (mV)
     - 0.5
     - 0.0045 / 0.0072 / 0.0023
     - extracted
   * - Zero-input reading with both samples 2, 5 or 20 ns late, every range (mV)
     - 0.5
     - 0.081 / 0.139 / 0.121
     - extracted
   * - Supply rejection, 1 kHz to 1 MHz, 0.25 pF, -40 / 125 C (fF/mV)
     - 0.1
     - 0.009 / 0.010, 0.013 / 0.013, 0.024 / 0.024
     - extracted
   * - Excitation drive while avdd ramps without dvdd (V)
     - 0.3
     - 0.181 / 0.180 / 0.139
     - extracted
   * - Largest voltage across two terminals of a comparator transistor, three decisions (V)
     - 3.6
     - 3.54 / 3.30 / 3.74 (not met)
     - extracted
   * - Coupling from vout to sum beside the selected units (fF)
     - 1
     - 0.251 / 0.251 / 0.251
     - extracted
   * - Model against transistors, mid-scale, 1 pF range, 5 pF stray (% FS)
     - 0.2
     - 0.0021 / 0.0017 / 0.0053
     - model and extracted
   * - Model against transistors, 90% of full scale, 0.25 pF, 5 pF stray (% FS)
     - 0.2
     - 0.0112 / 0.0113 / 0.0321
     - model and extracted
   * - Model against transistors, zero-input droop at 125 C, 1 pF range (mV)
     - 0.05
     - 0.00002 / 0.00026 / 0.0008
     - model and extracted

Every conversion of the ramp read within 1.40, 1.29 and 1.92 mV of
Vp(Cx - Cref)/(N Cu) at tt, slow_cold and fast_hot, against the 10 mV band,
with Cu the unit measured at the corner, both at the strobe edges and with
both samples 2, 5 or 20 ns late. The ramp's steps are 10% of the
active range's full scale, and 2% within 8% of full scale of each
threshold, in 68 conversions from Cref to Cref + 3 pF and back.
The noise is an estimate from .noise, because ngspice has no periodic noise
analysis and its devices are silent in transient. The curves below are the
settling at tt and 125 C and at slow_cold and -40 C from the same run's
settle bench, and the noise against temperature from the noise bench at
four temperatures (`signoff sim signoff/havcap.toml noise --corner CORNER
--at temp=-40,27,85,125`, 2026-12-25 10:23 UTC, on commit 33a916c). They
are drawn by `python3 -m havcap.plots settle` and `... noise`.

.. image:: settle.png
.. image:: noise_temp.png

With avdd at 0 and vref at 1.2 V, vref supplies 0.97, 0.81 and 1.42 mA
(section 2). While dvdd is absent and avdd is up, vref supplies 13.4 to
15.8 uA, the ladder's own current (startup bench, vref_ua_no_dvdd, in the
same run).

5. Model and transfer curves
----------------------------

The Python model (havcap/model.py) computes each reading from the charge
balance on sum. Its terms are the gain error of the amplifier's finite gain
A0 at the range's feedback factor, 1/(1 + 1/(A0 beta)) with
beta = Cf/(Cf + Cx + Cref + Cstray + Cplate + Cin), the settling of the
integration against the closed-loop time constant 1/(2 pi UGF beta), the
reset injection that is left after the reset level is subtracted, the
leakage into sum over the 4.38 us between the samples, the drift of the held
vcm while the track switch is open, which sum follows with the noise gain
Ctot/Cf, and the noise of the amplifier and of the held vcm through the
two-sample filter 4 sin^2(pi f T). Every parameter comes from a block
simulation at the same corner, run by the model bench on the extracted
amplifier, reset switch and bank and the schematics of the other blocks:
the amplifier's gain over the output swing, unity-gain frequency and noise
from .ac and .noise, each range's capacitance, plate capacitance and leakage
from the bank, the reset switch's injection and leakage from a transient,
and the hold's capacitance and leakage with its track switch open. Vp is
vref as the transistor run of the core reads it at smps, and the wire loads
on sum and on the held node are read from havcap_core as the rig includes
it.

The model bench compares the model with two transistor runs at each corner.
The first is one transient with two cases. Conversions 0 and 1 run at
mid-scale on the 1 pF range (Cx = Cref + 0.4167 pF), the case of the
specification's agreement row. Cx and the range then change while the
reset switch is closed, and conversions 2 and 3 run at 90% of full scale on
the 0.25 pF range (Cx = Cref + 0.1875 pF), where the gain error is 0.05 to
0.17 mV. Both have 5 pF of stray, and the second conversion of each case is
read. The second run is the leak bench's own deck at 125 C, whose zero-input
droop from 4 to 40 us after the step is set against the model's. The drift
of the held vcm carries about a sixth of that droop (0.016 mV at tt), and
the droop row fails for a model without leakage, since the smallest droop
is 0.058 mV.

The table below gives the comparisons and the main parameters. It comes
from the model bench in the clean-clone CI run of commit 33a916c
(2026-12-25 09:51 UTC).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 27 C
     - slow_cold, -40 C
     - fast_hot, 125 C
     - Limit
   * - Model reading, mid-scale, 1 pF range, 5 pF stray (V)
     - 0.496502
     - 0.452065
     - 0.550564
     -
   * - Transistor reading, same case (V)
     - 0.496481
     - 0.452048
     - 0.550511
     -
   * - model_agreement (% FS)
     - 0.0021
     - 0.0017
     - 0.0053
     - 0.2
   * - Model reading, 90% of full scale, 0.25 pF range, 5 pF stray (V)
     - 0.892175
     - 0.812403
     - 0.989166
     -
   * - Transistor reading, same case (V)
     - 0.892062
     - 0.812289
     - 0.988845
     -
   * - model_agreement_fine (% FS)
     - 0.0112
     - 0.0113
     - 0.0321
     - 0.2
   * - Model droop, zero input, 4 to 40 us, 125 C, 1 pF range (mV)
     - 0.0985
     - 0.0577
     - 0.1765
     -
   * - Transistor droop, the leak bench's deck (mV)
     - 0.0985
     - 0.0580
     - 0.1757
     -
   * - Droop difference, signed changes (mV)
     - 0.00002
     - 0.00026
     - 0.00080
     - 0.05
   * - model_inl, worst range (% FS, stretch row)
     - 0.00018
     - 0.00014
     - 0.00075
     - 0.05
   * - Amplifier DC gain, reset level / lowest over the swing (dB)
     - 110.8 / 110.0
     - 107.6 / 107.2
     - 122.5 / 114.6
     -
   * - Unity-gain frequency (MHz)
     - 24.3
     - 21.4
     - 27.7
     -
   * - Cf, 0.25 / 1 / 4 pF range (fF)
     - 252.1 / 1006.9 / 4025.7
     - 276.9 / 1105.9 / 4421.6
     - 227.4 / 908.1 / 3630.2
     -
   * - Leakage into sum, 1 pF range (pA)
     - -0.10
     - -0.01
     - 3.93
     -
   * - Leakage into sum, 1 pF range, at 125 C (pA)
     - 2.31
     - 1.37
     - 3.93
     -
   * - Held vcm, capacitance (pF) and leakage at 125 C (pA)
     - 5.18 / -0.160
     - 5.68 / -0.156
     - 4.69 / -0.171
     -
   * - vref at smps in the transistor run (V)
     - 1.199927
     - 1.199933
     - 1.199921
     -
   * - Reset injection before smpr (fC)
     - -1.31
     - 2.21
     - -5.02
     -

The readings on the ranges differ from the ideal Vp(Cx - Cref)/Cf mainly by
the kit's capacitance corners (Cf is 0.25 pF nominal), which the ramp and
the ADC's calibration take out. Against Vp(Cx - Cref)/(N Cu), with Cu the
unit measured at the corner, the model at fast_hot reads within 0.2 mV on the 0.25 pF
range and up to 2.9 mV at 115% of full scale on the 4 pF range, where the
range ratio of the extracted bank (0.21%) shows. The curves below are the
model's, from the parameters that the model bench wrote at each corner in
the CI run above (`python3 -m havcap.model_plots OUTPUT PARAMETERS.json
...`, which writes the command into each PNG).

.. image:: model_transfer_range0.png
.. image:: model_transfer_range1.png
.. image:: model_transfer_range2.png
.. image:: model_error_fast_hot.png

The planted fault reset_dummy_halved draws the reset switch's sum-side dummy
at half its width, and the pedestal row catches it (183 mV against 50 mV at
tt on the 0.25 pF range in the CI run above). Its injection cancels in the
reading, so the model's reading does not move. The smaller dummy leaks less
out of sum, which raises the model's leakage into sum at 125 C on the 1 pF
range from 2.31 to 4.14 pA and its droop from 0.099 to 0.164 mV at tt, and
the leak bench's deck follows within 0.0001 mV. The transistor reading moves
by 0.43 mV, and the agreement from 0.010 to 0.033% of full scale (model
bench on a patched copy of commit 894765e at tt, 2026-12-24 22:00 UTC).

The planted fault bias_output_finger_width gives the bias output XNout its
finger width as w, so it sinks half of the 10 uA from ibp and the
amplifier's tail and load run at half current. At tt the model's DC gain
falls from 110.8 to 77.5 dB, its unity-gain frequency from 24.3 to
12.0 MHz, and the gain term of the mid-scale reading on the 1 pF range
grows from -0.02 to -0.97 mV (model bench on a patched copy of commit
894765e, 2026-12-24 22:10 UTC). The supply_rejection row catches it at
slow_cold and 125 C (0.128 fF/mV against 0.1 in the CI run above).

6. Range logic
--------------

havcap_logic is synthesised from SystemVerilog (rtl/) into the kit's 1.2 V
cells and taken through the kit's stock OpenROAD flow to a routed layout by
one script (havcap/flow_bench.py, flow/). The flow times the slow (1.08 V,
125 C) and fast (1.32 V, -40 C) Liberty corners with a 5% derate. Its own
LVS step (make lvs) fails as the flow is installed and is not run, and the
kit's KLayout DRC deck is not run on the logic's GDS, so the violation count
is the detailed router's.

The table below gives the logic's figures from `signoff sim
signoff/havcap.toml flow` and `... logic`, 2026-12-25 09:16 UTC, on the RTL
of this datasheet.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - Cells after synthesis
     - 103 (2039 um2)
     -
   * - Worst setup slack, slow and fast Liberty (ns)
     - 154.86
     - 0 or more
   * - Worst hold slack, slow and fast Liberty (ns)
     - 0.131
     - 0 or more
   * - Routing violations after detailed route
     - 0
     - 0
   * - Logic bench mismatches against its reference model, three seeds
     - 0 of 417,984 checks
     - 0
   * - Unknown output bits after reset, inputs known and unknown
     - 0 of 2,720 samples
     - 0

The logic bench (benches/logic_tb.sv) drives every range with every pair of
hi and lo, fix with each fix_range code, resets at 19 slot positions and 240
random conversions, and compares every output in every slot with a reference
model of the slot table and range rule. It also reports any switch or
comparator control that changes on the edge on which smpr or smps falls. The
reset test (benches/logic_reset_tb.sv) asserts rst_n before the first clock
edge and in mid-conversion, with the inputs known and unknown. The planted
fault range_down_on_hi, the down step taken from hi in place of lo, gives
12,794 mismatches.

7. Layout
---------

The amplifier, the reset switch and the feedback bank are drawn by Magic
Tcl scripts (layout/) from the kit's device generators. Each passes the
kit's DRC deck and matches its schematic in LVS, and the benches simulate
its extracted netlist (capacitance only). The amplifier's input pair is a
common-centroid quad, and the bank's 21 units sit in a 5 by 5
common-centroid array with four dummy corners, every unit ringed by a
grounded shield.

.. image:: ota_layout.png
.. image:: tg_rst_layout.png
.. image:: cf_bank_layout.png

8. Open items
-------------

The items below are still open and are on the project's pending list.

.. list-table::
   :header-rows: 1

   * - Item
     - State
   * - Electrostatic self-test driven by the excitation duty cycle
     - later work, not built
   * - Comparator transistor voltages at fast_hot
     - 3.74 V against 3.6 V after five recorded attempts (Design notes,
       notes 38 and 39). At a 3.6 V supply the latch nodes x1 and x2 float
       below avss from the fall of cth to the precharge, most of slot 28, by
       up to 0.14 V at fast_hot and 0.28 V at ff, 3.6 V, -40 C (3.88 V;
       `signoff sim signoff/havcap.toml stress`, 2026-12-25 09:53 UTC,
       Design notes, note 38)
