* cf_bank_coupling: out-to-sum coupling and range ratios of the feedback bank
* ============================================================================
* cf_bank_coupling.sp   Out-to-sum coupling and range ratios of the bank
* ============================================================================
.param vcm    = {0.45*vdd}
.param fmeas  = 1meg
.param rdrv   = 2k
.param sel0   = 0
.param sel1   = 0
.param sel2   = 0

xdut sum out s0 s0b s1 s1b s2 s2b avdd avss cf_bank

* supplies
vavdd  avdd  0  {vdd}
vavss  avss  0  0

* integrator nodes
* The amplifier holds sum at vcm, so its source carries the coupled current.
vsum   sum   0  {vcm}
vout   out   0  {vcm + 0.5}  ac 1

* range controls
* Each control comes from a shifter's output stage, about 2 kohm.
vs0    s0_drv   0  {sel0*vdd}
vs0b   s0b_drv  0  {(1 - sel0)*vdd}
vs1    s1_drv   0  {sel1*vdd}
vs1b   s1b_drv  0  {(1 - sel1)*vdd}
vs2    s2_drv   0  {sel2*vdd}
vs2b   s2b_drv  0  {(1 - sel2)*vdd}
rs0    s0_drv   s0   {rdrv}
rs0b   s0b_drv  s0b  {rdrv}
rs1    s1_drv   s1   {rdrv}
rs1b   s1b_drv  s1b  {rdrv}
rs2    s2_drv   s2   {rdrv}
rs2b   s2b_drv  s2b  {rdrv}

.csparam fmeas = {fmeas}
.control
save i(vsum) v(out)

* every group deselected
ac lin 1 $&fmeas $&fmeas
let coupling_ff = 1e15 * imag(i(vsum) / v(out)) / (2 * pi * $&fmeas)
echo "coupling_ff = $&coupling_ff"

* 0.25 pF group selected
alterparam sel0 = 1
reset
ac lin 1 $&fmeas $&fmeas
let c0_ff = 1e15 * imag(i(vsum) / v(out)) / (2 * pi * $&fmeas)
echo "c0_ff = $&c0_ff"
set c0_value = $&c0_ff

* 1 pF group selected
alterparam sel0 = 0
alterparam sel1 = 1
reset
ac lin 1 $&fmeas $&fmeas
let c1_ff = 1e15 * imag(i(vsum) / v(out)) / (2 * pi * $&fmeas)
echo "c1_ff = $&c1_ff"
set c1_value = $&c1_ff

* 4 pF group selected
alterparam sel1 = 0
alterparam sel2 = 1
reset
ac lin 1 $&fmeas $&fmeas
let c2_ff = 1e15 * imag(i(vsum) / v(out)) / (2 * pi * $&fmeas)
echo "c2_ff = $&c2_ff"

* range ratio
* Each range is held against its count of the unit measured on the 0.25 pF
* range, as the ramp judges its readings. Each plot keeps its own vectors, so
* the earlier figures come from variables.
let err1 = abs($c1_value / (4 * $c0_value) - 1)
let err2 = abs(c2_ff / (16 * $c0_value) - 1)
let ratio_error_pct = 50 * (err1 + err2 + abs(err1 - err2))
echo "ratio_error_pct = $&ratio_error_pct"
.endc
.end
