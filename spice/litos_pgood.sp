* litos power-good comparator, a fraction of vout against ref with a vlogic flag
.subckt litos_pgood vin vss vlogic pbias ref vout run runb pgood

* output string, 45 units of about 52 kohm, 0.5 ua at 1.2 v
* tf sits 24 units above ground (93.75% falling), tr 23.5 units (95.7% rising)
* two half units between the taps give the hysteresis without a longer string
xru1 vout u1 vss rppd w=0.5u l=100u
xru2 u1 u2 vss rppd w=0.5u l=100u
xru3 u2 u3 vss rppd w=0.5u l=100u
xru4 u3 u4 vss rppd w=0.5u l=100u
xru5 u4 u5 vss rppd w=0.5u l=100u
xru6 u5 u6 vss rppd w=0.5u l=100u
xru7 u6 u7 vss rppd w=0.5u l=100u
xru8 u7 u8 vss rppd w=0.5u l=100u
xru9 u8 u9 vss rppd w=0.5u l=100u
xru10 u9 u10 vss rppd w=0.5u l=100u
xru11 u10 u11 vss rppd w=0.5u l=100u
xru12 u11 u12 vss rppd w=0.5u l=100u
xru13 u12 u13 vss rppd w=0.5u l=100u
xru14 u13 u14 vss rppd w=0.5u l=100u
xru15 u14 u15 vss rppd w=0.5u l=100u
xru16 u15 u16 vss rppd w=0.5u l=100u
xru17 u16 u17 vss rppd w=0.5u l=100u
xru18 u17 u18 vss rppd w=0.5u l=100u
xru19 u18 u19 vss rppd w=0.5u l=100u
xru20 u19 u20 vss rppd w=0.5u l=100u
xru21 u20 tf vss rppd w=0.5u l=100u
xrh1 tf tr vss rppd w=0.5u l=50u
xrh2 tr d23 vss rppd w=0.5u l=50u
xrd23 d23 d22 vss rppd w=0.5u l=100u
xrd22 d22 d21 vss rppd w=0.5u l=100u
xrd21 d21 d20 vss rppd w=0.5u l=100u
xrd20 d20 d19 vss rppd w=0.5u l=100u
xrd19 d19 d18 vss rppd w=0.5u l=100u
xrd18 d18 d17 vss rppd w=0.5u l=100u
xrd17 d17 d16 vss rppd w=0.5u l=100u
xrd16 d16 d15 vss rppd w=0.5u l=100u
xrd15 d15 d14 vss rppd w=0.5u l=100u
xrd14 d14 d13 vss rppd w=0.5u l=100u
xrd13 d13 d12 vss rppd w=0.5u l=100u
xrd12 d12 d11 vss rppd w=0.5u l=100u
xrd11 d11 d10 vss rppd w=0.5u l=100u
xrd10 d10 d9 vss rppd w=0.5u l=100u
xrd9 d9 d8 vss rppd w=0.5u l=100u
xrd8 d8 d7 vss rppd w=0.5u l=100u
xrd7 d7 d6 vss rppd w=0.5u l=100u
xrd6 d6 d5 vss rppd w=0.5u l=100u
xrd5 d5 d4 vss rppd w=0.5u l=100u
xrd4 d4 d3 vss rppd w=0.5u l=100u
xrd3 d3 d2 vss rppd w=0.5u l=100u
xrd2 d2 d1 vss rppd w=0.5u l=100u
xrd1 d1 vss vss rppd w=0.5u l=100u

* ref through 13 kohm and 1 pf, so the comparator's edges stay off the amplifier's reference
xrr ref refd vss rppd w=0.5u l=25u
xcrr refd vss cap_cmim w=26u l=26u

* hysteresis, tr while pgood is low, tf once it is high
xmsr tr goodb sense vss sg13_hv_nmos w=1u l=0.45u
xmsf tf okv sense vss sg13_hv_nmos w=1u l=0.45u

* sense holds its level through the change of tap and takes the switches' charge,
* where a bare gate node stopped ngspice on two seeds of the block bench
xcs sense vss cap_cmim w=7u l=7u

* comparator on about 1.4 ua of tail, da rises when sense is above refd
* 40 um2 a pair device and 32 um2 a mirror device keep the offset near 1.4 mv rms
* the pair sits in its own well, which keeps the tail and the top of da low
xmt tail pbias vin vin sg13_hv_pmos w=0.8u l=2u
xmps mirror sense tail tail sg13_hv_pmos w=10u l=4u
xmpr da refd tail tail sg13_hv_pmos w=10u l=4u
xmnd mirror mirror vss vss sg13_hv_nmos w=2u l=16u
xmnm da mirror vss vss sg13_hv_nmos w=2u l=16u

* second stage at the mirror's current density, so it trips at balance
* small, because the lag on a slow ramp grows with the capacitance at da
xmsp fault pbias vin vin sg13_hv_pmos w=0.4u l=4u
xmsn fault da vss vss sg13_hv_nmos w=0.5u l=4u

* rise delay, about 0.13 ua into 1 pf
xmc good pbias vin vin sg13_hv_pmos w=0.4u l=10u
xcf good vss cap_cmim w=26u l=26u

* fast discharge below the threshold or while run is low
xmdf good fault vss vss sg13_hv_nmos w=0.5u l=0.45u
xmdr good runb vss vss sg13_hv_nmos w=0.5u l=0.45u

* two inverters square the filter ramp
xmip goodb good vin vin sg13_hv_pmos w=0.5u l=2u
xmin goodb good vss vss sg13_hv_nmos w=0.5u l=2u
xmop okv goodb vin vin sg13_hv_pmos w=0.5u l=2u
xmon okv goodb vss vss sg13_hv_nmos w=0.5u l=2u

* vlogic nand of okv and run, so without vin or run rd is pulled to vlogic
* okv swings to vin, which holds its pmos off above vlogic
xmro rd okv vlogic vlogic sg13_hv_pmos w=0.5u l=0.4u
xmrr rd run vlogic vlogic sg13_hv_pmos w=0.5u l=0.4u
xmno rd okv rn vss sg13_hv_nmos w=1u l=0.45u
xmnr rn run vss vss sg13_hv_nmos w=1u l=0.45u

* output inverter, pmos wide for 1.08 v at -40 c
xmvp pgood rd vlogic vlogic sg13_hv_pmos w=1u l=0.4u
xmvn pgood rd vss vss sg13_hv_nmos w=0.5u l=0.45u

* held low from the vin side, since below one threshold of vlogic the inverter
* leaves pgood near half of vlogic
xmvh pgood goodb vss vss sg13_hv_nmos w=0.5u l=0.45u
.ends litos_pgood
