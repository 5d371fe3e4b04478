* litos trim dac, 31 unit sinks in binary groups steered between load_a and load_b
.subckt litos_trimdac vss nbias load_a load_b b4 b4b b3 b3b b2 b2b b1 b1b b0 b0b
+ lu=5.5u

* units are 1.5 um wide, so lu alone sets the current from the 5 ua bias diode
* lu of 5.5 um spans about +-6.7 mv at ss_cold, four sigma of the seeds' offset
* half the units hang on load_a through a closed switch, so wider units would cost pole
* switches carry 1.5 ua at most, so minimum size is enough

* bit 4, 16 units
xsa4 load_a b4 d4 vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xsb4 load_b b4b d4 vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xu4_0 d4 nbias vss vss sg13_hv_nmos w=1.5u l={lu} ng=1
xu4_1 d4 nbias vss vss sg13_hv_nmos w=1.5u l={lu} ng=1
xu4_2 d4 nbias vss vss sg13_hv_nmos w=1.5u l={lu} ng=1
xu4_3 d4 nbias vss vss sg13_hv_nmos w=1.5u l={lu} ng=1
xu4_4 d4 nbias vss vss sg13_hv_nmos w=1.5u l={lu} ng=1
xu4_5 d4 nbias vss vss sg13_hv_nmos w=1.5u l={lu} ng=1
xu4_6 d4 nbias vss vss sg13_hv_nmos w=1.5u l={lu} ng=1
xu4_7 d4 nbias vss vss sg13_hv_nmos w=1.5u l={lu} ng=1
xu4_8 d4 nbias vss vss sg13_hv_nmos w=1.5u l={lu} ng=1
xu4_9 d4 nbias vss vss sg13_hv_nmos w=1.5u l={lu} ng=1
xu4_10 d4 nbias vss vss sg13_hv_nmos w=1.5u l={lu} ng=1
xu4_11 d4 nbias vss vss sg13_hv_nmos w=1.5u l={lu} ng=1
xu4_12 d4 nbias vss vss sg13_hv_nmos w=1.5u l={lu} ng=1
xu4_13 d4 nbias vss vss sg13_hv_nmos w=1.5u l={lu} ng=1
xu4_14 d4 nbias vss vss sg13_hv_nmos w=1.5u l={lu} ng=1
xu4_15 d4 nbias vss vss sg13_hv_nmos w=1.5u l={lu} ng=1

* bit 3, 8 units
xsa3 load_a b3 d3 vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xsb3 load_b b3b d3 vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xu3_0 d3 nbias vss vss sg13_hv_nmos w=1.5u l={lu} ng=1
xu3_1 d3 nbias vss vss sg13_hv_nmos w=1.5u l={lu} ng=1
xu3_2 d3 nbias vss vss sg13_hv_nmos w=1.5u l={lu} ng=1
xu3_3 d3 nbias vss vss sg13_hv_nmos w=1.5u l={lu} ng=1
xu3_4 d3 nbias vss vss sg13_hv_nmos w=1.5u l={lu} ng=1
xu3_5 d3 nbias vss vss sg13_hv_nmos w=1.5u l={lu} ng=1
xu3_6 d3 nbias vss vss sg13_hv_nmos w=1.5u l={lu} ng=1
xu3_7 d3 nbias vss vss sg13_hv_nmos w=1.5u l={lu} ng=1

* bit 2, 4 units
xsa2 load_a b2 d2 vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xsb2 load_b b2b d2 vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xu2_0 d2 nbias vss vss sg13_hv_nmos w=1.5u l={lu} ng=1
xu2_1 d2 nbias vss vss sg13_hv_nmos w=1.5u l={lu} ng=1
xu2_2 d2 nbias vss vss sg13_hv_nmos w=1.5u l={lu} ng=1
xu2_3 d2 nbias vss vss sg13_hv_nmos w=1.5u l={lu} ng=1

* bit 1, 2 units
xsa1 load_a b1 d1 vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xsb1 load_b b1b d1 vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xu1_0 d1 nbias vss vss sg13_hv_nmos w=1.5u l={lu} ng=1
xu1_1 d1 nbias vss vss sg13_hv_nmos w=1.5u l={lu} ng=1

* bit 0, 1 unit
xsa0 load_a b0 d0 vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xsb0 load_b b0b d0 vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xu0_0 d0 nbias vss vss sg13_hv_nmos w=1.5u l={lu} ng=1
.ends litos_trimdac
