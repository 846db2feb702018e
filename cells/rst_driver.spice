* ============================================================================
* rst_driver.spice   Reset switch gate drive, dummies after the switch
* ============================================================================

.subckt rst_driver in en enb avdd avss

* switch gate
XNA  a    in   avss avss sg13_hv_nmos w=2u  l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XPA  a    in   avdd avdd sg13_hv_pmos w=4u  l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u
XNE  en   a    avss avss sg13_hv_nmos w=6u  l=0.45u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  ; 250 fF of switch gates in about 1 ns
XPE  en   a    avdd avdd sg13_hv_pmos w=12u l=0.45u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u

* dummy gate
* enb is taken from en, not from the shifter's complement, so the dummies
* turn on only once the switches are off.
XNB  enb  en   avss avss sg13_hv_nmos w=4u  l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u  ; 150 fF of dummy gates
XPB  enb  en   avdd avdd sg13_hv_pmos w=8u  l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

.ends rst_driver
