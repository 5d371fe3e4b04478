* litos pass device with its compensation network
.subckt litos_pass vin gate vout vss ng=55 rzl=386.8u

* 10 um fingers, L at the kit minimum for the least gate charge per mA
xmp vout gate vin vin sg13_hv_pmos w={ng*10u} l=0.4u ng={ng}

* rz puts the zero below crossover, its pole with the gate capacitance above it
xrz gate comp vss rppd w=2u l={rzl}

* cc as fourteen 75 um squares, the largest cmim the kit covers, about 118 pf
* nine squares put the zero too near the 1 ma crossover at ff_hot (46.5 degrees)
xcc1 comp vout cap_cmim w=75u l=75u
xcc2 comp vout cap_cmim w=75u l=75u
xcc3 comp vout cap_cmim w=75u l=75u
xcc4 comp vout cap_cmim w=75u l=75u
xcc5 comp vout cap_cmim w=75u l=75u
xcc6 comp vout cap_cmim w=75u l=75u
xcc7 comp vout cap_cmim w=75u l=75u
xcc8 comp vout cap_cmim w=75u l=75u
xcc9 comp vout cap_cmim w=75u l=75u
xcc10 comp vout cap_cmim w=75u l=75u
xcc11 comp vout cap_cmim w=75u l=75u
xcc12 comp vout cap_cmim w=75u l=75u
xcc13 comp vout cap_cmim w=75u l=75u
xcc14 comp vout cap_cmim w=75u l=75u
.ends litos_pass
