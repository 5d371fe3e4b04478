* litos current limit on the pass gate, and the soft start on fb
.subckt litos_ilimit vin vss pbias nbias isense gate fb runh runhb

* trip drop, about 4 ua from the reference sink through four 24 kohm units,
* two in series of two in parallel, so the limit is a resistor ratio against
* the sense unit and does not move with the sheet resistance
xrr1 vin trip1 vss rppd w=0.5u l=49.3u
xrr2 vin trip1 vss rppd w=0.5u l=49.3u
xrr3 trip1 trip vss rppd w=0.5u l=49.3u
xrr4 trip1 trip vss rppd w=0.5u l=49.3u

* common-gate comparator, sense node against the trip node
* 160 um2 a pmos and 256 um2 a sink, because the comparator's offset sets the
* limit's spread: 1 mv moves the limit by about 1.2 ma, and the sinks' mismatch
* in weak inversion dominated it at 64 um2
* each sink is four in series of eight 8 um fingers, so the devices keep the
* bias diode's 1 um length and the reference tracks it over corners
xmr bias bias trip vin sg13_hv_pmos w=20u l=8u ng=2
xms detect bias isense vin sg13_hv_pmos w=20u l=8u ng=2
xnr0 bias nbias nr1 vss sg13_hv_nmos w=64u l=1u ng=8
xnr1 nr1 nbias nr2 vss sg13_hv_nmos w=64u l=1u ng=8
xnr2 nr2 nbias nr3 vss sg13_hv_nmos w=64u l=1u ng=8
xnr3 nr3 nbias vss vss sg13_hv_nmos w=64u l=1u ng=8
xns0 detect nbias ns1 vss sg13_hv_nmos w=64u l=1u ng=8
xns1 ns1 nbias ns2 vss sg13_hv_nmos w=64u l=1u ng=8
xns2 ns2 nbias ns3 vss sg13_hv_nmos w=64u l=1u ng=8
xns3 ns3 nbias vss vss sg13_hv_nmos w=64u l=1u ng=8

* the comparator's pole, well below the gate's pole with rz, scaled with the
* sinks' current so the limit loop keeps its crossover
xcd detect vin cap_cmim w=40u l=40u

* gate pull-up, off while detect sits at the sense node
* its 5 kohm source resistor sets the limit loop's gain, so the loop crosses
* well below the gate's pole with rz
xmu gate detect pullsrc vin sg13_hv_pmos w=10u l=0.4u ng=1
xru vin pullsrc vss rppd w=1u l=19u

* soft start: while run is low the ramp node sits on the replica's gate, so the
* injector puts four times the replica's current into fb and the loop, once
* closed, holds vout near 0; the ramp then rises at 0.2 ua into 10.3 pf and the
* injection falls to nothing, so vout follows a ramp of about 60 us to 1.2 v,
* slow enough that 20 ma of load and the charging stay under the limit
xmpre preset preset presrc vin sg13_hv_pmos w=2u l=1u ng=1
xrpre vin presrc vss rppd w=0.5u l=300u
xnpre preset runhb preon vss sg13_hv_nmos w=1u l=0.45u ng=1
xnpres preon nbias vss vss sg13_hv_nmos w=20u l=1u ng=2
xspre preset runhb ramp vss sg13_hv_nmos w=1u l=0.45u ng=1
* replica parked at vin while run is high, so no node of it floats
xppre preset runhb vin vin sg13_hv_pmos w=1u l=0.4u ng=1

* injector, four replica units with the degeneration a quarter
xmi1 fb ramp insrc vin sg13_hv_pmos w=2u l=1u ng=1
xmi2 fb ramp insrc vin sg13_hv_pmos w=2u l=1u ng=1
xmi3 fb ramp insrc vin sg13_hv_pmos w=2u l=1u ng=1
xmi4 fb ramp insrc vin sg13_hv_pmos w=2u l=1u ng=1
xri vin insrc vss rppd w=2u l=300u

* ramp current and capacitor
* 10.3 pf, since the loop now follows the ramp to its end at ss_hot instead of
* catching up at the limit
xmc ramp pbias vin vin sg13_hv_pmos w=0.4u l=5u ng=1
xcs ramp vin cap_cmim w=83u l=83u
.ends litos_ilimit
