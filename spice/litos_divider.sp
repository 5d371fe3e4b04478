* litos output divider, 1:1 in rppd with end dummies
.subckt litos_divider vout fb vss

* a b b a between two dummies, every unit 1 um wide for matching
* 116.5 um gives 30 kohm a unit at typical, contacts included
xrd1 vss vss vss rppd w=1u l=116.5u
xra1 vout upper vss rppd w=1u l=116.5u
xrb1 fb lower vss rppd w=1u l=116.5u
xrb2 lower vss vss rppd w=1u l=116.5u
xra2 upper fb vss rppd w=1u l=116.5u
xrd2 vss vss vss rppd w=1u l=116.5u
.ends litos_divider
