* Sampler input capacitance
* One saff with its input ramped away from the other input, clock held low (reset) and held high
* (evaluation): the charge the input takes over the ramp, per volt. With the clock running the
* kickback returns about as much charge as the gate takes, so the held values are the load that
* a ring buffer sees between clock edges.
.include cells/saff_front.spice
.include cells/saff.spice

Vdd vddd 0 {vddd}
Vlow clk_low 0 0
Vhigh clk_high 0 {vddd}

* input ramps 0 to 0.25 V over 400 ns, below the other input at 0.3 V
.param vfrom=0 vto=0.25 tfrom=20n tto=420n
Vin_low inp_low 0 pwl(0 {vfrom} {tfrom} {vfrom} {tto} {vto})
Vin_high inp_high 0 pwl(0 {vfrom} {tfrom} {vfrom} {tto} {vto})
Vref inn 0 0.3

Xlow vddd 0 clk_low inp_low inn q_low qn_low saff
Xhigh vddd 0 clk_high inp_high inn q_high qn_high saff
Cq_low q_low 0 12f
Cqn_low qn_low 0 12f
Cq_high q_high 0 12f
Cqn_high qn_high 0 12f

.tran 0.05n {tto}

.control
run
meas tran charge_low integ i(vin_low) from=20n to=420n
meas tran charge_high integ i(vin_high) from=20n to=420n
let cin_low_ff = -charge_low / 0.25 * 1e15
let cin_high_ff = -charge_high / 0.25 * 1e15
echo "cin_low_ff = $&cin_low_ff"
echo "cin_high_ff = $&cin_high_ff"
.endc
.end
