# rr_opamp floorplan

The amplifier is drawn in four rows (`gleansize/floorplans/rr_opamp.py`). VSS, INP and INN leave at the bottom edge and VDD, PD and OUT at the top edge, all on met2.

| Row | Items, left to right |
|---|---|
| 4 (top) | output PMOS `output_p`, Cc array |
| 3 | `tail_p`, `mirror_p`, upper summing sources `sources_p`, upper cascodes `cascodes_p`, gm-control reference diode `reference_p`, PMOS class-AB control `control_p`, then the lone PMOS devices (cascode diode, replica, bias and power-down switches) |
| 2 | the four drop resistors, tail switch `switch_p`, PMOS pair `pair_p`, NMOS pair `pair_n`, beta_bias (XBIAS) |
| 1 (bottom) | `tail_n`, `mirror_n`, lower summing sources `sources_n`, lower cascodes `cascodes_n`, `reference_n`, NMOS class-AB control `control_n`, output NMOS, then the lone NMOS devices |

The NMOS devices share the bottom row beside the VSS edge, and the PMOS devices the third row below the VDD edge, so each type's sources reach their rail over a short run. The input stage takes the second row, between the two halves of the summing circuit that its drains feed. The PMOS pair, whose mismatch sets most of the offset, has the switch array on its left and the NMOS pair and beta_bias on its right, so no edge of the cell borders it. The input pairs lie two rows from the output transistors and the Cc array, and INP and INN leave at the opposite edge to OUT, which keeps the output's swing off the input wiring.

The Cc array sits beside the output PMOS in the top row. Its bottom plates (OUT) join the PMOS output drains over a short run, and its top plates go down to fu2 and fl2. The output NMOS stands in the bottom row beside the lower cascodes and the NMOS control that drive its gate, so that gn stays as short as gp above. OUT runs up the cell between the two output devices, where the 10 pF load makes its wiring capacitance of no account. The drop resistors are 70 um long and stand upright in the second row, whose height the PMOS pair sets, so they need no row of their own.

## Matched groups

Every group is one array of one-finger units in one guard ring, in the order that `place.arrange` gives, with a dummy at each end of each row. The class-AB control and cascode arrays, which drive the output gates, stand in blocks of each member with the same exact common centroid (`place.cluster`), so that the wiring of gp and gn stays short. Rows are added until a row is at most 90 um wide. Tap strips cross the channels of an array whose middle rows lie more than 14 um from its ring.

| Group | Members and units | Unit W x L (um) | Rows x columns | Interior dummies | Tap strips |
|---|---|---|---|---|---|
| pair_p | MPI1 165, MPI2 165 | 5 x 1 | 10 x 36 | 2 | 3 |
| pair_n | MNI1 2, MNI2 2 | 5 x 1 | 1 x 6 | 0 | 0 |
| tail_p | MPB 2, MPT 2 | 5 x 2 | 1 x 6 | 0 | 0 |
| tail_n | MNB 2, MNT 2 | 5 x 2 | 1 x 6 | 0 | 0 |
| mirror_p | MPM1 2, MPM2 2 | 5 x 2 | 1 x 6 | 0 | 0 |
| mirror_n | MNM1 2, MNM2 2 | 5 x 2 | 1 x 6 | 0 | 0 |
| sources_p | MPS1 19, MPS2 19 | 5 x 2 | 2 x 22 | 2 | 0 |
| sources_n | MNS1 6, MNS2 6 | 5 x 2 | 1 x 14 | 0 | 0 |
| cascodes_p | MPC1 12, MPC2 12 | 5 x 1.5 | 1 x 26 | 0 | 0 |
| cascodes_n | MNC1 12, MNC2 12 | 5 x 2 | 1 x 26 | 0 | 0 |
| control_p | MPF 28, MPCTL 28, MPR2 7 | 5 x 0.5 | 3 x 23 | 0 | 0 |
| control_n | MNF 28, MNCTL 28, MNR2 7 | 5 x 0.5 | 3 x 23 | 0 | 0 |

Columns count the end dummies, and a row that the members do not fill ends in more dummies. The tail switch MPSW (165 units in 5 rows, one tap strip), the output PMOS MPO (36 in 2 rows) and the reference diodes MPRD (100 in 3 rows) and MNRD (41 in 2 rows) are arrays of one member each, drawn so because their diffusion is too wide for the side taps of a lone device. The layout check (`make`) tests the ring of every array and the centroids of every group.

## Output current

The output's largest current is Imax = 4 Iq at the fast corner. The sizing predicts Iq = 35.3 uA at ff_hot and Vcm = 0.2 V, so Imax = 141 uA. The kit's technology LEF (sky130_fd_sc_hd, nominal) allows an average of 2.8 mA/um in met1 and met2 and 0.29 mA in one via1 at 90 C. One router track of 0.32 um carries 0.90 mA and one via1 0.29 mA, so the OUT, VDD and VSS wiring of the output stage carries Imax on single tracks and vias, with a margin of 2.1 at the via. The router keeps its one track width.

## Area

Sign-off's LVS gives `rr_opamp.area_um2` as 88,458 um2 (419.7 by 210.7 um) for the layout of the commit that holds these figures (`signoff run signoff/opamp.toml` of 2026-12-27). The shares below are the bounding boxes of the items in that GDS, rings included.

| Part | Area (um2) | Share |
|---|---|---|
| Cc array, 11 MIM units | 1,788 | 2.0 % |
| input pairs (`pair_p`, `pair_n`) | 8,478 | 9.6 % |
| output stage (`output_p`, MNO) | 1,600 | 1.8 % |
| beta_bias | 5,079 | 5.7 % |
| every item | 30,460 | 34.4 % |

The other 66 % is routing channels and the room left where the rows differ in length and height. The rows are left-aligned, and the third row, with its sixteen PMOS items, sets the width.
