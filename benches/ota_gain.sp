* ota_gain: open-loop gain and unity-gain frequency of the ota, integrating mode
* ============================================================================
* ota_gain.sp   Amplifier open-loop AC response, rst low
* ============================================================================

.param vcm = {0.45*vdd}

* supplies and controls
vavdd  avdd 0 {vdd}
vavss  avss 0 0
vrst   rst  0 0
vrstb  rstb 0 {vdd}

* bias currents, as the bias block delivers them
iibn   avdd ibn 10u
iibp   ibp  0   10u

xdut   inp inn out rst rstb ibn ibp avdd avss ota

* input at mid-swing with the AC drive
vinp   inp 0 dc {vcm} ac 1

* DC feedback
* The inductor holds out on inn at DC at every corner and is open above 1 Hz.
* Gain is taken from the true differential input, so the loop need not be open.
rfb    out inn 1g
lfb    out inn 1e12
cin    inn 0 5p

* loads of the next stage
cload  out 0 5p
cnext  out 0 0.5p

.control
op
let out_shift_v = v(out) - v(inp)
echo "out_v = $&v(out)"
echo "out_shift_v = $&out_shift_v"

ac dec 20 1 1g
let gain = v(out) / (v(inp) - v(inn))
let gain_mag = db(gain)
meas ac gain_low find gain_mag at=1
meas ac ugb when gain_mag=0
let gain_db = gain_low
let ugb_mhz = ugb / 1e6
echo "gain_db = $&gain_db"
echo "ugb_mhz = $&ugb_mhz"
.endc
.end
