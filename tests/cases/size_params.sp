* two subcircuits that share parameter names
.subckt litos_pass vin gate vout vss ng=60 rzl=40u
xmp vout gate vin vin sg13_hv_pmos w={ng*10u} l=0.4u ng={ng}
xrz gate comp vss rppd w=2u l={rzl}
xcc1 comp vout cap_cmim w=75u l=75u
xcc2 comp vout cap_cmim w=75u l=75u
xcc3 comp vout cap_cmim w=75u l=75u
.ends litos_pass

.subckt litos_trimdac vss nbias load_a load_b
* unit device
+ lu=4u   wu=0.5u $ lu is set by the sizing
xn0 load_a nbias vss vss sg13_hv_nmos w={wu} l={lu} ng=1
.ends litos_trimdac
