* litos current limit on the pass gate, and the soft start on fb
.subckt litos_ilimit vin vss pbias nbias isense gate fb runh runhb

* trip drop, the reference sink through three 25 kohm units, so the limit is
* a resistor ratio against the sense unit and does not move with the sheet
* resistance; the sink runs near 1.3 ua, above the mirror ratio, from its drain voltage
xrr1 vin trip1 vss rppd w=0.5u l=52u
xrr2 trip1 trip2 vss rppd w=0.5u l=52u
xrr3 trip2 trip vss rppd w=0.5u l=52u

* common-gate comparator, sense node against the trip node
* 40 um2 a side keeps the pair's offset near 1 mv against the 100 mv trip
xmr bias bias trip vin sg13_hv_pmos w=10u l=4u ng=1
xms detect bias isense vin sg13_hv_pmos w=10u l=4u ng=1
xnr bias nbias vss vss sg13_hv_nmos w=4u l=1u ng=1
xns detect nbias vss vss sg13_hv_nmos w=4u l=1u ng=1

* the comparator's pole, well below the gate's pole with rz
xcd detect vin cap_cmim w=10u l=10u

* gate pull-up, off while detect sits at the sense node
xmu gate detect vin vin sg13_hv_pmos w=10u l=0.4u ng=1

* soft start: while run is low the ramp node sits on the replica's gate, so the
* injector puts four times the replica's current into fb and the loop, once
* closed, holds vout near 0; the ramp then rises at 0.2 ua into 8 pf and the
* injection falls to nothing, so vout follows a ramp of about 40 us to 1.2 v
xmpre preset preset presrc vin sg13_hv_pmos w=2u l=1u ng=1
xrpre vin presrc vss rppd w=0.5u l=300u
xnpre preset runhb preon vss sg13_hv_nmos w=1u l=0.45u ng=1
xnpres preon nbias vss vss sg13_hv_nmos w=20u l=1u ng=2
xspre preset runhb ramp vss sg13_hv_nmos w=1u l=0.45u ng=1

* injector, four replica units with the degeneration a quarter
xmi1 fb ramp insrc vin sg13_hv_pmos w=2u l=1u ng=1
xmi2 fb ramp insrc vin sg13_hv_pmos w=2u l=1u ng=1
xmi3 fb ramp insrc vin sg13_hv_pmos w=2u l=1u ng=1
xmi4 fb ramp insrc vin sg13_hv_pmos w=2u l=1u ng=1
xri vin insrc vss rppd w=2u l=300u

* ramp current and capacitor
xmc ramp pbias vin vin sg13_hv_pmos w=0.4u l=5u ng=1
xcs ramp vin cap_cmim w=73u l=73u
.ends litos_ilimit
