LITOS feedback divider alone, its ratio against one half at the output level

.include spice/litos_divider.sp

vvout vout 0 1.2
xdiv vout fb 0 litos_divider

.control
set num_threads=1
op
let ratio_error_pct = 100 * (2 * v(fb) / v(vout) - 1)
let current_ua = -1e6 * vvout#branch
echo "ratio_error_pct = $&ratio_error_pct"
echo "divider_current_ua = $&current_ua"
.endc
.end
