* Model block run: one saff front end's charge into VR per clock edge
* Included after the corner's header and the cells. The front end's inputs are driven, as in the
* ring core, by a 1/2.5 um output buffer on an ideal VR of 0.6 V, with 10 fF of wire each and the
* set-reset latch's gates (1.8 fF) on its outputs. INP is high for the edges at 5, 25 and 45 ns
* and low for those at 65, 85 and 105 ns. Each charge is that into the VR source over the half
* period after an edge (positive: returned to VR), less the leakage of a quiet interval.

.param vr=0.6
Vdd vddd 0 {vddd}
Vvr vr 0 {vr}

* sampling clock: rising edges at 5 + 20 k ns, 110 ps edges
Vclk clk 0 pulse(0 {vddd} 5n 110p 110p 9.89n 20n)

* ring node stand-ins
Vnode_p node_p 0 pwl(0 0 57n 0 57.2n {vr})
Vnode_n node_n 0 pwl(0 {vr} 57n {vr} 57.2n 0)

* ring output buffers as in the ring core
Xbuf_pn inp node_p 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xbuf_pp inp node_p vr vddd sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Xbuf_nn inn node_n 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xbuf_np inn node_n vr vddd sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
Cw_inp inp 0 10f
Cw_inn inn 0 10f

Xfront vddd 0 clk inp inn set reset saff_front
Cset set 0 1.8f
Creset reset 0 1.8f

.tran 10p 120n 0 10p

.control
run
meas tran rise_high integ i(vvr) from=44.5n to=54.5n
meas tran rise_low integ i(vvr) from=104.5n to=114.5n
meas tran fall_high integ i(vvr) from=34.5n to=44.5n
meas tran fall_low integ i(vvr) from=94.5n to=104.5n
meas tran quiet integ i(vvr) from=41n to=44n
let leak = quiet * 10 / 3
let q_rise_high = (rise_high - leak) * 1e15
let q_rise_low = (rise_low - leak) * 1e15
let q_fall_high = (fall_high - leak) * 1e15
let q_fall_low = (fall_low - leak) * 1e15
echo "kick_rise_high_fc = $&q_rise_high"
echo "kick_rise_low_fc = $&q_rise_low"
echo "kick_fall_high_fc = $&q_fall_high"
echo "kick_fall_low_fc = $&q_fall_low"
.endc
