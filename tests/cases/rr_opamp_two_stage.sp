* two-stage stand-in for rr_opamp with a capacitance on its inverting input; ideal elements, test decks only
* Every element value comes from .param lines that the test places ahead of this file. The first stage
* inverts into the node first, the second inverts again into OUT, and cmiller spans the second stage.
.subckt rr_opamp VDD VSS INP INN OUT PD
gfirst first VSS INP INN {gm1}
rfirst first VSS {r1}
cfirst first VSS {c1}
gsecond OUT VSS first VSS {gm2}
rsecond OUT VSS {r2}
cmiller OUT first {cc}
cinput INN VSS {cin}
.ends rr_opamp
