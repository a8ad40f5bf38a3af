* Ring phase sampler
* Eleven saff of one ring, all on one clock: seven ring nodes, each buffer against its
* complement, then the round count C and its half-cycle copy D, each bit against its complement.
.subckt sampler VDDD VSS CLK B0 B1 B2 B3 B4 B5 B6 BN0 BN1 BN2 BN3 BN4 BN5 BN6 C0 C0N C1 C1N D0 D0N D1 D1N
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10

* ring nodes
Xnode0 VDDD VSS CLK B0 BN0 Q0 complement0 saff
Xnode1 VDDD VSS CLK B1 BN1 Q1 complement1 saff
Xnode2 VDDD VSS CLK B2 BN2 Q2 complement2 saff
Xnode3 VDDD VSS CLK B3 BN3 Q3 complement3 saff
Xnode4 VDDD VSS CLK B4 BN4 Q4 complement4 saff
Xnode5 VDDD VSS CLK B5 BN5 Q5 complement5 saff
Xnode6 VDDD VSS CLK B6 BN6 Q6 complement6 saff

* round count
Xcount0 VDDD VSS CLK C0 C0N Q7 complement7 saff
Xcount1 VDDD VSS CLK C1 C1N Q8 complement8 saff

* round count at falling edge
Xdelayed0 VDDD VSS CLK D0 D0N Q9 complement9 saff
Xdelayed1 VDDD VSS CLK D1 D1N Q10 complement10 saff

* wire estimates
* eleven clock pins and the port
CwCLK CLK VSS 4.6f $ wire estimate
.ends sampler
