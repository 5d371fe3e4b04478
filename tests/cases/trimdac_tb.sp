litos_trimdac unit current and steering at codes 0, 16 and 31
.lib cornerMOShv.lib mos_tt
.include spice/litos_trimdac.sp
.param vin=3.3
.param code=0
.temp 27

* bias diode as in litos_bias
ibias 0 nbias 5u
xmnd nbias nbias 0 0 sg13_hv_nmos w=20u l=1u ng=2

* both loads held at the gate-drain voltage of the amplifier mirror at tt
vla load_a 0 1.1
vlb load_b 0 1.1

* code bits at vin level, complements from the same code
vb4 b4 0 {vin * (floor(code / 16) - 2 * floor(code / 32))}
vb3 b3 0 {vin * (floor(code / 8) - 2 * floor(code / 16))}
vb2 b2 0 {vin * (floor(code / 4) - 2 * floor(code / 8))}
vb1 b1 0 {vin * (floor(code / 2) - 2 * floor(code / 4))}
vb0 b0 0 {vin * (code - 2 * floor(code / 2))}
vb4b b4b 0 {vin * (1 - floor(code / 16) + 2 * floor(code / 32))}
vb3b b3b 0 {vin * (1 - floor(code / 8) + 2 * floor(code / 16))}
vb2b b2b 0 {vin * (1 - floor(code / 4) + 2 * floor(code / 8))}
vb1b b1b 0 {vin * (1 - floor(code / 2) + 2 * floor(code / 4))}
vb0b b0b 0 {vin * (1 - code + 2 * floor(code / 2))}

xdut 0 nbias load_a load_b b4 b4b b3 b3b b2 b2b b1 b1b b0 b0b litos_trimdac

.control
set num_threads=1

op
let ia = -i(vla)
let ib = -i(vlb)
set ia_0 = "$&ia"
set ib_0 = "$&ib"

alterparam code=16
reset
op
let ia = -i(vla)
let ib = -i(vlb)
set ia_16 = "$&ia"
set ib_16 = "$&ib"

alterparam code=31
reset
op
let ia = -i(vla)
let ib = -i(vlb)
set ia_31 = "$&ia"
set ib_31 = "$&ib"

let unit = ($ia_0 + $ib_0) / 31
let unit_na = 1e9 * unit
let ia_code0_units = $ia_0 / unit
let ib_code0_units = $ib_0 / unit
let ia_code16_units = $ia_16 / unit
let ib_code16_units = $ib_16 / unit
let ia_code31_units = $ia_31 / unit
let ib_code31_units = $ib_31 / unit
let moved_units = ($ia_31 - $ia_0) / unit
let total_change_pct = 100 * (($ia_31 + $ib_31) / ($ia_0 + $ib_0) - 1)
echo "unit_na = $&unit_na"
echo "ia_code0_units = $&ia_code0_units"
echo "ib_code0_units = $&ib_code0_units"
echo "ia_code16_units = $&ia_code16_units"
echo "ib_code16_units = $&ib_code16_units"
echo "ia_code31_units = $&ia_code31_units"
echo "ib_code31_units = $&ib_code31_units"
echo "moved_units = $&moved_units"
echo "total_change_pct = $&total_change_pct"
.endc
.end
