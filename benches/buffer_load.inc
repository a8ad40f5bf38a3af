* Loads on the ring core's buffer outputs without the samplers
* The wire estimates of the rings level and on each output one sampler input as its gate
* capacitance: 1.48 fF while the sampler evaluates, 1.40 fF in reset (0.6 um input with its 0.5 um
* dummy, `make saff-cin`, tt). The samplers' kickback is not here; the channel's own benches clock
* the samplers.
Cw_ba0 ba0 0 10f
Cw_ba1 ba1 0 10f
Cw_ba2 ba2 0 10f
Cw_ba3 ba3 0 10f
Cw_ba4 ba4 0 10f
Cw_ba5 ba5 0 10f
Cw_ba6 ba6 0 10f
Cw_ban0 ban0 0 10f
Cw_ban1 ban1 0 10f
Cw_ban2 ban2 0 10f
Cw_ban3 ban3 0 10f
Cw_ban4 ban4 0 10f
Cw_ban5 ban5 0 10f
Cw_ban6 ban6 0 10f
Cw_bb0 bb0 0 10f
Cw_bb1 bb1 0 10f
Cw_bb2 bb2 0 10f
Cw_bb3 bb3 0 10f
Cw_bb4 bb4 0 10f
Cw_bb5 bb5 0 10f
Cw_bb6 bb6 0 10f
Cw_bbn0 bbn0 0 10f
Cw_bbn1 bbn1 0 10f
Cw_bbn2 bbn2 0 10f
Cw_bbn3 bbn3 0 10f
Cw_bbn4 bbn4 0 10f
Cw_bbn5 bbn5 0 10f
Cw_bbn6 bbn6 0 10f

* one sampler input on each output
Cin_ba0 ba0 0 1.48f
Cin_ba1 ba1 0 1.48f
Cin_ba2 ba2 0 1.48f
Cin_ba3 ba3 0 1.48f
Cin_ba4 ba4 0 1.48f
Cin_ba5 ba5 0 1.48f
Cin_ba6 ba6 0 1.48f
Cin_ban0 ban0 0 1.48f
Cin_ban1 ban1 0 1.48f
Cin_ban2 ban2 0 1.48f
Cin_ban3 ban3 0 1.48f
Cin_ban4 ban4 0 1.48f
Cin_ban5 ban5 0 1.48f
Cin_ban6 ban6 0 1.48f
Cin_bb0 bb0 0 1.48f
Cin_bb1 bb1 0 1.48f
Cin_bb2 bb2 0 1.48f
Cin_bb3 bb3 0 1.48f
Cin_bb4 bb4 0 1.48f
Cin_bb5 bb5 0 1.48f
Cin_bb6 bb6 0 1.48f
Cin_bbn0 bbn0 0 1.48f
Cin_bbn1 bbn1 0 1.48f
Cin_bbn2 bbn2 0 1.48f
Cin_bbn3 bbn3 0 1.48f
Cin_bbn4 bbn4 0 1.48f
Cin_bbn5 bbn5 0 1.48f
Cin_bbn6 bbn6 0 1.48f
