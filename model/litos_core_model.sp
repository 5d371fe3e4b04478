* litos regulator core, behavioural
* the block parameters are .param lines that the model bench writes at each corner
.subckt litos_core_model vin vss vlogic ibias ref vout sense cmp code=16

* bias input, about the 0.5 v of the nbias diode at 5 ua
ribias ibias vss 100k

namp1 ref fb load_a vss stage1_model
namp2 vin load_a gate vss stage2_model
npass vin gate vout pass_model
ndiv sense fb vss divider_model
ncmp gate vlogic cmp vss comparator_model

.model stage1_model litos_stage1 gm1={gm1} r1={r1} c1={c1} vos={vos} itail={itail}
+ itrim={itrim} code={code} vla0={vla0}
.model stage2_model litos_stage2 gm2={gm2} r2={r2} c2={c2} i2={i2} vla0={vla0} vg0={vg0}
.model pass_model litos_pass_model ip0={ip0} vsg0={vsg0} vsd0={vsd0} gm0={gm0} kgm={kgm}
+ gds0={gds0} kgds={kgds} cgs0={cgs0} kcgs={kcgs} cgd0={cgd0} kcgd={kcgd} rz={rz} cc={cc}
.model divider_model litos_divider_model rtop={rtop} rbot={rbot} cfb={cfb}
.model comparator_model litos_comparator_model vth={vth} vwidth={vwidth}
.ends litos_core_model
