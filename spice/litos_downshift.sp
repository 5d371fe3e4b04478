* litos down-shifter, vin-domain trip stage with a vlogic output buffer
.subckt litos_downshift vin vss vlogic nbias in en out

* replica of a pass finger at the minimum width
* a 0.3 um device is stronger per um than a 10 um finger, so the stage trips near 7.5 ma of pass current
xmr stage in vin vin sg13_hv_pmos w=0.3u l=0.4u ng=1

* 3:4 mirror of the bias diode keeps the vin current under 5 ua
xme stage en tail vss sg13_hv_nmos w=1u l=0.45u ng=1
xms tail nbias vss vss sg13_hv_nmos w=15u l=1u ng=2

* holds the stage high while en is low
xmh stage en vin vin sg13_hv_pmos w=0.3u l=0.4u ng=1

* strong pull-up against an 80 um stack of eight sets a high threshold and limits the crossbar current at the trip point
xmp1 inverted stage vin vin sg13_hv_pmos w=1u l=1u ng=1
xmn1a inverted stage stack1 vss sg13_hv_nmos w=0.3u l=10u ng=1
xmn1b stack1 stage stack2 vss sg13_hv_nmos w=0.3u l=10u ng=1
xmn1c stack2 stage stack3 vss sg13_hv_nmos w=0.3u l=10u ng=1
xmn1d stack3 stage stack4 vss sg13_hv_nmos w=0.3u l=10u ng=1
xmn1e stack4 stage stack5 vss sg13_hv_nmos w=0.3u l=10u ng=1
xmn1f stack5 stage stack6 vss sg13_hv_nmos w=0.3u l=10u ng=1
xmn1g stack6 stage stack7 vss sg13_hv_nmos w=0.3u l=10u ng=1
xmn1h stack7 stage vss vss sg13_hv_nmos w=0.3u l=10u ng=1

* long for the same reason, it only drives the output inverter
xmp2a buffered inverted bufp vin sg13_hv_pmos w=0.3u l=10u ng=1
xmp2b bufp inverted vin vin sg13_hv_pmos w=0.3u l=10u ng=1
xmn2a buffered inverted bufn vss sg13_hv_nmos w=0.3u l=10u ng=1
xmn2b bufn inverted vss vss sg13_hv_nmos w=0.3u l=10u ng=1

* output inverter on vlogic, pmos wide for 1.08 v at -40 c
xmp3 out buffered vlogic vlogic sg13_hv_pmos w=1u l=0.4u ng=1
xmn3 out buffered vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1

* vin-absent detector on vlogic
* without vin every vin-domain node sits at 0 and the output inverter would read high
xmpza absent vss absent1 vlogic sg13_hv_pmos w=0.3u l=10u ng=1
xmpzb absent1 vss absent2 vlogic sg13_hv_pmos w=0.3u l=10u ng=1
xmpzc absent2 vss absent3 vlogic sg13_hv_pmos w=0.3u l=10u ng=1
xmpzd absent3 vss vlogic vlogic sg13_hv_pmos w=0.3u l=10u ng=1
xmnz absent vin vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xmnx out absent vss vss sg13_hv_nmos w=1u l=0.45u ng=1
.ends litos_downshift
