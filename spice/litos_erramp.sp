* litos error amplifier with input mux, gate switch, hold and slew-rate enhancer
.subckt litos_erramp vin vss pbias nbias ref fb out2 gate load_a load_b run runb

* tail, sixteen times the 4u/2u bias diode for 80 ua
* the first-stage pole rises with the current, the pair's gm1 less so
xmt tail pbias vin vin sg13_hv_pmos w=64u l=2u ng=8

* input pair, 56 um2 each for about 0.85 mv of pair offset
* l=0.7u for the pair's gds, which sets the load_a pole; 3 nm of length
* mismatch already costs 0.4 mv a device here, so shorter buys little
xmpr load_b ref tail vin sg13_hv_pmos w=80u l=0.7u ng=8
xmpf load_a fbin tail vin sg13_hv_pmos w=80u l=0.7u ng=8

* mirror load in strong inversion, so its gm and its share of the offset stay low
* l=3u adds its gds to the pair's at load_a, for the pole at the sized 80 ua tail
xmnb load_b load_b vss vss sg13_hv_nmos w=12u l=3u ng=2
xmna load_a load_b vss vss sg13_hv_nmos w=12u l=3u ng=2

* second stage at 2.5 ua keeps gm2 low for the crossover and the gate load small
* driver at the mirror's current density, so out2 balances without offset
xmd out2 load_a vss vss sg13_hv_nmos w=1u l=4u ng=1
xml out2 pbias vin vin sg13_hv_pmos w=2u l=2u ng=1

* input mux on the fb side, both inputs on ref while run is low
* nmos alone passes 0.6 v with the gate at vin
xsf fb run fbin vss sg13_hv_nmos w=2u l=0.45u ng=1
xsr ref runb fbin vss sg13_hv_nmos w=2u l=0.45u ng=1

* gate switch, both halves because the gate runs from 0.2 v to near vin
xgn out2 run gate vss sg13_hv_nmos w=10u l=0.45u ng=1
xgp out2 runb gate vin sg13_hv_pmos w=20u l=0.4u ng=2

* hold, on unless run is asserted
xmh gate run vin vin sg13_hv_pmos w=10u l=0.4u ng=1

* slew-rate enhancer
* the detector sinks about 30 times the 0.6 ua pull-up at the balance point of
* load_a, so it lets go only when load_a falls about 0.1 v below balance
xes sense pbias vin vin sg13_hv_pmos w=1u l=4u ng=1
xed sense load_a vss vss sg13_hv_nmos w=2u l=1u ng=1

* starved inverter, so a slow sense node draws no more than the nbias mirror
xeip senseb sense vin vin sg13_hv_pmos w=1u l=0.4u ng=1
xein senseb sense starve vss sg13_hv_nmos w=1u l=0.45u ng=1
xeis starve nbias vss vss sg13_hv_nmos w=8u l=1u ng=1

* pull-up, strong enough to lift the gate in about 100 ns
xeu gate senseb vin vin sg13_hv_pmos w=10u l=0.4u ng=1
.ends litos_erramp
