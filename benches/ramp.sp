* ramp: graded Cx ramp at 100 kHz on transistors, wrong conversions
* ============================================================================
* ramp.sp   Cx ramp through all three ranges
* ============================================================================
.include $ROOT/benches/havcap_rig.inc
.include $ROOT/benches/sensor.inc

.param tclk      = 312.5n
.param tconv     = {32*tclk}
.param t_release = {24*tclk + 100n}
.param t_slot0   = {26*tclk}
.param t_first   = {t_slot0 + tclk + 50n}
.param tedge     = 20n
.param cref_val  = 4p
.param cx_step   = 1f
.param stray     = 5p
.param demo      = 0
.param conversions = {demo ? 19 : 68}
.param tstop     = {t_slot0 + conversions*tconv + 12*tclk}

* supplies, clock and reset
xsources avdd dvdd vref clk rst_n havcap_sources tclk={tclk} t_release={t_release}
vfix    fix 0 0
vfix0   fix_range0 0 0
vfix1   fix_range1 0 0

xrig avdd dvdd vref clk rst_n fix fix_range0 fix_range1
+ cx_plate cr_plate sum_plate vout sum smpr smps range0 range1 havcap_rig

* sensor
* Cx - Cref in fF for each conversion, stepped in slot 1 while the reset
* switch is closed. Steps are 10% of the active range's full scale, and 2%
* within 8% of full scale of each threshold, so every threshold is crossed
* with a reading in its guard band and one just outside on either side.
* demo = 1 takes the short demonstration table in place of the ramp.
* Tables and conversion count written by `python3 -m havcap.ramp table`.
.func cx_table(k) {pwl(k,
+ 0, 0.0000, 1, 0.0000, 2, 0.0000, 3, 20.8333,
+ 4, 41.6667, 5, 62.5000, 6, 83.3333, 7, 104.1667,
+ 8, 125.0000, 9, 145.8333, 10, 166.6667, 11, 170.8333,
+ 12, 175.0000, 13, 179.1667, 14, 183.3333, 15, 187.5000,
+ 16, 191.6667, 17, 195.8333, 18, 200.0000, 19, 204.1667,
+ 20, 287.5000, 21, 370.8333, 22, 454.1667, 23, 537.5000,
+ 24, 620.8333, 25, 683.3333, 26, 700.0000, 27, 716.6667,
+ 28, 733.3333, 29, 750.0000, 30, 766.6667, 31, 783.3333,
+ 32, 800.0000, 33, 816.6667, 34, 1150.0000, 35, 1483.3333,
+ 36, 1816.6667, 37, 2150.0000, 38, 2483.3333, 39, 2816.6667,
+ 40, 3000.0000, 41, 2666.6667, 42, 2333.3333, 43, 2000.0000,
+ 44, 1666.6667, 45, 1333.3333, 46, 1000.0000, 47, 766.6667,
+ 48, 700.0000, 49, 633.3333, 50, 566.6667, 51, 500.0000,
+ 52, 433.3333, 53, 366.6667, 54, 300.0000, 55, 233.3333,
+ 56, 191.6667, 57, 175.0000, 58, 158.3333, 59, 141.6667,
+ 60, 125.0000, 61, 108.3333, 62, 91.6667, 63, 75.0000,
+ 64, 58.3333, 65, 37.5000, 66, 16.6667, 67, 0.0000)}
.func demo_table(k) {pwl(k,
+ 0, 0.0000, 1, 0.0000, 2, 0.0000, 3, 100.0000,
+ 4, 195.0000, 5, 400.0000, 6, 600.0000, 7, 800.0000,
+ 8, 1500.0000, 9, 2500.0000, 10, 3000.0000, 11, 2000.0000,
+ 12, 1000.0000, 13, 380.0000, 14, 300.0000, 15, 200.0000,
+ 16, 90.0000, 17, 40.0000, 18, 0.0000)}
* A ternary on demo here makes ngspice lose the table functions.
.func steps(k) {demo * demo_table(max(0, min(k, conversions - 1))) + (1 - demo) * cx_table(max(0, min(k, conversions - 1)))}
.func stairs(u) {steps(floor(u) - 1) + (steps(floor(u)) - steps(floor(u) - 1)) * min(1, (u - floor(u)) * tconv / tedge)}
bcx_count cx_count 0 v = stairs((time - t_first) / tconv + 1e-9)
xsensor   cx_plate cr_plate sum_plate cx_count cx_value sensor cref={cref_val} cx_step={cx_step} stray={stray}

* unit capacitor
* One more bank, with the 0.25 pF capacitor selected, gives Cu at this corner.
xunit_bank unit_sum unit_out avdd 0 0 avdd 0 avdd avdd 0 cf_bank
vunit_sum  unit_sum 0 pwl(0 0 5u 1.5)
vunit_out  unit_out 0 pwl(0 0 5u 1.5 8u 1.5 9u 2.5)

.csparam tstop = {tstop}
.csparam demo = {demo}
.csparam conversions = {conversions}
.option method=gear reltol=1e-3
.control
set filetype=binary
save v(vout) v(smpr) v(smps) v(range0) v(range1) v(cx_value) i(vunit_sum)
tran 50n $&tstop uic
meas tran unit_charge integ i(vunit_sum) from=7.5u to=11u
let cu = abs(unit_charge) / 1.0
echo "cu_ff = $&cu"
let cu_f = cu
write ramp.raw v(vout) v(smpr) v(smps) v(range0) v(range1) v(cx_value)
echo "cu_farad = $&cu_f" > ramp_unit.txt
echo "demo = $&demo" >> ramp_unit.txt
echo "conversions = $&conversions" >> ramp_unit.txt
.endc
.end
