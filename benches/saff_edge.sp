* Sampler kickback on the ring supply and clock to Q
* One saff (cells/saff.spice) with each input driven, as in the ring core, by a 1/2.5 um output
* buffer on an ideal VR of 0.6 V (PMOS well on the supply, 10 fF of wire on each input). The
* buffers' own inputs stand for the ring node: INP high and INN low for three clock cycles, then the
* other way round for three, then back. kick_rise_fc is the charge that flows into the VR source
* over the evaluation half-period after a rising clock edge (positive: returned to VR, negative:
* drawn from it), the larger of the two input states by magnitude; kick_fall_fc the same over the
* reset half-period. A second saff samples an ideal 10 uV difference at 0.3 V, the buffers'
* crossing, whose sign flips each cycle: clk_q_small_ns is its slowest clock to Q, clk_q_large_ns
* the buffered saff's fastest one after its input changed side. A third saff samples 15 mV the same
* way (clk_q_mid_ns), the smallest input at which the logic needs the sampled bit. Clock edges 110
* ps, as the clock buffer gives at tt. Included after .lib of a corner, .temp and .param vddd
* (`make saff-edge`).
.include cells/saff_front.spice
.include cells/saff.spice

.param vr=0.6 vcm=0.3 vsmall=10u vmid=15m
Vdd vddd 0 {vddd}
Vvr vr 0 {vr}

* sampling clock: rising edges at 5 + 20 k ns, evaluation while high
Vclk clk 0 pulse(0 {vddd} 5n 110p 110p 9.89n 20n)

* ring node stand-ins: INP high for the edges at 5, 25, 45 ns, low for 65, 85, 105, high for 125, 145
Vnode_p node_p 0 pwl(0 0 57n 0 57.2n {vr} 117n {vr} 117.2n 0)
Vnode_n node_n 0 pwl(0 {vr} 57n {vr} 57.2n 0 117n 0 117.2n {vr})

* ring output buffers as in cells/ring_core.spice
Xbuf_pn inp node_p 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xbuf_pp inp node_p vr vddd sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xbuf_nn inn node_n 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xbuf_np inn node_n vr vddd sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Cw_inp inp 0 10f
Cw_inn inn 0 10f

Xlarge vddd 0 clk inp inn q_large qn_large saff
Cq_large q_large 0 12f
Cqn_large qn_large 0 12f

* 10 uV at the crossing, positive for the edges at 25, 65, 105, 145 ns
Vsmall_p small_p 0 pulse({vcm-vsmall/2} {vcm+vsmall/2} 20n 10p 10p 19.99n 40n)
Vsmall_n small_n 0 pulse({vcm+vsmall/2} {vcm-vsmall/2} 20n 10p 10p 19.99n 40n)
Xsmall vddd 0 clk small_p small_n q_small qn_small saff
Cq_small q_small 0 12f
Cqn_small qn_small 0 12f

* 15 mV at the crossing, same pattern
Vmid_p mid_p 0 pulse({vcm-vmid/2} {vcm+vmid/2} 20n 10p 10p 19.99n 40n)
Vmid_n mid_n 0 pulse({vcm+vmid/2} {vcm-vmid/2} 20n 10p 10p 19.99n 40n)
Xmid vddd 0 clk mid_p mid_n q_mid qn_mid saff
Cq_mid q_mid 0 12f
Cqn_mid qn_mid 0 12f

.tran 10p 160n 0 10p

.control
run
let half = vddd / 2
* charge into VR over the evaluation after the edges at 45 ns (INP high) and 105 ns (INP low), and
* over the resets after the edges at 25 and 85 ns (the resets after 45 and 105 ns hold the inputs'
* change)
meas tran rise_high integ i(vvr) from=44.5n to=54.5n
meas tran rise_low integ i(vvr) from=104.5n to=114.5n
meas tran fall_high integ i(vvr) from=34.5n to=44.5n
meas tran fall_low integ i(vvr) from=94.5n to=104.5n
* leakage over the same 10 ns, from the quiet end of a reset
meas tran quiet integ i(vvr) from=41n to=44n
let leak = quiet * 10 / 3
let q_rise_high = (rise_high - leak) * 1e15
let q_rise_low = (rise_low - leak) * 1e15
let q_fall_high = (fall_high - leak) * 1e15
let q_fall_low = (fall_low - leak) * 1e15
let kick_rise_fc = q_rise_high
if abs(q_rise_low) > abs(q_rise_high)
  let kick_rise_fc = q_rise_low
end
let kick_fall_fc = q_fall_high
if abs(q_fall_low) > abs(q_fall_high)
  let kick_fall_fc = q_fall_low
end
echo "kick_rise_high_fc = $&q_rise_high"
echo "kick_rise_low_fc = $&q_rise_low"
echo "kick_fall_high_fc = $&q_fall_high"
echo "kick_fall_low_fc = $&q_fall_low"
echo "kick_rise_fc = $&kick_rise_fc"
echo "kick_fall_fc = $&kick_fall_fc"
* clock to Q: Q of the small saff changes at every edge from 45 ns on, that of the large one at
* the edges at 65 and 125 ns
meas tran edge45 when v(clk)=half rise=3
meas tran edge65 when v(clk)=half rise=4
meas tran edge85 when v(clk)=half rise=5
meas tran edge105 when v(clk)=half rise=6
meas tran edge125 when v(clk)=half rise=7
meas tran edge145 when v(clk)=half rise=8
meas tran small45 when v(q_small)=half cross=1 from=44n to=64n
meas tran small65 when v(q_small)=half cross=1 from=64n to=84n
meas tran small85 when v(q_small)=half cross=1 from=84n to=104n
meas tran small105 when v(q_small)=half cross=1 from=104n to=124n
meas tran small125 when v(q_small)=half cross=1 from=124n to=144n
meas tran small145 when v(q_small)=half cross=1 from=144n to=160n
meas tran large65 when v(q_large)=half cross=1 from=64n to=84n
meas tran large125 when v(q_large)=half cross=1 from=124n to=144n
let clk_q_small = vector(6)
let clk_q_small[0] = small45 - edge45
let clk_q_small[1] = small65 - edge65
let clk_q_small[2] = small85 - edge85
let clk_q_small[3] = small105 - edge105
let clk_q_small[4] = small125 - edge125
let clk_q_small[5] = small145 - edge145
let clk_q_small_ns = vecmax(clk_q_small) * 1e9
let clk_q_small_min_ns = vecmin(clk_q_small) * 1e9
meas tran mid45 when v(q_mid)=half cross=1 from=44n to=64n
meas tran mid65 when v(q_mid)=half cross=1 from=64n to=84n
meas tran mid85 when v(q_mid)=half cross=1 from=84n to=104n
meas tran mid105 when v(q_mid)=half cross=1 from=104n to=124n
meas tran mid125 when v(q_mid)=half cross=1 from=124n to=144n
meas tran mid145 when v(q_mid)=half cross=1 from=144n to=160n
let clk_q_mid = vector(6)
let clk_q_mid[0] = mid45 - edge45
let clk_q_mid[1] = mid65 - edge65
let clk_q_mid[2] = mid85 - edge85
let clk_q_mid[3] = mid105 - edge105
let clk_q_mid[4] = mid125 - edge125
let clk_q_mid[5] = mid145 - edge145
let clk_q_mid_ns = vecmax(clk_q_mid) * 1e9
let clk_q_large = vector(2)
let clk_q_large[0] = large65 - edge65
let clk_q_large[1] = large125 - edge125
let clk_q_large_ns = vecmin(clk_q_large) * 1e9
echo "clk_q_small_ns = $&clk_q_small_ns"
echo "clk_q_small_min_ns = $&clk_q_small_min_ns"
echo "clk_q_large_ns = $&clk_q_large_ns"
echo "clk_q_mid_ns = $&clk_q_mid_ns"
.endc
.end
