* Bench sources

* supplies ramped from 0 V
.param tramp=20n
Vvdd vdd 0 pwl(0 0 {tramp} {vdd})
Vvddd vddd 0 pwl(0 0 {tramp} {vddd})

* bias current ramped over 20 ns
* A fixed 10 uA into the unpowered bias diode stopped the ss_cold runs on a too small time step.
* The current keeps its ramp where a bench steps the supplies.
* The ASIC's bias generator gives the current through a cascoded PMOS mirror (20 Mohm) and a line
* to the channel (1 pF). With an ideal source instead, runs without the logic's bridges stopped on
* a too small time step at node ibias (over-range at tt, two tuning-curve mismatch samples).
.param tbias=20n
Ibias vdd ibias pwl(0 0 {tbias} 10u)
Rbias_source vdd ibias 20meg
Cbias_line ibias 0 1p

* charge amplifier output, 1 kohm rsil in series with each input
XRinp inp_src inp 0 rsil w=1u l=145.3u
XRinn inn_src inn 0 rsil w=1u l=145.3u

* sampling clock through 50 ohm rsil with 200 ps edges
Vclk clk_src 0 pulse(0 {vddd} 5n 200p 200p 9.8n 20n)
XRclk clk_src clkin 0 rsil w=4u l=27.6u
