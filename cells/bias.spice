* ============================================================================
* bias.spice   Constant-gm current reference with start-up
* ============================================================================
.subckt bias ibn ibp avdd avss

* constant-gm core
XNd    gaten  gaten  avss   avss   sg13_hv_nmos w=20u  l=2u    ng=2  as=6.8p   ad=3.8p   ps=41.36u  pd=20.76u  ; near weak inversion so gm tracks 1/R
XNk    gatep  gaten  degen  avss   sg13_hv_nmos w=80u  l=2u    ng=8  as=18.2p  ad=15.2p  ps=103.6u  pd=83.04u  ; K = 4
XRs    degen  avss   avss   rppd   w=1u  l=32u  b=0                                              ; 8.4 kohm, 10 uA at tt
XPd    gatep  gatep  avdd   avdd   sg13_hv_pmos w=10u  l=4u    ng=1  as=3.4p   ad=3.4p   ps=20.68u  pd=20.68u  ; long for low supply sensitivity
XPm    gaten  gatep  avdd   avdd   sg13_hv_pmos w=10u  l=4u    ng=1  as=3.4p   ad=3.4p   ps=20.68u  pd=20.68u  ; matches XPd

* outputs
XPout  ibn    gatep  avdd   avdd   sg13_hv_pmos w=10u  l=4u    ng=1  as=3.4p   ad=3.4p   ps=20.68u  pd=20.68u  ; sources 10 uA into ibn
XNout  ibp    gaten  avss   avss   sg13_hv_nmos w=20u  l=2u    ng=2  as=6.8p   ad=3.8p   ps=41.36u  pd=20.76u  ; sinks 10 uA out of ibp

* start-up
* While the core is off, kick is pulled high and XNsu feeds current from gatep
* into gaten. Once gaten rises, XNsd pulls kick low and only the pull-up current
* (about 0.4 uA) remains.
XPsu1  pullup avss   avdd   avdd   sg13_hv_pmos w=0.5u l=60u   ng=1  as=0.17p  ad=0.17p  ps=1.68u   pd=1.68u   ; weak pull-up
XPsu2  kick   avss   pullup avdd   sg13_hv_pmos w=0.5u l=60u   ng=1  as=0.17p  ad=0.17p  ps=1.68u   pd=1.68u   ; in series, halves the pull-up current
XNsd   kick   gaten  avss   avss   sg13_hv_nmos w=5u   l=1u    ng=1  as=1.7p   ad=1.7p   ps=10.68u  pd=10.68u  ; outruns the pull-up at slow_cold
XNsu   gatep  kick   gaten  avss   sg13_hv_nmos w=2u   l=1u    ng=1  as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u

.ends bias
