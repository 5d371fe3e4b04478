* litos bias mirror and vin-ok detector
.subckt litos_bias vin vss vlogic ibias ref pbias nbias vin_ok

* input diode, 20 squares so nbias sits near 0.7 v at 5 ua
xmnd nd nd vss vss sg13_hv_nmos w=20u l=1u ng=2
xmnk ibias ibias nd vss sg13_hv_nmos w=20u l=1u ng=2

* nbias filter, 13 kohm and 1.4 pf keep the pass-gate kick off the dac
xrf nd nbias vss rppd w=0.5u l=25u
xcf nbias vss cap_cmim w=30u l=30u

* pmos bias diode, same current as ibias
* the cascode holds xmnp's drain at the input diode's, because at the pbias
* diode's 1.5 to 2.5 v its channel-length modulation ran every pmos mirror 22% high
xmnp pk nbias vss vss sg13_hv_nmos w=20u l=1u ng=2
xmnc pbias ibias pk vss sg13_hv_nmos w=20u l=1u ng=2
xmpd pbias pbias vin vin sg13_hv_pmos w=4u l=2u

* vin divider, 56 equal units of about 52 kohm
* tr (14 units up) against ref trips at 2.4 v rising, tf (15 units) at 2.24 v falling
xrd1 vin d1 vss rppd w=0.5u l=100u
xrd2 d1 d2 vss rppd w=0.5u l=100u
xrd3 d2 d3 vss rppd w=0.5u l=100u
xrd4 d3 d4 vss rppd w=0.5u l=100u
xrd5 d4 d5 vss rppd w=0.5u l=100u
xrd6 d5 d6 vss rppd w=0.5u l=100u
xrd7 d6 d7 vss rppd w=0.5u l=100u
xrd8 d7 d8 vss rppd w=0.5u l=100u
xrd9 d8 d9 vss rppd w=0.5u l=100u
xrd10 d9 d10 vss rppd w=0.5u l=100u
xrd11 d10 d11 vss rppd w=0.5u l=100u
xrd12 d11 d12 vss rppd w=0.5u l=100u
xrd13 d12 d13 vss rppd w=0.5u l=100u
xrd14 d13 d14 vss rppd w=0.5u l=100u
xrd15 d14 d15 vss rppd w=0.5u l=100u
xrd16 d15 d16 vss rppd w=0.5u l=100u
xrd17 d16 d17 vss rppd w=0.5u l=100u
xrd18 d17 d18 vss rppd w=0.5u l=100u
xrd19 d18 d19 vss rppd w=0.5u l=100u
xrd20 d19 d20 vss rppd w=0.5u l=100u
xrd21 d20 d21 vss rppd w=0.5u l=100u
xrd22 d21 d22 vss rppd w=0.5u l=100u
xrd23 d22 d23 vss rppd w=0.5u l=100u
xrd24 d23 d24 vss rppd w=0.5u l=100u
xrd25 d24 d25 vss rppd w=0.5u l=100u
xrd26 d25 d26 vss rppd w=0.5u l=100u
xrd27 d26 d27 vss rppd w=0.5u l=100u
xrd28 d27 d28 vss rppd w=0.5u l=100u
xrd29 d28 d29 vss rppd w=0.5u l=100u
xrd30 d29 d30 vss rppd w=0.5u l=100u
xrd31 d30 d31 vss rppd w=0.5u l=100u
xrd32 d31 d32 vss rppd w=0.5u l=100u
xrd33 d32 d33 vss rppd w=0.5u l=100u
xrd34 d33 d34 vss rppd w=0.5u l=100u
xrd35 d34 d35 vss rppd w=0.5u l=100u
xrd36 d35 d36 vss rppd w=0.5u l=100u
xrd37 d36 d37 vss rppd w=0.5u l=100u
xrd38 d37 d38 vss rppd w=0.5u l=100u
xrd39 d38 d39 vss rppd w=0.5u l=100u
xrd40 d39 d40 vss rppd w=0.5u l=100u
xrd41 d40 tf vss rppd w=0.5u l=100u
xrd42 tf tr vss rppd w=0.5u l=100u
xrd43 tr d43 vss rppd w=0.5u l=100u
xrd44 d43 d44 vss rppd w=0.5u l=100u
xrd45 d44 d45 vss rppd w=0.5u l=100u
xrd46 d45 d46 vss rppd w=0.5u l=100u
xrd47 d46 d47 vss rppd w=0.5u l=100u
xrd48 d47 d48 vss rppd w=0.5u l=100u
xrd49 d48 d49 vss rppd w=0.5u l=100u
xrd50 d49 d50 vss rppd w=0.5u l=100u
xrd51 d50 d51 vss rppd w=0.5u l=100u
xrd52 d51 d52 vss rppd w=0.5u l=100u
xrd53 d52 d53 vss rppd w=0.5u l=100u
xrd54 d53 d54 vss rppd w=0.5u l=100u
xrd55 d54 d55 vss rppd w=0.5u l=100u
xrd56 d55 vss vss rppd w=0.5u l=100u

* ref threshold, 3/7 of vlogic (0.46 to 0.57 v), because a fraction of vin
* lets a ref that ramps with vin pass at any level
* 14 units of the vin divider's size, so both strings are one array
xrt1 vlogic t1 vss rppd w=0.5u l=100u
xrt2 t1 t2 vss rppd w=0.5u l=100u
xrt3 t2 t3 vss rppd w=0.5u l=100u
xrt4 t3 t4 vss rppd w=0.5u l=100u
xrt5 t4 t5 vss rppd w=0.5u l=100u
xrt6 t5 t6 vss rppd w=0.5u l=100u
xrt7 t6 t7 vss rppd w=0.5u l=100u
xrt8 t7 tb vss rppd w=0.5u l=100u
xrt9 tb t9 vss rppd w=0.5u l=100u
xrt10 t9 t10 vss rppd w=0.5u l=100u
xrt11 t10 t11 vss rppd w=0.5u l=100u
xrt12 t11 t12 vss rppd w=0.5u l=100u
xrt13 t12 t13 vss rppd w=0.5u l=100u
xrt14 t13 vss vss rppd w=0.5u l=100u

* ref for both comparators through 13 kohm and 1 pf, so the amplifier's
* reference stays clear of their gates
xrr ref refd vss rppd w=0.5u l=25u
xcrr refd vss cap_cmim w=26u l=26u

* hysteresis, tr while vin-ok is low, tf once it is high
xmsr tr goodb sense vss sg13_hv_nmos w=1u l=0.45u
xmsf tf okv sense vss sg13_hv_nmos w=1u l=0.45u

* vin comparator, 0.5 ua of tail
* da rises when sense is above ref
* the divider multiplies its offset by four, so pair and mirror are 16 and 8 um2
xmta taila pbias vin vin sg13_hv_pmos w=0.4u l=2u
xmas loada sense taila vin sg13_hv_pmos w=4u l=4u
xmar da refd taila vin sg13_hv_pmos w=4u l=4u
xmla loada loada vss vss sg13_hv_nmos w=2u l=4u
xmma da loada vss vss sg13_hv_nmos w=2u l=4u

* ref comparator, db rises when ref is above tb
xmtb tailb pbias vin vin sg13_hv_pmos w=0.4u l=2u
xmbr loadb refd tailb vin sg13_hv_pmos w=2u l=2u
xmbt db tb tailb vin sg13_hv_pmos w=2u l=2u
xmlb loadb loadb vss vss sg13_hv_nmos w=1u l=2u
xmmb db loadb vss vss sg13_hv_nmos w=1u l=2u

* charge path, about 0.5 ua only while vin, ref, vlogic and ibias are all present
* each condition is a gate that must be driven high, so the path is off by default
xmca pc da cb vss sg13_hv_nmos w=1u l=1u
xmcb cb db cv vss sg13_hv_nmos w=1u l=1u
xmcv cv vlogic cs vss sg13_hv_nmos w=2u l=1u
xmcs cs nbias vss vss sg13_hv_nmos w=2u l=1u
xmcd pc pc vin vin sg13_hv_pmos w=1u l=2u
xmcm good pc vin vin sg13_hv_pmos w=1u l=2u

* filter, about 4 us from 1 pf against the charge path less the sink
xcg good vss cap_cmim w=26u l=26u
xmgs good nbias vss vss sg13_hv_nmos w=0.5u l=1u

* fast discharge once the vin comparator falls
xmna na pbias vin vin sg13_hv_pmos w=0.4u l=2u
xmnn na da vss vss sg13_hv_nmos w=1u l=1u
xmgd good na vss vss sg13_hv_nmos w=0.5u l=0.45u

* weak leak from a quarter of vin, empties the filter without ibias
xmgl1 good tr gl vss sg13_hv_nmos w=0.3u l=10u
xmgl2 gl tr vss vss sg13_hv_nmos w=0.3u l=10u

* vlogic-absent discharge, as in the up-shifter
* the pull-up gates sit on vlogic and the diode lowers their source, so they
* pass little while vlogic is present and empty the filter within a dropout
xmldd ldrop ldrop vin vin sg13_hv_pmos w=0.3u l=2u
xmlu1 lv1 vlogic ldrop vin sg13_hv_pmos w=0.3u l=10u
xmlu2 lv2 vlogic lv1 vin sg13_hv_pmos w=0.3u l=10u
xmlu3 lv3 vlogic lv2 vin sg13_hv_pmos w=0.3u l=10u
xmlu4 lost_logic vlogic lv3 vin sg13_hv_pmos w=0.3u l=10u
xmlh lost_logic vlogic vss vss sg13_hv_nmos w=0.5u l=1u
xmld good lost_logic vss vss sg13_hv_nmos w=0.5u l=0.45u

* ibias-absent discharge: without ibias nbias falls, the long pull-up wins
* and nobias empties the filter, so vin_ok falls and the logic turns the pass off
xmbu1 bu nbias vin vin sg13_hv_pmos w=0.3u l=10u
xmbu2 nobias nbias bu vin sg13_hv_pmos w=0.3u l=10u
* same size as the bias diode, so it sinks up to 5 ua against under 1 ua of pull-up
xmbn nobias nbias vss vss sg13_hv_nmos w=20u l=1u ng=2
xmbd good nobias vss vss sg13_hv_nmos w=0.5u l=0.45u

* two inverters square the filter ramp
xmip goodb good vin vin sg13_hv_pmos w=0.5u l=2u
xmin goodb good vss vss sg13_hv_nmos w=0.5u l=2u
xmop okv goodb vin vin sg13_hv_pmos w=0.5u l=1u
xmon okv goodb vss vss sg13_hv_nmos w=0.5u l=1u

* vlogic reader
* the pull-up alone cannot lift rd while vlogic rises in a few us, so the cap carries it
xmrp rd vss vlogic vlogic sg13_hv_pmos w=0.3u l=10u
xcr rd vlogic cap_cmim w=7u l=7u
* a weak reader, so okv must rise well above one threshold: a vin that dips to
* 0.7 v at ss and -40 c leaves okv at vin while the vin side is too slow to clear it
xmrn1 rd okv rn vss sg13_hv_nmos w=0.3u l=10u
xmrn2 rn okv vss vss sg13_hv_nmos w=0.3u l=10u

* output inverter, pmos wide for 1.08 v at -40 c
xmvp vin_ok rd vlogic vlogic sg13_hv_pmos w=1u l=0.4u
xmvn vin_ok rd vss vss sg13_hv_nmos w=0.5u l=0.45u
.ends litos_bias
