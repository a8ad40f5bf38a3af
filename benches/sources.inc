* Bench sources

* supplies ramped from 0 V, and bias current
.param tramp=20n
Vvdd vdd 0 pwl(0 0 {tramp} {vdd})
Vvddd vddd 0 pwl(0 0 {tramp} {vddd})
Ibias vdd ibias 10u

* charge amplifier output, 1 kohm rsil in series with each input
XRinp inp_src inp 0 rsil w=1u l=145.3u
XRinn inn_src inn 0 rsil w=1u l=145.3u

* sampling clock through 50 ohm rsil with 200 ps edges
Vclk clk_src 0 pulse(0 {vddd} 5n 200p 200p 9.8n 20n)
XRclk clk_src clkin 0 rsil w=4u l=27.6u
