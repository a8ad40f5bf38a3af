* Sampler outputs for the logic

* The logic is clocked by CLK and takes each sample word at the next rising edge; nothing of it
* feeds back into the channel. The run records CLK and the 22 sampler outputs, and the post replays
* them through the logic in Icarus (rtl/vco_replay.sv), which writes codes.txt as the logic does in
* co-simulation. Co-simulation through XSPICE bridges cost 1.8 times the run time.
* reset: released at treset, after the rings have started
.param treset=201n

.save v(clk) v(qa0) v(qa1) v(qa2) v(qa3) v(qa4) v(qa5) v(qa6) v(qa7) v(qa8) v(qa9) v(qa10) v(qb0) v(qb1) v(qb2) v(qb3) v(qb4) v(qb5) v(qb6) v(qb7) v(qb8) v(qb9) v(qb10)
