* ============================================================================
* sensor.inc   Stepped sensor capacitor with charge-conserving steps
* ============================================================================
* Cx is Cref plus a step part set by count (a voltage, in steps of cx_step).
* The step part's charge, dCx(t) v in pC, drives a 1 pF capacitor, and its
* current is copied across the plates. A current Cx(t) dv/dt would not
* conserve charge across a step, and ngspice's ddt() in a behavioural source
* lost about a third of it here.
.subckt sensor cx_plate cr_plate sum_plate count cx_value params: cref=4p cx_step=30f stray=5p
bcx_delta cx_delta  0 v = {cx_step*1e12} * v(count)
bcx_value cx_value  0 v = {cref} + 1e-12 * v(cx_delta)
ccx_base  cx_plate  sum_plate {cref}
bcx_q     cx_charge 0 v = v(cx_delta) * v(cx_plate, sum_plate)
ccx_q     cx_charge cx_sense 1p
vcx_q     cx_sense  0 0
fcx       cx_plate  sum_plate vcx_q 1
ccref     cr_plate  sum_plate {cref}
cstray    sum_plate 0 {stray}
.ends sensor
