litos_upshift levels, edges, quiescent current and the vlogic-absent state
.lib cornerMOShv.lib mos_tt
.include spice/litos_upshift.sp
.param vin=3.3 vlogic=1.2
.temp 27
.options method=gear reltol=1e-4

* vin rises first, vlogic follows at 2 us and collapses at 11 us with in high
vsup vin 0 pwl(0 0 0.2u {vin})
vlog vlogic 0 pwl(0 0 2u 0 2.1u {vlogic} 11u {vlogic} 11.1u 0)
vdrive in 0 pwl(0 0 4u 0 4.005u {vlogic} 6u {vlogic} 6.005u 0 8u 0 8.005u {vlogic} 11u {vlogic} 11.1u 0)

xdut vin 0 vlogic in out outb litos_upshift
cout out 0 50f
coutb outb 0 50f

.control
set num_threads=1
tran 1n 16u

let in_mid = v(in) - 0.5 * v(vlogic)
let out_90 = v(out) - 0.9 * v(vin)
let out_10 = v(out) - 0.1 * v(vin)
let outb_90 = v(outb) - 0.9 * v(vin)
let outb_10 = v(outb) - 0.1 * v(vin)
let out_rel = v(out) / (v(vin) + 1e-12)
let outb_rel = v(outb) / (v(vin) + 1e-12)
let iq = -i(vsup) - i(vlog)

* vin without vlogic
meas tran out_no_vlogic find out_rel at=1.9u
meas tran outb_no_vlogic find outb_rel at=1.9u
meas tran ivin_no_vlogic avg iq from=1.5u to=1.9u

* edges, input crossing to the output within 10% of its rail
meas tran t_in_rise find time when in_mid=0 rise=1 from=3u
meas tran t_out_rise find time when out_90=0 rise=1 from=3u
meas tran t_outb_fall find time when outb_10=0 fall=1 from=3u
meas tran t_in_fall find time when in_mid=0 fall=1 from=5u
meas tran t_out_fall find time when out_10=0 fall=1 from=5u
meas tran t_outb_rise find time when outb_90=0 rise=1 from=5u
let edge_out_rise_ns = 1e9 * (t_out_rise - t_in_rise)
let edge_outb_fall_ns = 1e9 * (t_outb_fall - t_in_rise)
let edge_out_fall_ns = 1e9 * (t_out_fall - t_in_fall)
let edge_outb_rise_ns = 1e9 * (t_outb_rise - t_in_fall)
echo "edge_out_rise_ns = $&edge_out_rise_ns"
echo "edge_outb_fall_ns = $&edge_outb_fall_ns"
echo "edge_out_fall_ns = $&edge_out_fall_ns"
echo "edge_outb_rise_ns = $&edge_outb_rise_ns"

* levels and quiescent current with vlogic present
meas tran out_in_high find out_rel at=5.9u
meas tran outb_in_high find outb_rel at=5.9u
meas tran out_in_low find out_rel at=7.9u
meas tran outb_in_low find outb_rel at=7.9u
meas tran iq_in_high avg iq from=5.5u to=5.9u
meas tran iq_in_low avg iq from=7.5u to=7.9u

* vlogic lost while out was high
meas tran t_lost_out_low find time when out_10=0 fall=1 from=11u
meas tran out_lost find out_rel at=15.9u
meas tran outb_lost find outb_rel at=15.9u
meas tran ivin_lost avg iq from=15.5u to=15.9u
let lost_settle_ns = 1e9 * (t_lost_out_low - 11u)
let iq_in_high_na = 1e9 * iq_in_high
let iq_in_low_na = 1e9 * iq_in_low
let ivin_no_vlogic_na = 1e9 * ivin_no_vlogic
let ivin_lost_na = 1e9 * ivin_lost
echo "lost_settle_ns = $&lost_settle_ns"
echo "iq_in_high_na = $&iq_in_high_na"
echo "iq_in_low_na = $&iq_in_low_na"
echo "ivin_no_vlogic_na = $&ivin_no_vlogic_na"
echo "ivin_lost_na = $&ivin_lost_na"
.endc
.end
