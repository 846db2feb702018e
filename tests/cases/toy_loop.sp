* toy_loop: one-pole loop of known gain, broken as in the loop bench
* ============================================================================
* toy_loop.sp   Known-answer loop for the injection combination
* ============================================================================
* 1 mS into 2 kohm || 1 pF, loaded by 5 kohm || 5 pF: loop gain 1.4286 at
* low frequency, first pole near 48 MHz.
gamp   0 amp load 0 -1m
ro     amp 0 2k
co     amp 0 1p
rl     load 0 5k
cl     load 0 5p

* loop break
vbreak load amp dc 0 ac 0
ibreak 0 load dc 0 ac 0

.control
alter @vbreak[acmag] = 1
ac dec 20 1k 10g
let tv = -v(amp) / v(load)
alter @vbreak[acmag] = 0
alter @ibreak[acmag] = 1
ac dec 20 1k 10g
let ix = i(vbreak)
let tv_re = real(ac1.tv)
let tv_im = imag(ac1.tv)
let ix_re = real(ix)
let ix_im = imag(ix)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata toy_loop_ac.txt tv_re tv_im ix_re ix_im
.endc
.end
