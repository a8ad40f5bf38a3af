* Converter alone, DC sweep
.include cells/channel.spice

* supplies and bias
Vvdd vdd 0 {vdd}
Ibias vdd ibias 10u
* source resistance and line of the bias generator, as in benches/sources.inc
Rbias_source vdd ibias 20meg
Cbias_line ibias 0 1p
Xbias vdd 0 ibias ibconv ibotaa ibotab bias
Vota_a ibotaa 0 {vdd/2}
Vota_b ibotab 0 {vdd/2}

* differential input around 0.2 V through the charge amplifier's 1 kohm
.param vcm=0.2 vy=0.6
Vd vd 0 0
Einp inp_src 0 vol='vcm+v(vd)/2'
Einn inn_src 0 vol='vcm-v(vd)/2'
XRinp inp_src inp 0 rsil w=1u l=145.3u
XRinn inn_src inn 0 rsil w=1u l=145.3u

* outputs held where the loops hold Y
Vya ya 0 {vy}
Vyb yb 0 {vy}
Xconv vdd 0 inp inn ibconv ya yb vi_conv
Cw_ibconv ibconv 0 10f

.control
* sweep to 1.1 full scale, nonlinearity over full scale
dc Vd -0.275 0.275 0.005
let output = i(vyb) - i(vya)
let low = output[5]
let high = output[105]
let line = low + (high - low) * (v(vd) + 0.25) / 0.5
let deviation = abs(output - line)
let nl_pct = vecmax(deviation[5,105]) / abs(high - low) * 100
let i0_ua = -(i(vya)[55] + i(vyb)[55]) / 2 * 1e6
let modulation = (high - low) / 2 / (-(i(vya)[55] + i(vyb)[55]))
print nl_pct i0_ua modulation

* tail, pair and load margins at each end; (a + b - |a - b|) / 2 is the smaller of two
foreach input -0.275 0.275
  alter Vd dc = $input
  op
  let tail_a = abs(@n.xconv.xtail_a.nsg13_lv_pmos[vds]) - @n.xconv.xtail_a.nsg13_lv_pmos[vdss]
  let tail_b = abs(@n.xconv.xtail_b.nsg13_lv_pmos[vds]) - @n.xconv.xtail_b.nsg13_lv_pmos[vdss]
  let pair_a = abs(@n.xconv.xinput_n.nsg13_lv_pmos[vds]) - @n.xconv.xinput_n.nsg13_lv_pmos[vdss]
  let pair_b = abs(@n.xconv.xinput_p.nsg13_lv_pmos[vds]) - @n.xconv.xinput_p.nsg13_lv_pmos[vdss]
  let load_a = abs(@n.xconv.xload_a.nsg13_lv_nmos[vds]) - @n.xconv.xload_a.nsg13_lv_nmos[vdss]
  let load_b = abs(@n.xconv.xload_b.nsg13_lv_nmos[vds]) - @n.xconv.xload_b.nsg13_lv_nmos[vdss]
  let tail_margin_v = (tail_a + tail_b - abs(tail_a - tail_b)) / 2
  let pair_margin_v = (pair_a + pair_b - abs(pair_a - pair_b)) / 2
  let load_margin_v = (load_a + load_b - abs(load_a - load_b)) / 2
  echo "margins at $input V:"
  print tail_margin_v pair_margin_v load_margin_v
end
.endc
.end
