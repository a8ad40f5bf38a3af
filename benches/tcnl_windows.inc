* Windows of the tuning-curve levels

* Each level settles tsettle after its edge, 4.5 time constants of a 6 MHz loop, and is then
* measured over the rest. A window must hold eight cycles of the slower ring. At ss_cold with
* the core extracted the slower ring ran under 14.8 MHz at the end levels (fewer than eight
* cycles in 540 ns, tcnl) and under 25.8 MHz at +3/4 FS without the loops (eight edges in 310 ns,
* tcnl_open), run ci4; so the end and near windows there last 620 and 370 ns, eight cycles at
* 12.9 and 21.6 MHz. Only the
* low supply of ss_cold needs the long windows; at 1.2 V and above the slower ring runs at 29.5 MHz
* or more (tt, extracted core, run ci4), and the shorter windows keep the ten mismatch runs within
* CI's time.
.param tstart=0.8u tsettle=120n nlevels=9 vdd_long=1.15
.param tmeas_long=230n tmeas_near_long=370n tmeas_end_long=620n
.param tmeas_short=200n tmeas_near_short=250n tmeas_end_short=330n
.param tmeas={vdd < vdd_long ? tmeas_long : tmeas_short}
.param tmeas_near={vdd < vdd_long ? tmeas_near_long : tmeas_near_short}
.param tmeas_end={vdd < vdd_long ? tmeas_end_long : tmeas_end_short}
