LITOS output error over line and load with the code found by the search

.param iload=1m esr=0.01 hold=0 code=16
* ready rises about 16 us into the run (vin_ok some 5 us after vin, then 12
* clocks); 32 clocks leave room at every corner, and a search that has not ended
* by then shows as a wrong code and ready low
.param clock_pulses=32
.include spice/litos_core.sp
.include benches/board.inc
.include benches/cal.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* enable at 1 us
ven en 0 pwl(0 0 1u 0 1.01u {vlogic})

xcore vin 0 vlogic ibias ref vout vout t4 t3 t2 t1 t0 run cmp vin_ok pgood litos_core

* line: the corner's value until 175 us, then 2.7 v, 3.6 v from 220 us, 2.7 v
* from 300 us and the corner's value again from 345 us, each change over 5 us.
* at 1 ma the loop rings for some 40 us after a start-up or a line step at ss
* and 125 c, so the first read waits 70 us past a start-up of 100 us
vvin vin 0 pwl(0 0 2u {vdd} 175u {vdd} 180u 2.7 220u 2.7 225u 3.6 300u 3.6 305u 2.7 345u 2.7 350u {vdd})
vvlogic vlogic 0 {vlogic}
vrefsrc refsrc 0 0.6

* load: 1 ma, and 20 ma from 265 us
rload vout 0 1.2k
istep vout 0 pwl(0 0 265u 0 270u 19m)

* held codes at 20 ma: from 355 us run stays high and the trim takes 16, 15 and
* the found code's two neighbours, 25 us each. the found code is read from the
* logic's own outputs, which keep it while the selector overrides them. each
* bit hands over 0.5 us after the one above it, as the search turns one bit
* at a time, and within 1 ns: a handover of 100 ns put a kit buffer's input
* through its threshold between two steps of the transient, and now and then
* a run stopped there with a too-small time step; a 1 ns edge puts the
* crossing at the breakpoint, where ngspice takes its shortest steps
.func bit(c, w) {floor(c/w) - 2*floor(c/(2*w))}
bfound found 0 v = 16*u(v(s4) - 0.5*vlogic) + 8*u(v(s3) - 0.5*vlogic) + 4*u(v(s2) - 0.5*vlogic)
+ + 2*u(v(s1) - 0.5*vlogic) + u(v(s0) - 0.5*vlogic)
blower lower 0 v = max(v(found) - 1, 0)
bupper upper 0 v = min(v(found) + 1, 31)
.subckt held_phases held mid below lowside upside d=0
vheld held 0 pwl(0 0 {355u+d} 0 {355.001u+d} 1)
vmid mid 0 pwl(0 0 {355u+d} 0 {355.001u+d} 1 {380u+d} 1 {380.001u+d} 0)
vbelow below 0 pwl(0 0 {380u+d} 0 {380.001u+d} 1 {405u+d} 1 {405.001u+d} 0)
vlowside lowside 0 pwl(0 0 {405u+d} 0 {405.001u+d} 1 {430u+d} 1 {430.001u+d} 0)
vupside upside 0 pwl(0 0 {430u+d} 0 {430.001u+d} 1)
.ends
xph4 held4 mid4 below4 lowside4 upside4 held_phases d=0
xph3 held3 mid3 below3 lowside3 upside3 held_phases d=0.5u
xph2 held2 mid2 below2 lowside2 upside2 held_phases d=1u
xph1 held1 mid1 below1 lowside1 upside1 held_phases d=1.5u
xph0 held0 mid0 below0 lowside0 upside0 held_phases d=2u
.func held_bit(m, b, l, p, w) {m*bit(16, w) + b*bit(15, w) + l*bit(v(lower), w) + p*bit(v(upper), w)}

* selector ahead of the kit buffers
bc4 c4 0 v = vlogic*v(held4)*held_bit(v(mid4), v(below4), v(lowside4), v(upside4), 16) + (1 - v(held4))*v(s4)
bc3 c3 0 v = vlogic*v(held3)*held_bit(v(mid3), v(below3), v(lowside3), v(upside3), 8) + (1 - v(held3))*v(s3)
bc2 c2 0 v = vlogic*v(held2)*held_bit(v(mid2), v(below2), v(lowside2), v(upside2), 4) + (1 - v(held2))*v(s2)
bc1 c1 0 v = vlogic*v(held1)*held_bit(v(mid1), v(below1), v(lowside1), v(upside1), 2) + (1 - v(held1))*v(s1)
bc0 c0 0 v = vlogic*v(held0)*held_bit(v(mid0), v(below0), v(lowside0), v(upside0), 1) + (1 - v(held0))*v(s0)
bcr cr 0 v = vlogic*v(held4) + (1 - v(held4))*v(sr)

* every run powers up from vin at 0 v, because a lone operating point with the
* supplies up can fail over to a transient one and stop; the shunt lets the
* first time point start with vin at 0 v. with the logic's d_cosim instance
* in the deck ngspice cuts the truncation tolerance trtol from 7 to 1;
* xtrtol keeps the usual 7
.options method=gear rshunt=1e12 xtrtol=7
.control
set num_threads=1
save vout ready t4 t3 t2 t1 t0 ref xcore.fb lower upper

* search and regulation with the logic's code, then the held codes
* steps of at most 100 ns, because at 500 ns the run stopped with a too-small
* time step where the selector switches the held code at tt
tran 10n 455u 0 100n
meas tran bit4 find v(t4) at=170u
meas tran bit3 find v(t3) at=170u
meas tran bit2 find v(t2) at=170u
meas tran bit1 find v(t1) at=170u
meas tran bit0 find v(t0) at=170u
let code = 16*(bit4 gt 0.6) + 8*(bit3 gt 0.6) + 4*(bit2 gt 0.6) + 2*(bit1 gt 0.6) + (bit0 gt 0.6)
echo "code = $&code"

* found code over line and load
let offset = (v(xcore.fb) - v(ref))*1000
meas tran offset_early avg offset from=160u to=165u
meas tran offset_found avg offset from=170u to=175u
meas tran corner_light avg v(vout) from=170u to=175u
meas tran low_light avg v(vout) from=215u to=220u
meas tran high_light avg v(vout) from=260u to=265u
meas tran high_heavy avg v(vout) from=295u to=300u
meas tran low_heavy avg v(vout) from=340u to=345u
meas tran corner_early avg v(vout) from=165u to=170u
meas tran low_light_early avg v(vout) from=210u to=215u
meas tran high_light_early avg v(vout) from=255u to=260u
meas tran high_heavy_early avg v(vout) from=290u to=295u
meas tran low_heavy_early avg v(vout) from=335u to=340u
let errors = vector(5)
let errors[0] = abs(corner_light - 1.2)
let errors[1] = abs(low_light - 1.2)
let errors[2] = abs(high_light - 1.2)
let errors[3] = abs(high_heavy - 1.2)
let errors[4] = abs(low_heavy - 1.2)
let error_pct = maximum(errors)/1.2*100
let offset_residual_mv = abs(offset_found)
let offset_settle_mv = offset_found - offset_early
echo "error_pct = $&error_pct"
echo "offset_residual_mv = $&offset_residual_mv"
echo "offset_settle_mv = $&offset_settle_mv"
let moves = vector(5)
let moves[0] = abs(corner_light - corner_early)
let moves[1] = abs(low_light - low_light_early)
let moves[2] = abs(high_light - high_light_early)
let moves[3] = abs(high_heavy - high_heavy_early)
let moves[4] = abs(low_heavy - low_heavy_early)
let line_settle_mv = maximum(moves)*1000
echo "line_settle_mv = $&line_settle_mv"

* held codes, each read over its last 5 us and against the 5 us before
meas tran offset_mid avg offset from=375u to=380u
meas tran offset_below avg offset from=400u to=405u
meas tran offset_lower avg offset from=425u to=430u
meas tran offset_upper avg offset from=450u to=455u
meas tran mid_early avg offset from=370u to=375u
meas tran below_early avg offset from=395u to=400u
meas tran lower_early avg offset from=420u to=425u
meas tran upper_early avg offset from=445u to=450u
meas tran lower find v(lower) at=425u
meas tran upper find v(upper) at=450u
echo "offset_lower_mv = $&offset_lower"
echo "offset_upper_mv = $&offset_upper"
let settle = vector(4)
let settle[0] = abs(offset_mid - mid_early)
let settle[1] = abs(offset_below - below_early)
let settle[2] = abs(offset_lower - lower_early)
let settle[3] = abs(offset_upper - upper_early)
let held_settle_mv = maximum(settle)
echo "held_settle_mv = $&held_settle_mv"

* figures
let offset_untrimmed_mv = offset_mid
let lsb_mv = abs(offset_mid - offset_below)
let msb_step_mv = offset_below - offset_mid
echo "offset_untrimmed_mv = $&offset_untrimmed_mv"
echo "lsb_mv = $&lsb_mv"
echo "msb_step_mv = $&msb_step_mv"

* search quality: the offset falls as the code rises, so the local slope over the
* neighbours places the code that nulls the offset, and code_miss counts the codes
* between its nearest code and the one found. the null is not clamped to the dac's
* range, so an offset beyond either end counts as a miss rather than as the rail code.
* a slope that is not positive means a dac that does not move the offset the way the
* search expects, and counts as a miss of the whole range
let slope = (offset_lower - offset_upper)/(upper - lower)
let null_code = code + offset_found/slope
let best = floor(null_code + 0.5)
let code_miss = abs(best - code)
if slope le 0
  let code_miss = 31
end
let null_code_error = null_code - code
echo "step_local_mv = $&slope"
echo "null_code_error = $&null_code_error"
echo "code_miss = $&code_miss"
.endc
.end
