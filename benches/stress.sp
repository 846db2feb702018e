* stress: terminal voltages of the comparators' transistors through three decisions
* ============================================================================
* stress.sp   Comparator device voltages, 0.25 pF range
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
.param tstop     = {t_slot0 + 2*tconv + 30*tclk}

xsources avdd dvdd vref clk rst_n havcap_sources tclk={tclk} t_release={t_release}
vfix    fix 0 {vddd}
vfix0   fix_range0 0 0
vfix1   fix_range1 0 0

xrig avdd dvdd vref clk rst_n fix fix_range0 fix_range1
+ cx_plate cr_plate sum_plate vout sum smpr smps range0 range1 havcap_rig

* sensor
* Cx - Cref in fF: 50%, 115% and 0% of full scale, so that each comparator
* decides both ways.
.func steps(k) {k < 1 ? 104.1667 : k < 2 ? 239.5833 : 0}
.func stairs(u) {steps(floor(u) - 1) + (steps(floor(u)) - steps(floor(u) - 1)) * min(1, (u - floor(u)) * tconv / tedge)}
bcx_count cx_count 0 v = stairs((time - t_first) / tconv + 1e-9)
xsensor   cx_plate cr_plate sum_plate cx_count cx_value sensor cref={cref_val} cx_step={cx_step} stray={stray}

.csparam tstop = {tstop}
.option method=gear reltol=1e-3
.control
set filetype=binary
* The post script takes every comparator transistor from the run's netlist
* and stops on a terminal whose node is not saved here.
save v(avdd) v(vout) v(smpr) v(smps)
foreach node cmp_h cs_h cs_hb cth_h cth_hb t_hi t_lo q_hi q_lo
  save v(xrig.xcore.{$node})
end
foreach comparator xcmp_hi xcmp_lo
  foreach node thr bot inp ps d1 d2 ld on1 on2 ck x1 x2 tail o1 o2 i1 i2 q1 q2 qd
    save v(xrig.xcore.{$comparator}.{$node})
  end
end
tran 20n $&tstop uic
write stress.raw
.endc
.end
