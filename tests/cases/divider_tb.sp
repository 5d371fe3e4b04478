litos_divider ratio and total resistance at the regulated output
.lib cornerRES.lib res_typ
.include spice/litos_divider.sp
.temp 27

vout vout 0 1.2
xdut vout fb 0 litos_divider

.control
set num_threads=1
op
let ratio = v(fb) / v(vout)
let ratio_error_pct = 100 * (ratio / 0.5 - 1)
let total_kohm = -1e-3 * v(vout) / i(vout)
echo "ratio = $&ratio"
echo "ratio_error_pct = $&ratio_error_pct"
echo "total_kohm = $&total_kohm"
.endc
.end
