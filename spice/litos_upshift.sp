* litos up-shifter, vlogic to vin, out low whenever vlogic is missing
.subckt litos_upshift vin vss vlogic in out outb

* input inverter on vlogic, pmos wide for 1.08 v at -40 c
xmpi inb in vlogic vlogic sg13_hv_pmos w=1u l=0.4u ng=1
xmni inb in vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1

* pull-downs driven from 1.08 v must overpower the latch pmos at 2.7 v
xmna outb in vss vss sg13_hv_nmos w=2u l=0.45u ng=1
xmnb out inb vss vss sg13_hv_nmos w=2u l=0.45u ng=1

* cross-coupled latch, long enough to lose to the pull-downs
xmpa out outb vin vin sg13_hv_pmos w=0.5u l=0.8u ng=1
xmpb outb out vin vin sg13_hv_pmos w=0.5u l=0.8u ng=1

* vlogic-absent detector
* the pull-up gates sit on vlogic and the diode lowers their source,
* so they pass under 0.1 ua while vlogic is present and turn fully on without it
xmpdd drop drop vin vin sg13_hv_pmos w=0.3u l=2u ng=1
xmpd1a pull1 vlogic drop vin sg13_hv_pmos w=0.3u l=10u ng=1
xmpd1b pull vlogic pull1 vin sg13_hv_pmos w=0.3u l=10u ng=1
xmpd2a pull2 vlogic pull vin sg13_hv_pmos w=0.3u l=10u ng=1
xmpd2b lost vlogic pull2 vin sg13_hv_pmos w=0.3u l=10u ng=1

* holds lost low from 1.08 v of vlogic with ample margin
xmnd lost vlogic vss vss sg13_hv_nmos w=0.5u l=1u ng=1

* lost high resets the latch to out low, outb high, and still beats the latch pmos at half the input width
xmnl out lost vss vss sg13_hv_nmos w=1u l=0.45u ng=1
.ends litos_upshift
