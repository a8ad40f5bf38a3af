* The round-trip counters on each VR as in the rings level, with the loads on their outputs
* Each count output carries its wire estimate and one sampler input (as in benches/buffer_load.inc).
Xcounta vra 0 ba0 ca0 ca0n ca1 ca1n da0 da0n da1 da1n roundtrip
Xcountb vrb 0 bb0 cb0 cb0n cb1 cb1n db0 db0n db1 db1n roundtrip

* wire estimates
Cw_ca0 ca0 0 10f
Cw_ca0n ca0n 0 10f
Cw_ca1 ca1 0 10f
Cw_ca1n ca1n 0 10f
Cw_da0 da0 0 10f
Cw_da0n da0n 0 10f
Cw_da1 da1 0 10f
Cw_da1n da1n 0 10f
Cw_cb0 cb0 0 10f
Cw_cb0n cb0n 0 10f
Cw_cb1 cb1 0 10f
Cw_cb1n cb1n 0 10f
Cw_db0 db0 0 10f
Cw_db0n db0n 0 10f
Cw_db1 db1 0 10f
Cw_db1n db1n 0 10f

* one sampler input on each output
Cin_ca0 ca0 0 1.48f
Cin_ca0n ca0n 0 1.48f
Cin_ca1 ca1 0 1.48f
Cin_ca1n ca1n 0 1.48f
Cin_da0 da0 0 1.48f
Cin_da0n da0n 0 1.48f
Cin_da1 da1 0 1.48f
Cin_da1n da1n 0 1.48f
Cin_cb0 cb0 0 1.48f
Cin_cb0n cb0n 0 1.48f
Cin_cb1 cb1 0 1.48f
Cin_cb1n cb1n 0 1.48f
Cin_db0 db0 0 1.48f
Cin_db0n db0n 0 1.48f
Cin_db1 db1 0 1.48f
Cin_db1n db1n 0 1.48f
