* litos regulator core
* sense is the divider top, tied to vout on the board side of every bench except
* the loop bench, which breaks the loop there
.subckt litos_core vin vss vlogic ibias ref vout sense trim4 trim3 trim2 trim1 trim0
+ run cmp vin_ok pgood

* bias and vin-ok
xbias vin vss vlogic ibias ref pbias nbias vin_ok litos_bias

* amplifier, pass device and divider
xamp vin vss pbias nbias ref fb out2 gate load_a load_b runh runhb litos_erramp
xpass vin gate vout vss isense litos_pass
xlimit vin vss pbias nbias isense gate fb runh runhb litos_ilimit
xdiv sense fb vss litos_divider

* trim dac and its level shifters
xdac vss nbias load_a load_b b4 b4b b3 b3b b2 b2b b1 b1b b0 b0b litos_trimdac
xup4 vin vss vlogic trim4 b4 b4b litos_upshift
xup3 vin vss vlogic trim3 b3 b3b litos_upshift
xup2 vin vss vlogic trim2 b2 b2b litos_upshift
xup1 vin vss vlogic trim1 b1 b1b litos_upshift
xup0 vin vss vlogic trim0 b0 b0b litos_upshift
xuprun vin vss vlogic run runh runhb litos_upshift

* comparator to the logic
xdncmp vin vss vlogic nbias out2 runhb cmp litos_downshift

* estimated wire loads, about 0.1 ff/um of routed length
cwgate gate vss 40f
cwout2 out2 vss 10f
* fb, sense, ref, nbias and pbias less their runs inside the drawn divider
* and bias block, which come from their extraction
cwfb fb vss 10f
cwsense sense vss 10f
cwref ref vss 15f
* load_a and load_b only between the drawn amplifier and dac, which sit side by
* side, so about 100 um; the wiring inside both cells comes from their extraction
cwloada load_a vss 10f
cwloadb load_b vss 10f
cwnbias nbias vss 20f
cwpbias pbias vss 20f
cwvout vout vss 50f
cwrunh runh vss 30f
cwrunhb runhb vss 30f

* power good
xpg vin vss vlogic pbias ref vout run runhb pgood litos_pgood
.ends litos_core
