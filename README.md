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
the worst figure of each corner. The amplifier, the reset switch and the
feedback bank are simulated from their extracted layouts (capacitance only),
and every other block from its schematic with estimated wire loads and
junction areas on every device. The datasheet (doc/datasheet.rst) gives
every figure with its view.

Run: the clean-clone `.ci/run` of commit 33a916c, with an empty HOME and the
locked limits beside it, started 2026-12-25 at 09:51 UTC and timed with
`/usr/bin/time -v`. It passed in 29.1 minutes on 8 cores and 150.0 minutes
of CPU (Design notes, note 30), with all five planted faults caught. A
second and a third clean-clone run, of commits 700a56d (10:38 UTC) and
3d9d48d (13:17 UTC), which differ only in documents, gave every figure the
same and took 31.4 and 26.2 minutes and 174.5 and 138.3 minutes of CPU.
`signoff run` ended with SIGNOFF PASS for ota, tg_rst and cf_bank and with
SIGNOFF OPEN for havcap, because the comparator_voltage row misses at
fast_hot and stands on the pending list (Design notes, note 38). Rows that
are not met, or not built, are listed in signoff/pending and shown as such.
The margin is the limit less the worst figure, in the row's unit.

| Row | Limit | tt | slow_cold | fast_hot | Margin | Status |
|---|---|---|---|---|---|---|
| function_typical (graded ramp, wrong conversions) | 0 | 0 of 68 | | | see below | met |
| function (graded ramp, wrong conversions) | 0 | 0 of 68 | 0 of 68 | 0 of 68 | see below | met |
| function_late (project row), the same with both samples 2, 5 or 20 ns late | 0 | 0 of 68 | 0 of 68 | 0 of 68 | | met |
| settling, 0.25 pF, 5 pF stray (-40 / 125 C) | 4 us | 2.26 / 2.58 | 2.54 / 2.87 | 2.00 / 2.30 | 1.13 us | met |
| stray, 1 pF range | 0.25 % | 0.0019 | 0.0027 | 0.0034 | 0.247 % | met |
| INL, 1 pF range | 0.1 % FS | 0.0004 | 0.0004 | 0.0004 | 0.0996 % FS | met |
| leakage droop at 125 C | 5 mV | 0.099 | 0.058 | 0.176 | 4.82 mV | met |
| offset, mean and 3 sigma, 30 samples (lower / upper bound) | 10 mV | -0.011 / 0.002 | -0.008 / 0.000 | -0.024 / -0.023 | 9.98 mV | met |
| noise from .noise, estimate (-40 / 125 C) | 0.3 fF | 0.160 / 0.224 | 0.164 / 0.229 | 0.159 / 0.221 | 0.071 fF | met |
| power at typical | 2.5 mW | 1.310 | | | 1.19 mW | met |
| stability, smallest phase margin | 60 deg | 77.8 | 78.2 | 77.0 | 17.0 deg | met |
| startup, bias within 5% after the ramp | 20 us | 0 | 0 | 0 | 20 us | met |
| model agreement, mid-scale, 1 pF range | 0.2 % FS | 0.0021 | 0.0017 | 0.0053 | 0.195 % FS | met |
| model INL, every range (stretch) | 0.05 % FS | 0.0002 | 0.0001 | 0.0008 | 0.049 % FS | met |
| logic bench, mismatches | 0 | 0 | | | | met |
| logic reset, unknown outputs | 0 | 0 | | | | met |
| flow setup / hold slack, slow and fast Liberty | 0 ns | 154.86 / 0.131 | | | 0.131 ns | met |
| flow routing violations | 0 | 0 | | | | met |
| pedestal (project row), 0.25 / 1 / 4 pF, conversions 0 to 6 | 50 mV | 17.2 / 4.0 / 0.8 | 24.4 / 5.9 / 1.4 | 3.3 / 0.4 / 0.2 | 25.6 mV | met |
| fine_zero (project row), zero-input reading, 0.25 pF | 0.5 mV | 0.082 | 0.139 | 0.121 | 0.36 mV | met |
| strobe_hold (project row), vout 2, 5 and 20 ns after each strobe's fall, every range | 0.5 mV | 0.0045 | 0.0072 | 0.0023 | 0.49 mV | met |
| late_zero (project row), zero-input reading sampled 2, 5 or 20 ns late, every range | 0.5 mV | 0.081 | 0.139 | 0.121 | 0.36 mV | met |
| supply_rejection (project row), avdd ripple (-40 / 125 C) | 0.1 fF/mV | 0.009 / 0.010 | 0.013 / 0.013 | 0.024 / 0.024 | 0.076 fF/mV | met |
| shifter_powerup (project row), drive without dvdd | 0.3 V | 0.181 | 0.180 | 0.139 | 0.12 V | met |
| comparator_voltage (project row), largest voltage across two terminals of a comparator transistor | 3.6 V | 3.54 | 3.30 | 3.74 | -0.14 V | not met at fast_hot, pending |
| sum_vout_coupling (project row), extracted | 1 fF | 0.251 | 0.251 | 0.251 | 0.75 fF | met |
| model_agreement_fine (project row), 90% FS, 0.25 pF, 5 pF stray | 0.2 % FS | 0.0112 | 0.0113 | 0.0321 | 0.168 % FS | met |
| model_droop (project row), model against the leak deck, 125 C | 0.05 mV | 0.00002 | 0.00026 | 0.0008 | 0.049 mV | met |

The ramp is graded: its steps are 10% of the active range's full scale, and
2% within 8% of full scale of each threshold, so every threshold is crossed
with readings in its guard band and just outside it (Design notes, note 32).
Every conversion read within 1% of full scale of Vp(Cx - Cref)/(N Cu).
Worked from each corner's ramp_readings.csv and Cu with the ramp's own
formula, the largest reading errors were 1.40 mV at tt, 1.29 mV at slow_cold
and 1.92 mV at fast_hot, against 10 mV, both at the strobe edges and with
both samples 2, 5 or 20 ns late. The ramps took 19 to 22 minutes a corner.
The five planted faults were caught by these rows (figure of the worst
corner): bias_resistor_length by settling (6.38 us),
bias_output_finger_width by supply_rejection (0.128 fF/mV),
reset_dummy_halved by pedestal (265 mV), sum_beside_out by
sum_vout_coupling (3.55 fF) and range_down_on_hi by the logic bench (12,794
mismatches).

The zero-input reading on the 0.25 pF range was held at -1.46 mV at
fast_hot by 71 pA of PMOS junction leakage into sum. The bank's series
switches now join each group's plate to sum as NMOS alone and the bypasses
join the plates to out, and the reset switch's sum-side PMOS is 1 um with no
dummy, so 4 to 5 pA is left at 125 C (Design notes, note 24). The reset
level steps by 25 mV at most when the reset switch opens (note 23), and
supply ripple reaches the reading 0.025 fF/mV at most (note 22).

The curve below is the ramp at tt from the run above: the reading of each
conversion and the feedback capacitor against Cx - Cref, rising and falling
(doc/ramp_tt.png, made by `python3 -m havcap.plots ramp` from the run's
ramp_readings.csv).

![Ramp at tt](doc/ramp_tt.png)

## 2. Datasheet

The datasheet (doc/datasheet.rst) holds the ports, the power-up order, the
conversion timing, the electrical characteristics with the view and run
behind each figure, the model and its transfer curves, the range logic's
flow and bench figures, and the drawn blocks.

## 3. Design records

The design review (doc/design_review.rst) lists every fault found in the
plan and the built circuit with its test, the design notes
(doc/design_notes.rst) every design failure met with its cause and fix, and
doc/crossings.rst the short benches at the crossings of the corners.

## 4. Layout

The amplifier, the reset switch and the feedback bank are drawn by short Magic
Tcl scripts (layout/) that place the kit's device generators and draw their
own wires. Each drawn block has a configuration of its own in signoff/ with
one row on that block alone, and the main configuration simulates its
extracted netlist (capacitance only) in every bench. The amplifier's
netlist has its parallel fingers merged (`python3 -m havcap.merge_extracted`,
built by `make layout`), which is exact and saves a quarter of the ramp's
CPU time (Design notes, note 21).

The table below gives each drawn block's own rows, from its extracted layout
in its own configuration (`signoff run signoff/BLOCK.toml` in the
clean-clone CI run of commit 33a916c above). Each block passes the kit's DRC
deck with no violation and matches its schematic in LVS.

| Block | Layout | Own row | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| ota | input pair as a common-centroid quad (A B / B A) with dummies, mirror pairs side by side, Crst as two halves within the kit's largest MIM | DC gain at mid-swing, 90 dB or more | 105.4 | 107.1 | 101.6 |
| tg_rst | sum devices on the left, clamp in the middle, out devices on the right, sum and out wires never side by side | on-resistance, 300 ohm or less (also held at ss, 3.0 V, 125 C: 256) | 136 | 145 | 151 |
| cf_bank | 21 units in a 5 by 5 common-centroid array with four dummy corners, every unit ringed by a grounded shield, with four out arms and one tab to its group's plate, plate tracks roofed and flanked by ground, switches in a row on one side | coupling from out to sum with every group off, 1 fF or less | 0.248 | 0.248 | 0.248 |
| cf_bank | (as above) | range_ratio: larger error of the 1 and 4 pF ranges against 4 and 16 units of the 0.25 pF range, 0.3% or less | 0.210 | 0.191 | 0.232 |

The areas are 39,348 um2 (ota), 491 um2 (tg_rst) and 14,121 um2 (cf_bank).

![ota](doc/ota_layout.png)
![tg_rst](doc/tg_rst_layout.png)
![cf_bank](doc/cf_bank_layout.png)

## 5. Building and testing

Two commands do all the set-up on a fresh machine with the tools below:

    make demo    # builds the logic and layouts, runs 19 conversions at typical, plots reading and range
    make test    # pytest, then signoff run on every configuration in signoff/

Both first install the Python packages of requirements.txt into the python3
on PATH (or PYTHON). `make demo` runs the ramp deck's short table on
transistors at tt, up through the three ranges and down again, and writes
build/demo/ramp_tt.png. Its ngspice run took 8.1 minutes in a working tree
with the logic, layouts and packages already built (2026-12-25 10:25 UTC).
Before the comparator repair of design note 38 it took 5.8 minutes and
348 s of CPU in a clean clone with an empty virtual environment first on
PATH, the package installation included; that clean-clone timing has not
been repeated.
`make test` runs the measurement, model and logic tests and then `signoff
run` on signoff/havcap.toml and on the three drawn blocks' configurations.
It took 29.1, 31.4 and 26.2 minutes on 8 cores and 150.0, 174.5 and 138.3
minutes of CPU in the three runs of section 1. It has not been run on a
machine with two cores.
The main run simulates every bench at the three locked corners (and 30
mismatch samples a corner for the offset row), runs the model bench, the
Icarus logic benches and the OpenROAD flow on havcap_logic, judges each
figure against the specification, and plants the faults in tests/faults/ in
copies of the project to show that a row catches each.

Two sweeps run outside CI, from signoff/sweeps/havcap.toml. `make crossings`
runs the short benches at four crossings of process, supply, temperature and
passives (Crossings, in doc/). `make solver-reference` runs twelve autoranged
conversions at tt twice, at the benches' solver setting and at reltol 1e-4,
and prints the largest difference of a reading (Design notes, note 14).

The project needs these tools on the machine: ngspice 45 with its XSPICE
d_cosim and the vlnggen script, Verilator, Icarus Verilog, Magic, Yosys with
read_slang, OpenROAD, KLayout, OpenROAD-flow-scripts under $FLOW_HOME, the
IHP SG13G2 kit under $PDK_ROOT, Python 3 (numpy, scipy, matplotlib and
pytest from requirements.txt), a Python with the klayout module named by
$PYTHON_EXE, which the amplifier's layout script runs, and signoff. signoff is the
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
| benches/ | ngspice testbenches, one a sign-off bench, the shared rig, the model's block decks and the Icarus logic testbenches |
| flow/ | OpenROAD flow configuration and constraints of havcap_logic |
| havcap/ | measurement code run after the benches, the model and its bench, the logic and flow bench scripts, plots |
| tests/ | pytest tests of the measurement code, the model, the logic and flow scripts; tests/cases/ holds their own inputs, tests/faults/ the planted faults |
| signoff/ | sign-off configurations, the locked limits, the pending list and the sweeps outside CI |
| doc/ | datasheet, design review, design notes, crossings, plots |

The technique follows a journal paper on a switched-capacitor readout for an
ultrasensitive capacitive microflowmeter (its title is not part of the copy
held): the charge-integrator readout of its section "Transducer and circuit
operation", the source-follower-isolated Miller capacitor of its Fig. 6, and
the autoranged three-capacitor feedback bank of its section "Full-scale
range".
