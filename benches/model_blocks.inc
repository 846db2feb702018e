* ============================================================================
* model_blocks.inc   Block cases for the readout model's parameters
* ============================================================================
* Each case carries its own supply and bias, so many cases share one operating
* point, one AC run and one noise run. vcm is a parameter of the deck.

* ----------------------------------------------------------------------------
* Amplifier gain at one output level
* ----------------------------------------------------------------------------
* The shift source in the DC feedback sets vout at vcm + shift. The inductor
* holds the loop at DC and is open above 1 Hz, so gain is taken from the true
* differential input, as in the ota's own gain bench.
.subckt amp_case inp inn out params: shift=0
vavdd  avdd 0 {vdd}
xbias  ibn ibp avdd 0 bias
xota   inp inn out 0 avdd ibn ibp avdd 0 ota
vshift out fb dc {shift}
rfb    fb inn 1g
lfb    fb inn 1e12
cin    inn 0 5p
cload  out 0 5p
cnext  out 0 0.5p
.ends amp_case

* ----------------------------------------------------------------------------
* Amplifier input capacitance and input-to-output coupling
* ----------------------------------------------------------------------------
* inn and out reach AC ground through 1 uF each, so the amplifier sets its own
* operating point while either side is driven alone.
.subckt amp_port params: drive_in=0 drive_out=0
vavdd  avdd 0 {vdd}
xbias  ibn ibp avdd 0 bias
xota   inp inn out 0 avdd ibn ibp avdd 0 ota
vinp   inp 0 {vcm}
vin    inn inn_hold dc 0 ac {drive_in}
chin   inn_hold 0 1u
vout   out out_hold dc 0 ac {drive_out}
chout  out_hold 0 1u
rfb    out inn 1g
lfb    out inn 1e12
.ends amp_port

* ----------------------------------------------------------------------------
* Feedback bank with one range selected
* ----------------------------------------------------------------------------
* The amplifier holds sum at vcm, so the sum source carries the coupled and
* leaked current. Each control comes from a shifter's output stage.
.subckt bank_case params: sel0=0 sel1=0 sel2=0 level=0 drive_sum=0 rdrv=2k
vavdd  avdd 0 {vdd}
vsum   sum  0 dc {vcm} ac {drive_sum}
vout   out  0 dc {vcm + level} ac {1 - drive_sum}
vs0    s0_drv  0 {sel0*vdd}
vs0b   s0b_drv 0 {(1 - sel0)*vdd}
vs1    s1_drv  0 {sel1*vdd}
vs1b   s1b_drv 0 {(1 - sel1)*vdd}
vs2    s2_drv  0 {sel2*vdd}
vs2b   s2b_drv 0 {(1 - sel2)*vdd}
rs0    s0_drv  s0  {rdrv}
rs0b   s0b_drv s0b {rdrv}
rs1    s1_drv  s1  {rdrv}
rs1b   s1b_drv s1b {rdrv}
rs2    s2_drv  s2  {rdrv}
rs2b   s2b_drv s2b {rdrv}
xdut   sum out s0 s0b s1 s1b s2 s2b avdd 0 cf_bank
.ends bank_case

* ----------------------------------------------------------------------------
* Reset switch open, integrate state
* ----------------------------------------------------------------------------
* The midpoint clamp sees the 44k and 36k divider that feeds it in the core.
.subckt switch_case params: level=0 drive_sum=0 rdrv=200
vavdd  avdd 0 {vdd}
vsum   sum  0 dc {vcm} ac {drive_sum}
vout   out  0 dc {vcm + level} ac {1 - drive_sum}
rdt    avdd vcm_div 44k
rdb    vcm_div 0 36k
ven    en_drv  0 0
venb   enb_drv 0 {vdd}
ren    en_drv  en  {rdrv}
renb   enb_drv enb {rdrv}
xdut   sum out vcm_div en enb avdd 0 tg_rst
.ends switch_case

* ----------------------------------------------------------------------------
* vcm at the amplifier's + input
* ----------------------------------------------------------------------------
* The hold stays closed and the filter bypass open, as in the noise bench.
.subckt vcm_case vref hold
vavdd  avdd 0 {vdd}
xladder vref t_hi t_lo vcm vcm_div 0 avdd avdd 0 ladder
xhold   vcm hold avdd 0 avdd 0 vcm_hold
.ends vcm_case

* ----------------------------------------------------------------------------
* vcm hold open, integrate state
* ----------------------------------------------------------------------------
* The held node is kept at vcm by its source, which carries the leakage and,
* with drive=1, the node's capacitance.
.subckt hold_case params: drive=0 rdrv=2k
vavdd  avdd 0 {vdd}
vvcm   vcm  0 {vcm}
vhold  hold 0 dc {vcm} ac {drive}
vtrk   track_drv  0 0
vtrkb  trackb_drv 0 {vdd}
rtrk   track_drv  track  {rdrv}
rtrkb  trackb_drv trackb {rdrv}
xdut   vcm hold track trackb avdd 0 vcm_hold
.ends hold_case
