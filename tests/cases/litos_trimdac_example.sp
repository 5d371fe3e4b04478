* litos_trimdac example for the sizing tests
.subckt litos_trimdac vss nbias load_a load_b b4 b4b b3 b3b b2 b2b b1 b1b b0 b0b
+ lu=4u
xn0 load_a nbias vss vss sg13_hv_nmos w=0.5u l={lu} ng=1
.ends litos_trimdac
