* litos_pass example for the sizing tests
.subckt litos_pass vin gate vout ng=60 rzl=40u
xp vout gate vin vin sg13_hv_pmos w={ng*10u} l=0.4u ng={ng}
xr gate mid vin rppd w=2u l={rzl}
xc mid vout cap_cmim w=75u l=75u
.ends litos_pass
