* ============================================================================
* level_up.spice   1.2 V to 3.3 V shifter, low output without dvdd
* ============================================================================

.subckt level_up in out outb dvdd avdd avss

* input pull-downs
XM1  a    in   avss avss sg13_hv_nmos w=4u   l=0.45u ng=2 as=1.36p  ad=0.76p  ps=9.36u pd=4.76u  ; beats XP1 at vgs 1.08 V, slow_cold
XM2  b    dvdd in   avss sg13_hv_nmos w=4u   l=0.45u ng=2 as=1.36p  ad=0.76p  ps=9.36u pd=4.76u  ; common gate, equal to XM1
XMK  b    a    avss avss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u  ; holds b low once a rises

* cross-coupled load
XP1  a    b    avdd avdd sg13_hv_pmos w=0.5u l=1u    ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u  ; weak against XM1
XP2  b    a    avdd avdd sg13_hv_pmos w=0.5u l=1u    ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u  ; weak against XM2

* missing supply keeper
* Without dvdd both pull-downs are off and the latch could keep out high.
* The keeper raises a, so the latch falls to out low. With in high it draws
* 0.2 to 0.3 uA against XM1.
XPK  a    in   avdd avdd sg13_hv_pmos w=0.3u l=40u   ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; flips the latch in 40 ns once dvdd is lost

* power-up preset
* While avdd ramps without dvdd, a and b float and the latch can start with
* out high. These capacitors pull a up with avdd and hold b at avss, so the
* latch starts with out low before the keeper has headroom. They carry no DC
* path, so in's edges cannot pump them.
XCA  a    avdd cap_cmim w=3.7u l=3.7u                                                        ; 20 fF, about 5x a's other load
XCB  b    avss cap_cmim w=3.7u l=3.7u                                                        ; 20 fF, about 5x b's other load

* output drivers
XON  out  a    avss avss sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p  ad=0.51p  ps=3.68u pd=3.68u  ; 200 fF in 5 ns
XOP  out  a    avdd avdd sg13_hv_pmos w=3u   l=0.45u ng=1 as=1.02p  ad=1.02p  ps=6.68u pd=6.68u
XONB outb b    avss avss sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p  ad=0.51p  ps=3.68u pd=3.68u
XOPB outb b    avdd avdd sg13_hv_pmos w=3u   l=0.45u ng=1 as=1.02p  ad=1.02p  ps=6.68u pd=6.68u

.ends level_up
