* ============================================================================
* vcm_hold.spice   Held common-mode voltage for the amplifier input
* ============================================================================

.subckt vcm_hold vcm hold track trackb avdd avss

* track switch
* NMOS alone, so no off PMOS junction leaks into the held node at 125 C.
* While the hold is open, the dummy's gate sits at avdd, as does the gate of
* the reset switch's sum-side dummy (XNSD in tg_rst). The dummy's length
* gives the hold the same share of avdd ripple as sum, so the ripple is
* common mode at the amplifier. A half-size dummy left 0.14 fF/mV of input.
* Resize it whenever XNSD changes. It takes more charge than XNH gives up,
* so the hold steps up about 4 mV when track falls, in the reset state.
XNH  hold track  vcm  avss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 1.4 kohm at vcm, 7 ns with XCH
XNHD hold trackb hold avss sg13_hv_nmos w=1u l=8u    ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; long for avdd coupling, not half of XNH

* hold capacitor
XCH  hold avss cap_cmim w=57.7u l=57.7u                                                       ; 5 pF

.ends vcm_hold
