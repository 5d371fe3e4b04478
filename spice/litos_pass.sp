* litos pass device with its current-sense finger and compensation network
.subckt litos_pass vin gate vout vss isense ng=55 rzl=386.8u

* 10 um fingers, L at the kit minimum for the least gate charge per mA
xmp vout gate source vin sg13_hv_pmos w={ng*10u} l=0.4u ng={ng}

* sense finger, one more of the same, drain on vout so that it reads the pass
* current at every output voltage down to a short
xms vout gate isense vin sg13_hv_pmos w=10u l=0.4u ng=1

* source resistors, one unit a finger, so the sense finger sees the pass's own
* source drop and the ratio holds at any gate drive; 116 ohm a unit puts the
* sense node 100 mv down at 47 ma of pass current
xrs vin isense vss rppd w=10u l=4.2u
xrp1 vin source vss rppd w=10u l=4.2u
xrp2 vin source vss rppd w=10u l=4.2u
xrp3 vin source vss rppd w=10u l=4.2u
xrp4 vin source vss rppd w=10u l=4.2u
xrp5 vin source vss rppd w=10u l=4.2u
xrp6 vin source vss rppd w=10u l=4.2u
xrp7 vin source vss rppd w=10u l=4.2u
xrp8 vin source vss rppd w=10u l=4.2u
xrp9 vin source vss rppd w=10u l=4.2u
xrp10 vin source vss rppd w=10u l=4.2u
xrp11 vin source vss rppd w=10u l=4.2u
xrp12 vin source vss rppd w=10u l=4.2u
xrp13 vin source vss rppd w=10u l=4.2u
xrp14 vin source vss rppd w=10u l=4.2u
xrp15 vin source vss rppd w=10u l=4.2u
xrp16 vin source vss rppd w=10u l=4.2u
xrp17 vin source vss rppd w=10u l=4.2u
xrp18 vin source vss rppd w=10u l=4.2u
xrp19 vin source vss rppd w=10u l=4.2u
xrp20 vin source vss rppd w=10u l=4.2u
xrp21 vin source vss rppd w=10u l=4.2u
xrp22 vin source vss rppd w=10u l=4.2u
xrp23 vin source vss rppd w=10u l=4.2u
xrp24 vin source vss rppd w=10u l=4.2u
xrp25 vin source vss rppd w=10u l=4.2u
xrp26 vin source vss rppd w=10u l=4.2u
xrp27 vin source vss rppd w=10u l=4.2u
xrp28 vin source vss rppd w=10u l=4.2u
xrp29 vin source vss rppd w=10u l=4.2u
xrp30 vin source vss rppd w=10u l=4.2u
xrp31 vin source vss rppd w=10u l=4.2u
xrp32 vin source vss rppd w=10u l=4.2u
xrp33 vin source vss rppd w=10u l=4.2u
xrp34 vin source vss rppd w=10u l=4.2u
xrp35 vin source vss rppd w=10u l=4.2u
xrp36 vin source vss rppd w=10u l=4.2u
xrp37 vin source vss rppd w=10u l=4.2u
xrp38 vin source vss rppd w=10u l=4.2u
xrp39 vin source vss rppd w=10u l=4.2u
xrp40 vin source vss rppd w=10u l=4.2u
xrp41 vin source vss rppd w=10u l=4.2u
xrp42 vin source vss rppd w=10u l=4.2u
xrp43 vin source vss rppd w=10u l=4.2u
xrp44 vin source vss rppd w=10u l=4.2u
xrp45 vin source vss rppd w=10u l=4.2u
xrp46 vin source vss rppd w=10u l=4.2u
xrp47 vin source vss rppd w=10u l=4.2u
xrp48 vin source vss rppd w=10u l=4.2u
xrp49 vin source vss rppd w=10u l=4.2u
xrp50 vin source vss rppd w=10u l=4.2u
xrp51 vin source vss rppd w=10u l=4.2u
xrp52 vin source vss rppd w=10u l=4.2u
xrp53 vin source vss rppd w=10u l=4.2u
xrp54 vin source vss rppd w=10u l=4.2u
xrp55 vin source vss rppd w=10u l=4.2u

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
