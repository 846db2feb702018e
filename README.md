# Havcap

Havcap is a switched-capacitor capacitance-to-voltage readout macro for IHP
SG13G2 (sg13_hv devices, avdd 3.0 to 3.6 V, -40 to 125 C). It reads a
capacitive membrane pressure sensor of about 4 pF in a gas mass-flow
controller and converts once every 10 us:

    Vout - Vreset = Vp (Cx - Cref) / Cf,    Vp = 1.2 V (vref)

Cf is one of three cap_cmim feedback capacitors (0.25, 1 or 4 pF), chosen by
two window comparators and a range state machine in SystemVerilog. Full scale
is 1.0 V above the reset level, which is sampled after the reset switch opens,
so reset kT/C, switch injection and amplifier offset cancel in the external
ADC's difference of the smpr and smps samples.

```
                 vref ─┬──────────────────────────────┐
                       │ tg_exc x4                    │ ladder (rppd)
   cx_drv ◄────────────┤ (vref / avss)                ├─ vcm (0.45 avdd, filtered), vcm_div
   cr_drv ◄────────────┘                              ├─ t_hi, t_lo (taps of vref)
                                                      │
   sum ──┬── cf_bank (0.25 / 1 / 4 pF) ──┬── vout ────┼──► comparator hi ─► level_dn ─► hi
         ├── tg_rst (midpoint on vcm_div)┤            └──► comparator lo ─► level_dn ─► lo
         └── ota (-) ; vcm_hold at (+) ──┘
                bias ─► ota                 level_up x11 ◄─ havcap_logic (1.2 V) ◄── clk, rst_n
       rst_driver ─► tg_rst, ota reset mode
```

## 1. Results

The table below holds the specification's rows and the project's own, with
the figures of the sign-off run named under it. The amplifier, the reset
switch and the feedback bank are simulated from their extracted layouts
(capacitance only), and every other block from its schematic with estimated
wire loads and junction areas on every device. Rows that are not met, or not
built, are listed in signoff/pending and shown as such.

Run: `.ci/run` (`make test`, then `signoff run` on every configuration) on a
clean clone of commit 1b2a93a with an empty HOME, beside a copy of the locked
limits, started 2026-12-24 at 05:31 UTC. It ended with SIGNOFF OPEN for
havcap, every failed row being on the pending list, and SIGNOFF PASS for the
ota, tg_rst and cf_bank configurations, with the lock compared and passed. The
ramps took 80 to 85 minutes a corner and the whole run 89 minutes on 8 cores.
An earlier clean-clone run of commit 1c14aa3 (03:53 UTC), whose circuit and
benches are the same, gave the same figures to every printed digit. "open"
means the row is on the pending list. The margin is the limit less the worst
figure, in the row's unit.

| Row | Limit | tt | slow_cold | fast_hot | Margin | Status |
|---|---|---|---|---|---|---|
| function_typical (ramp, wrong conversions) | 0 | 0 of 203 | | | see below | met |
| function (ramp, wrong conversions) | 0 | 0 of 203 | 0 of 203 | 0 of 203 | see below | met |
| settling, 0.25 pF, 5 pF stray (-40 / 125 C) | 4 us | 2.33 / 2.66 | 2.61 / 2.95 | 2.06 / 2.37 | 1.05 us | met |
| stray, 1 pF range | 0.25 % | 0.0021 | 0.0028 | 0.0034 | 0.247 % | met |
| INL, 1 pF range | 0.1 % FS | 0.0004 | 0.0006 | 0.0003 | 0.099 % FS | met |
| leakage droop at 125 C | 5 mV | 1.94 | 1.52 | 2.62 | 2.38 mV | met |
| offset, \|mean\| + 3 sigma, 30 samples | 10 mV | 0.004 | 0.002 | 0.344 | 9.66 mV | met |
| noise from .noise, estimate (-40 / 125 C) | 0.3 fF | 0.167 / 0.232 | 0.170 / 0.237 | 0.165 / 0.229 | 0.063 fF | met |
| power at typical | 2.5 mW | 1.352 | | | 1.15 mW | met |
| stability, smallest phase margin | 60 deg | 77.5 | 77.8 | 76.6 | 16.6 deg | met |
| startup, bias within 5% after the ramp | 20 us | 0 | 0 | 0 | 20 us | met |
| pedestal (project row), 0.25 / 1 / 4 pF, conversions 0 to 9 | 50 mV | 5.6 / 1.2 / 0.2 | 18.3 / 4.5 / 1.1 | 15.1 / 4.0 / 1.2 | 31.7 mV | met |
| fine_zero (project row), zero-input reading, 0.25 pF | 0.5 mV | 0.058 | 0.142 | 1.464 | -0.96 mV | open |
| strobe_hold (project row), 20 ns after smpr, 3.2 MHz clock | 0.5 mV | 0.016 | 0.009 | 0.011 | 0.48 mV | met |
| supply_rejection (project row), avdd ripple (-40 / 125 C) | 0.1 fF/mV | 0.011 / 0.012 | 0.019 / 0.020 | 0.015 / 0.014 | 0.080 fF/mV | met |
| shifter_powerup (project row), drive without dvdd | 0.3 V | 0.181 | 0.181 | 0.141 | 0.12 V | met |
| sum_vout_coupling (project row), extracted | 1 fF | 0.385 | 0.385 | 0.385 | 0.61 fF | met |
| model agreement, model INL | 0.2 / 0.05 % FS | model not built | | | | open |
| logic bench, reset test, flow slack and DRC | 0 | not built | | | | open |

Every conversion of the ramp read within 1% of full scale of
Vp(Cx - Cref)/(N Cu). Worked from each corner's ramp_readings.csv and Cu
with the ramp's own formula, the largest reading errors were 1.61 mV at tt,
1.52 mV at slow_cold and 2.02 mV at fast_hot, against 10 mV.

The reset level now steps by 18 mV at most when the reset switch opens,
where it stepped by up to 1.24 V and alternated from one conversion to the
next on the 0.25 pF range (Design notes, note 23). The zero-input reading on
that range is held by leakage into sum at 125 C, 71 pA from the PMOS
junctions of the reset switch and the deselected bank groups, which the
0.5 mV row cannot take (Design notes, note 24). The same leakage moves the
offset row's reading at fast_hot to -0.34 mV. Supply ripple reaches the
reading 0.02 fF/mV at most, against 0.61 fF/mV before the vcm hold (Design
notes, note 22). The drawn blocks' own rows, from the same run, are in
section 4.

The startup bench also prints the first reading within 1% of full scale,
8.7 us after rst_n at every corner, the vref current while dvdd is absent,
13.4 to 15.8 uA, the ladder's own current, with a peak of 77 uA while avdd
ramps (slow_cold), and the vref current with avdd and dvdd held at 0 (0.81
to 1.42 mA, section 2).

The curve below is the ramp at tt with the amplifier, reset switch and bank
extracted (`signoff sim signoff/havcap.toml ramp --corner tt`, 2026-12-24,
03:24 UTC, on the circuit of this commit): the reading of each conversion and
the feedback capacitor against Cx - Cref, rising and falling
(doc/ramp_tt.png, made by `python3 -m havcap.plots` from the run's
ramp_readings.csv).

![Ramp at tt](doc/ramp_tt.png)

## 2. Ports

The macro's top level is havcap_core (cells/havcap_core.spice). Its logic-side
controls come from havcap_logic (rtl/), through a kit buffer each.

| Port | Direction | Meaning |
|---|---|---|
| avdd, avss | supply | 3.0 to 3.6 V analog supply and ground |
| dvdd | supply | 1.08 to 1.32 V logic supply of the shifters |
| vref | in | 1.2 V excitation reference (Vp) |
| cx_drv, cr_drv | out | drive plates of Cx and Cref |
| sum | inout | shared sensor plate, summing node |
| vout | out | integrator output, 5 pF load |
| rst, exc_a, exc_b, sel0..2, cs, cth, cmp, fast, track | in | 1.2 V controls from havcap_logic |
| hi, lo | out | comparator decisions at 1.2 V: hi above 90%, lo above 15% of full scale |

The supplies may come up in either order, but vref must not rise more than
0.3 V above avdd. With avdd at 0 and vref at 1.2 V the PMOS of the vref-side
excitation gates conduct from their p+ into their n-well on avdd, and vref
supplies 0.97, 0.81 and 1.42 mA at tt, slow_cold and fast_hot (startup
bench, vref_first_ua, `signoff sim signoff/havcap.toml startup --corner
CORNER`, 2026-12-24). While dvdd is absent every shifter holds its output
low, so no switch joins vref to ground.

havcap_logic has the ports below.

| Port | Direction | Meaning |
|---|---|---|
| clk | in | 3.2 MHz master clock (32 slots of 312.5 ns a conversion) |
| rst_n | in | asynchronous reset; the range is 4 pF while it is low and for the first conversion after it |
| hi, lo | in | comparator decisions, sampled twice |
| fix, fix_range[1:0] | in | hold the range given (0: 0.25 pF, 1: 1 pF, 2 and 3: 4 pF) |
| rst, exc_a, exc_b, sel[2:0], cs, cth, cmp, fast, track | out | switch and comparator controls |
| smpr, smps | out | ADC strobes; the ADC samples vout on their falling edges |
| range[1:0] | out | range of the conversion in progress |

## 3. Conversion timing

The slot table below is what havcap_seq drives. exc_a stays on through slot 11,
so the smpr edge at the end of slot 10 is a slot away from any switch edge.

| Slots | Action |
|---|---|
| 0 to 2 | reset (rst, exc_a on, track on), new range applied at slot 0 |
| 3 | reset, track off: the amplifier's + input holds vcm |
| 4 | reset level: rst off |
| 5 to 10 | reset level: cs on, smpr high in slot 10 |
| 11 | exc_a still on |
| 12 | break, both excitation phases off |
| 13 to 25 | integrate (exc_b on), smps high in slot 25, 4.06 us after the step |
| 26 to 27 | compare: cth on, cmp high in slot 27 |
| 28 | decisions registered |
| 29 to 31 | restore: rst and track on, exc_b off at 29, exc_a on at 30 |

Only the reset switch and the amplifier's reset mode change at the edge into
slot 4. The comparators join vout a slot later, because their sampling
capacitors still hold the last conversion's levels. The vcm hold opens a slot
earlier, while the integrator still follows its + input, so its kick does not
reach the reading, and avdd ripple on vcm cannot reach the amplifier between
the two samples.

After rst_n rises, one whole slot passes in the reset state before slot 0, so
exc_a never turns on within a slot of an asynchronous reset. fast is high from
rst_n low until that slot, bypassing the vcm filter resistor. The range rule
acts only once the first conversion has been compared (slot 28), so
conversion 0 runs on 4 pF unless fix is high.

## 4. Layout

The amplifier, the reset switch and the feedback bank are drawn by short Magic
Tcl scripts (layout/) that place the kit's device generators and draw their
own wires. Each drawn block has a configuration of its own in signoff/ with
one row on that block alone, and the main configuration simulates its
extracted netlist (capacitance only) in every bench. The amplifier's
netlist has its parallel fingers merged (`python3 -m havcap.merge_extracted`,
built by `make layout`), which is exact and saves a quarter of the ramp's
CPU time (Design notes, note 21).

| Block | Layout | Own row | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| ota | input pair as a common-centroid quad (A B / B A) with dummies, mirror pairs side by side, Crst as two halves within the kit's largest MIM | DC gain at mid-swing, 90 dB or more | 105.4 | 107.1 | 101.6 |
| tg_rst | sum devices on the left, clamp in the middle, out devices on the right, sum and out wires never side by side | on-resistance, 300 ohm or less (also held at ss, 3.0 V, 125 C: 256) | 136 | 145 | 151 |
| cf_bank | 21 units in a 5 by 5 common-centroid array with four dummy corners, every unit ringed by a grounded shield, with four sum arms and one tab, bottom-plate tracks roofed and flanked by ground, switches in a row on one side | coupling from out to sum with every group off, 1 fF or less | 0.383 | 0.383 | 0.383 |
| cf_bank | (as above) | range_ratio: larger error of the 1 and 4 pF ranges against 4 and 16 units of the 0.25 pF range, 0.3% or less | 0.208 | 0.203 | 0.230 |

These figures are from each block's extracted layout in its own
configuration, in the same clean-clone run as section 1. Each block passes
the kit's DRC deck with no violation and matches its schematic in LVS. The
areas are 39,348 um2 (ota), 491 um2 (tg_rst) and 14,121 um2 (cf_bank). The
same run planted the two faults of tests/faults/ in copies of the project,
and both were caught: a bias resistor drawn twice as long missed the
settling row (4.3 to 6.6 us), and a sum wire routed beside the out riser of
the reset switch missed sum_vout_coupling (3.69 fF).

![ota](doc/ota_layout.png)
![tg_rst](doc/tg_rst_layout.png)
![cf_bank](doc/cf_bank_layout.png)

## 5. Building and testing

Two commands do all the set-up on a fresh machine with the tools below:

    make demo    # builds the logic and layouts, runs the ramp at typical, plots reading and range
    make test    # pytest, then signoff run on every configuration in signoff/

`make demo` writes build/demo/ramp_tt.png and takes about 80 minutes, because
the ramp keeps the solver's trtol at 1 (Design notes, note 13).
`make test` runs the measurement and logic tests and then `signoff run` on
signoff/havcap.toml and on the three drawn blocks' configurations. The main
run simulates every bench at the three locked corners (and 30 mismatch
samples a corner for the offset row), judges each figure against the
specification, and plants the faults in tests/faults/ in copies of the
project to show that a row catches each.

Two sweeps run outside CI, from signoff/sweeps/havcap.toml. `make crossings`
runs the short benches at four crossings of process, supply, temperature and
passives (Crossings, in doc/). `make solver-reference` runs twelve autoranged
conversions at tt twice, at the benches' solver setting and at reltol 1e-4,
and prints the largest difference of a reading (Design notes, note 14).

The project needs these tools on the machine: ngspice 45 with its XSPICE
d_cosim and the vlnggen script, Verilator, Icarus Verilog, Magic, the IHP
SG13G2 kit under $PDK_ROOT, Python 3 with the klayout module (numpy, scipy,
matplotlib, pytest from requirements.txt) and signoff. signoff is the
project's sign-off tool and is not part of this repository. The last line of
a signoff run is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed is on the pending list
(signoff/pending), which CI prints.

## 6. Repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block, and havcap_core |
| layout/ | Magic Tcl scripts of the drawn blocks |
| rtl/ | havcap_seq, havcap_range, havcap_logic and the d_cosim wrapper havcap_cosim |
| benches/ | ngspice testbenches, one a sign-off bench, and the shared rig |
| havcap/ | measurement code run after the benches (readings, settling, noise) |
| tests/ | pytest tests of the measurement code and the range logic; tests/cases/ holds their own inputs, tests/faults/ the planted faults |
| signoff/ | sign-off configurations, the locked limits, the pending list and the sweeps outside CI |
| doc/ | design review, design notes, crossings, plots |

The technique follows a journal paper on a switched-capacitor readout for an
ultrasensitive capacitive microflowmeter (its title is not part of the copy
held): the charge-integrator readout of its section "Transducer and circuit
operation", the source-follower-isolated Miller capacitor of its Fig. 6, and
the autoranged three-capacitor feedback bank of its section "Full-scale
range".
