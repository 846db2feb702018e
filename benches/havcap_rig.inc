* ============================================================================
* havcap_rig.inc   Core with its logic, buffers, leads and load
* ============================================================================
* Sensor plates and the clock come from the bench. The logic runs in d_cosim,
* and every control reaches the core through a kit buffer on dvdd.
* Benches leave trtol at the 1 that ngspice sets for the XSPICE devices. A
* looser one lets a step span a shifter or latch flip, where the kit's OSDI
* models can run Newton to NaN and the run stops.
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/cells/havcap_core.spice

.subckt havcap_rig avdd dvdd vref clk rst_n fix fix_range0 fix_range1
+ cx_plate cr_plate sum_plate vout sum smpr smps range0 range1

* logic
abridge_in [clk rst_n hi lo fix fix_range0 fix_range1]
+ [d_clk d_rst_n d_hi d_lo d_fix d_fix0 d_fix1] to_logic
.model to_logic adc_bridge in_low={0.3*vddd} in_high={0.7*vddd} rise_delay=10p fall_delay=10p

* Verilator lists a vector's bits most significant first.
alogic [d_fix1 d_fix0 d_fix d_lo d_hi d_rst_n d_clk]
+ [d_track d_range1 d_range0 d_smps d_smpr d_fast d_cmp d_cth d_cs d_sel2 d_sel1 d_sel0 d_exc_b d_exc_a d_rst]
+ range_logic
.model range_logic d_cosim simulation="$ROOT/build/logic/havcap_cosim.so"

abridge_out [d_rst d_exc_a d_exc_b d_sel0 d_sel1 d_sel2 d_cs d_cth d_cmp d_fast d_track d_smpr d_smps d_range0 d_range1]
+ [l_rst l_exc_a l_exc_b l_sel0 l_sel1 l_sel2 l_cs l_cth l_cmp l_fast l_track smpr smps range0 range1] from_logic
.model from_logic dac_bridge out_low=0 out_high={vddd} t_rise=1n t_fall=1n

* control buffers
xbuf_rst   rst   l_rst   dvdd 0 sg13g2_buf_1
xbuf_exa   exc_a l_exc_a dvdd 0 sg13g2_buf_1
xbuf_exb   exc_b l_exc_b dvdd 0 sg13g2_buf_1
xbuf_sel0  sel0  l_sel0  dvdd 0 sg13g2_buf_1
xbuf_sel1  sel1  l_sel1  dvdd 0 sg13g2_buf_1
xbuf_sel2  sel2  l_sel2  dvdd 0 sg13g2_buf_1
xbuf_cs    cs    l_cs    dvdd 0 sg13g2_buf_1
xbuf_cth   cth   l_cth   dvdd 0 sg13g2_buf_1
xbuf_cmp   cmp   l_cmp   dvdd 0 sg13g2_buf_1
xbuf_fast  fast  l_fast  dvdd 0 sg13g2_buf_1
xbuf_track track l_track dvdd 0 sg13g2_buf_1

xcore avdd 0 dvdd vref cx_drv cr_drv sum vout
+ rst exc_a exc_b sel0 sel1 sel2 cs cth cmp fast track hi lo havcap_core

* pads, sensor leads and output load
cpad_cx   cx_drv 0 1p
cpad_cr   cr_drv 0 1p
rlead_cx  cx_drv cx_plate  30
rlead_cr  cr_drv cr_plate  30
rlead_sum sum    sum_plate 30
cload     vout   0         5p

.ends havcap_rig

* ----------------------------------------------------------------------------
* Supplies, reference, clock and reset
* ----------------------------------------------------------------------------
* The supplies rise from zero, dvdd first and avdd from 1 us to 3 us, so a
* transient from uic starts with a true power-up and needs no operating point
* while the logic model still holds every switch open. With both supplies
* rising together, some mismatch samples stopped with a collapsed time step
* while the shifters' latches resolved. The clock is a sine, as from a
* crystal oscillator, into a 2 pF pad. Without the pad the time-step control
* never sees a clock edge and the logic saw edges up to 54 ns late. A pulse
* would put four breakpoints in every period, and a tanh-shaped edge into
* the pad cost 1.7 times the CPU time of the sine (design note 17). The logic
* sees each rising edge 31 ns after the sine's zero crossing, within 0.7 ns.
* The reset pulse starts with an edge, since the logic model sees an
* asynchronous reset only on an edge. Slot 0 of the first conversion starts
* two clock periods after t_release. Each supply and the reference has its
* decoupling capacitor, and each drive pad 1 pF, as on a board.
.subckt havcap_sources avdd dvdd vref clk rst_n params: tclk=312.5n t_release=20.1u
vavdd   avdd_src 0 pwl(0 0 1u 0 3u {vdd})
ravdd   avdd_src avdd 0.5
cavdd   avdd 0 1n
vdvdd   dvdd_src 0 pwl(0 0 1u {vddd})
rdvdd   dvdd_src dvdd 0.5
cdvdd   dvdd 0 1n
vvref   vref_src 0 pwl(0 0 5u 1.2)
rvref   vref_src vref 10
cvref   vref 0 100p
bclk    clk_src 0 v = {vddd} * 0.5 * (1 + sin(6.283185307 * time / tclk))
rclk    clk_src clk 50
cclk    clk 0 2p
vrst_n  rst_n 0 pwl(0 {vddd} 2n {vddd} 4n 0 {t_release} 0 {t_release+2n} {vddd})
.ends havcap_sources
