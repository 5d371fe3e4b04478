* litos bias mirror and vin-ok detector
.subckt litos_bias vin vss ibias pbias nbias vinok

* input diode, 20 squares so nbias sits near 0.8 v at 5 ua
xmnd ibias ibias vss vss sg13_hv_nmos w=20u l=1u ng=2

* nbias filter, 13 kohm and 1.4 pf keep the pass-gate kick off the dac
xrf ibias nbias vss rppd w=0.5u l=25u
xcf nbias vss cap_cmim w=30u l=30u

* pmos bias diode, same current as ibias
xmnp pbias nbias vss vss sg13_hv_nmos w=20u l=1u ng=2
xmpd pbias pbias vin vin sg13_hv_pmos w=4u l=2u

* vin-ok detector
* two pmos diodes and an nmos threshold sit between vin and the sense node,
* so vinok rises near 2.3 v at tt and below 2.65 v at ss and -40 c
xmpa vin va va vin sg13_hv_pmos w=1u l=4u
* own well, so its threshold carries no body effect; tied to vin the trip was 2.96 v at ss cold
xmpb va vb vb va sg13_hv_pmos w=2u l=2u
xmns vb nbias vss vss sg13_hv_nmos w=2u l=4u

* ratioed stage, 0.3 ua pull-up against a 2 ua sink
xmpu vy pbias vin vin sg13_hv_pmos w=0.5u l=4u
xmnt vy vb vt vss sg13_hv_nmos w=2u l=1u
xmne vt nbias vss vss sg13_hv_nmos w=8u l=1u

* keeps vy high when ibias is missing and both mirrors are off
* a stack of four, about 0.2 ua, so the 2 ua sink still wins
xmpl1 vl1 vss vin vin sg13_hv_pmos w=0.5u l=20u
xmpl2 vl2 vss vl1 vin sg13_hv_pmos w=0.5u l=20u
xmpl3 vl3 vss vl2 vin sg13_hv_pmos w=0.5u l=20u
xmpl4 vy vss vl3 vin sg13_hv_pmos w=0.5u l=20u

* output inverter
xmpo vinok vy vin vin sg13_hv_pmos w=1u l=0.4u
xmno vinok vy vss vss sg13_hv_nmos w=0.5u l=0.45u
.ends litos_bias
