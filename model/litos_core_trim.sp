* litos regulator core, behavioural, with trim and run inputs
* the modules of litos_core_model, with the dac, input mux, gate switch and hold
* in controlled sources so that the calibration logic can drive them
.subckt litos_core_trim vin vss vlogic ibias ref vout sense trim4 trim3 trim2 trim1 trim0
+ run cmp

* bias input, about the 0.5 v of the nbias diode at 5 ua
ribias ibias vss 100k

* run and the trim bits as shares of vlogic, run clipped to 0 to 1
* vlogic is held above 0.1 v in the divisions, since source stepping starts it at 0 v
brun runshare vss v = max(min(v(run, vss)/max(v(vlogic, vss), 0.1), 1), 0)

* input mux, both inputs on ref while run is low
bmux fbin vss v = v(ref, vss) + v(runshare, vss)*(v(fb, vss) - v(ref, vss))

* the stage's own dac term is zero at code 15.5, so the dac is the source below
namp1 ref fbin load_a vss stage1_trim
bdac load_a vss i = itrim*((16*v(trim4, vss) + 8*v(trim3, vss) + 4*v(trim2, vss)
+ + 2*v(trim1, vss) + v(trim0, vss))/max(v(vlogic, vss), 0.1) - 15.5)

* second stage onto out2, which the gate switch joins to the gate while run is high
namp2 vin load_a out2 vss stage2_model
bswitch out2 gate i = (v(out2, vss) - v(gate, vss))*(1m*v(runshare, vss) + 1p)

* hold and a soft clamp keep the gate 0.46 v or more below vin, not at vin as in the
* core: the pass model's power laws come to nan with vsg under about 0.44 v, where
* its current is already below 1e-28 a
bhold vin gate i = (v(vin, vss) - 0.5 - v(gate, vss))*1m*(1 - v(runshare, vss))
* written as in litos.va so that exp never overflows
bclamp gate vin i = v(gate, vin) + 0.46 > 0 ? v(gate, vin) + 0.46 + 2m*ln(1 + exp(-(v(gate, vin) + 0.46)/2m))
+ : 2m*ln(1 + exp((v(gate, vin) + 0.46)/2m))

npass vin gate vout pass_trim
ndiv sense fb vss divider_model
ncmp out2 vlogic cmp vss comparator_model

.model stage1_trim litos_stage1 gm1={gm1} r1={r1} c1={c1} vos={vos} itail={itail}
+ itrim={itrim} code=15.5 vla0={vla0}
.model stage2_model litos_stage2 gm2={gm2} r2={r2} c2={c2} i2={i2} vla0={vla0} vg0={vg0}

* gate capacitances fixed at their 1 ma values: with kcgs and kcgd from the file,
* a transient with the gate on a node stops at once with its timestep too small
.model pass_trim litos_pass_model ip0={ip0} vsg0={vsg0} vsd0={vsd0} gm0={gm0} kgm={kgm}
+ gds0={gds0} kgds={kgds} cgs0={cgs0} kcgs=0 cgd0={cgd0} kcgd=0 rz={rz} cc={cc}
.model divider_model litos_divider_model rtop={rtop} rbot={rbot} cfb={cfb}
.model comparator_model litos_comparator_model vth={vth} vwidth={vwidth}
.ends litos_core_trim
