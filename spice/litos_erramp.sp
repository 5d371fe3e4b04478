* litos error amplifier with input mux, gate switch, hold and slew clamps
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

* fall clamp
* the reference diode sits a pmos drop below the tail, so the clamp conducts
* only as load_a nears the tail, where the pair's fb side would leave saturation,
* and the first stage's excess current turns into pull-down on out2
* the clamp is narrow and load_a on its shared diffusion, for the first-stage pole
xcr vk vk tail vin sg13_hv_pmos w=1u l=1.5u ng=1
xcs vk nbias vss vss sg13_hv_nmos w=4u l=1u ng=1
xck load_a vk fall vin sg13_hv_pmos w=4u l=1u ng=2
xcd fall fall vss vss sg13_hv_nmos w=1u l=1u ng=1

* pull-down, sixteen times the clamp current up to 10 ua from nbias
* 10 ua steps the gate by 0.5 v through rz; 20 ua raised the short's first
* peak to 97 ma, as the limiter answers only after about 1 us
xco out2 fall bound vss sg13_hv_nmos w=16u l=1u ng=2
xcb bound nbias vss vss sg13_hv_nmos w=40u l=1u ng=4

* rise clamp
* a replica of the second stage at balance, lifted 0.2 v by the resistor, sets
* the clamp's gate, so it conducts once the driver is nearly off; with the gate
* on load_b the dead band was 0.2 v wider and the release overshot by 13 mv
xql vq pbias vin vin sg13_hv_pmos w=2u l=2u ng=1
xqr1 vq vq1 vss rppd w=0.5u l=19.25u
xqr2 vq1 vq2 vss rppd w=0.5u l=19.25u
xqr3 vq2 vq3 vss rppd w=0.5u l=19.25u
xqr4 vq3 vq4 vss rppd w=0.5u l=19.25u
xqr5 vq4 vq5 vss rppd w=0.5u l=19.25u
xqr6 vq5 vq6 vss rppd w=0.5u l=19.25u
xqr7 vq6 vq7 vss rppd w=0.5u l=19.25u
xqr8 vq7 vr vss rppd w=0.5u l=19.25u
xqd vr vr vss vss sg13_hv_nmos w=1u l=4u ng=1
xqk load_a vq lift vss sg13_hv_nmos w=6u l=0.5u ng=2

* pull-up, sixty-four times the clamp current
xqp lift lift vin vin sg13_hv_pmos w=0.5u l=1u ng=1
xqo out2 lift vin vin sg13_hv_pmos w=32u l=1u ng=4
.ends litos_erramp
