* tg_rst_ron: reset switch on-resistance and sum to out coupling
* ============================================================================
* tg_rst_ron.sp   Reset switch alone, closed for ron and open for coupling
* ============================================================================
.param vcm_val = {0.45*vdd}
.param i_test  = 10u
.param f_test  = 100k

vavdd   avdd 0 {vdd}
vavss   avss 0 0

* ----------------------------------------------------------------------------
* Closed switch
* ----------------------------------------------------------------------------
* The controls come through the shifter's output stage, and vcm through the
* 44k and 36k divider that feeds it in the core.
ven_on   en_on_src  0 {vdd}
ren_on   en_on_src  en_on    200
venb_on  enb_on_src 0 0
renb_on  enb_on_src enb_on   200
rdt_on   avdd       vcm_on   44k
rdb_on   vcm_on     0        36k

* sum held at vcm as the amplifier holds it, 10 uA pushed into out
vsum_on  sum_on     0        {vcm_val}
iout_on  0          out_on   {i_test}
cout_on  out_on     0        5p

xon sum_on out_on vcm_on en_on enb_on avdd avss tg_rst

* ----------------------------------------------------------------------------
* Open switch
* ----------------------------------------------------------------------------
ven_off  en_off_src  0 0
ren_off  en_off_src  en_off  200
venb_off enb_off_src 0 {vdd}
renb_off enb_off_src enb_off 200
rdt_off  avdd        vcm_off 44k
rdb_off  vcm_off     0       36k

* 1 V of AC on out, sum held at vcm
vsum_off sum_off     0       dc {vcm_val} ac 0
vout_off out_off     0       dc {vcm_val} ac 1

xoff sum_off out_off vcm_off en_off enb_off avdd avss tg_rst

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
.csparam f_test = {f_test}
.control
op
let ron_ohm = (v(out_on) - v(sum_on)) / i(vsum_on)
echo "ron_ohm = $&ron_ohm"
ac lin 1 $&f_test $&f_test
let admittance  = i(vsum_off) / v(out_off)
let coupling_ff = imag(admittance) / (2 * pi * f_test) * 1e15
echo "coupling_ff = $&coupling_ff"
.endc
.end
