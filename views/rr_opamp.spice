* written by gleansize netlist beta_bias from build/sizing/beta_bias.json
.subckt beta_bias VDD VSS PD ISNK ISRC
XMN1_0 ng ng VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=2.0
XMN1_1 ng ng VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=2.0
XMN2_0 pg ng nr VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=2.0
XMN2_1 pg ng nr VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=2.0
XMN2_2 pg ng nr VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=2.0
XMN2_3 pg ng nr VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=2.0
XMN2_4 pg ng nr VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=2.0
XMN2_5 pg ng nr VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=2.0
XMN2_6 pg ng nr VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=2.0
XMN2_7 pg ng nr VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=2.0
XMN2_8 pg ng nr VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=2.0
XMN2_9 pg ng nr VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=2.0
XMN2_10 pg ng nr VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=2.0
XMN2_11 pg ng nr VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=2.0
XMN2_12 pg ng nr VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=2.0
XMN2_13 pg ng nr VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=2.0
XMN2_14 pg ng nr VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=2.0
XMN2_15 pg ng nr VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=2.0
XMN3_0 ISNK ng VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=2.0
XMN3_1 ISNK ng VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=2.0
XMP1_0 pg pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMP1_1 pg pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMP2_0 ng pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMP2_1 ng pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMP3_0 ISRC pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMP3_1 ISRC pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMNS VDD st ng VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
XMNSENSE st ng VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=2.0
XMPEN pu0 PD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.0
XMPU1 pu1 ng pu0 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20.0
XMPU2 pu2 ng pu1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20.0
XMPU3 st ng pu2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20.0
XMNPDG ng PD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
XMNPDS st PD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
XMPPDG pg pdb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.0
XMPINV pdb PD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2.0
XMNINV pdb PD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.0
XR1 nr VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=9.875
.ends beta_bias
* written by gleansize netlist rr_opamp from build/sizing/rr_opamp.json
.subckt rr_opamp VDD VSS INP INN OUT PD
XMPB_0 pb pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMPB_1 pb pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMNB_0 nb nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=1.0
XMNB_1 nb nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=1.0
XMPT_0 ptail pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMPT_1 ptail pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMNT_0 ntail nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=1.0
XMNT_1 ntail nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=1.0
XMPI1_0 fl1 INN ptail VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMPI1_1 fl1 INN ptail VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMPI1_2 fl1 INN ptail VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMPI1_3 fl1 INN ptail VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMPI1_4 fl1 INN ptail VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMPI1_5 fl1 INN ptail VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMPI1_6 fl1 INN ptail VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMPI1_7 fl1 INN ptail VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMPI1_8 fl1 INN ptail VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMPI1_9 fl1 INN ptail VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMPI1_10 fl1 INN ptail VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMPI1_11 fl1 INN ptail VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMPI1_12 fl1 INN ptail VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMPI1_13 fl1 INN ptail VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMPI1_14 fl1 INN ptail VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMPI1_15 fl1 INN ptail VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMPI1_16 fl1 INN ptail VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMPI1_17 fl1 INN ptail VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMPI1_18 fl1 INN ptail VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMPI1_19 fl1 INN ptail VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMPI1_20 fl1 INN ptail VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMPI1_21 fl1 INN ptail VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMPI1_22 fl1 INN ptail VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMPI1_23 fl1 INN ptail VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMPI1_24 fl1 INN ptail VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMPI1_25 fl1 INN ptail VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMPI1_26 fl1 INN ptail VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMPI1_27 fl1 INN ptail VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMPI2_0 fl2 INP ptail VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMPI2_1 fl2 INP ptail VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMPI2_2 fl2 INP ptail VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMPI2_3 fl2 INP ptail VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMPI2_4 fl2 INP ptail VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMPI2_5 fl2 INP ptail VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMPI2_6 fl2 INP ptail VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMPI2_7 fl2 INP ptail VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMPI2_8 fl2 INP ptail VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMPI2_9 fl2 INP ptail VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMPI2_10 fl2 INP ptail VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMPI2_11 fl2 INP ptail VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMPI2_12 fl2 INP ptail VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMPI2_13 fl2 INP ptail VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMPI2_14 fl2 INP ptail VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMPI2_15 fl2 INP ptail VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMPI2_16 fl2 INP ptail VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMPI2_17 fl2 INP ptail VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMPI2_18 fl2 INP ptail VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMPI2_19 fl2 INP ptail VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMPI2_20 fl2 INP ptail VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMPI2_21 fl2 INP ptail VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMPI2_22 fl2 INP ptail VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMPI2_23 fl2 INP ptail VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMPI2_24 fl2 INP ptail VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMPI2_25 fl2 INP ptail VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMPI2_26 fl2 INP ptail VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMPI2_27 fl2 INP ptail VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMNI1 fu1 INN ntail VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1.0
XMNI2 fu2 INP ntail VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1.0
XMPSW_0 nmir vrefp ptail VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMPSW_1 nmir vrefp ptail VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMPSW_2 nmir vrefp ptail VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMPSW_3 nmir vrefp ptail VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMPSW_4 nmir vrefp ptail VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMPSW_5 nmir vrefp ptail VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMPSW_6 nmir vrefp ptail VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMPSW_7 nmir vrefp ptail VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMPSW_8 nmir vrefp ptail VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMPSW_9 nmir vrefp ptail VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMPSW_10 nmir vrefp ptail VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMPSW_11 nmir vrefp ptail VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMPSW_12 nmir vrefp ptail VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMPSW_13 nmir vrefp ptail VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMPSW_14 nmir vrefp ptail VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMPSW_15 nmir vrefp ptail VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMPSW_16 nmir vrefp ptail VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMPSW_17 nmir vrefp ptail VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMPSW_18 nmir vrefp ptail VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMPSW_19 nmir vrefp ptail VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMPSW_20 nmir vrefp ptail VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMPSW_21 nmir vrefp ptail VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMPSW_22 nmir vrefp ptail VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMPSW_23 nmir vrefp ptail VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMPSW_24 nmir vrefp ptail VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMPSW_25 nmir vrefp ptail VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMPSW_26 nmir vrefp ptail VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMPSW_27 nmir vrefp ptail VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMNM1_0 nmir nmir VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=1.0
XMNM1_1 nmir nmir VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=1.0
XMNM2_0 ntail nmir VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=1.0
XMNM2_1 ntail nmir VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=1.0
XMNSW pmir vrefn ntail VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1.0
XMPM1_0 pmir pmir VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMPM1_1 pmir pmir VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMPM2_0 ptail pmir VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMPM2_1 ptail pmir VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMPS1_0 fu1 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPS1_1 fu1 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPS1_2 fu1 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPS1_3 fu1 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPS1_4 fu1 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPS1_5 fu1 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPS1_6 fu1 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPS1_7 fu1 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPS1_8 fu1 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPS1_9 fu1 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPS1_10 fu1 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPS1_11 fu1 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPS1_12 fu1 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPS1_13 fu1 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPS1_14 fu1 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPS1_15 fu1 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPS1_16 fu1 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPS1_17 fu1 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPS1_18 fu1 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPS1_19 fu1 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPS1_20 fu1 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPS1_21 fu1 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPS1_22 fu1 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPS1_23 fu1 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPS1_24 fu1 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPS1_25 fu1 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPS1_26 fu1 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPS1_27 fu1 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPS1_28 fu1 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPS1_29 fu1 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPS1_30 fu1 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPS1_31 fu1 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPS1_32 fu1 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPS1_33 fu1 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPS1_34 fu1 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPS1_35 fu1 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPS2_0 fu2 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPS2_1 fu2 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPS2_2 fu2 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPS2_3 fu2 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPS2_4 fu2 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPS2_5 fu2 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPS2_6 fu2 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPS2_7 fu2 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPS2_8 fu2 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPS2_9 fu2 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPS2_10 fu2 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPS2_11 fu2 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPS2_12 fu2 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPS2_13 fu2 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPS2_14 fu2 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPS2_15 fu2 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPS2_16 fu2 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPS2_17 fu2 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPS2_18 fu2 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPS2_19 fu2 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPS2_20 fu2 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPS2_21 fu2 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPS2_22 fu2 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPS2_23 fu2 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPS2_24 fu2 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPS2_25 fu2 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPS2_26 fu2 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPS2_27 fu2 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPS2_28 fu2 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPS2_29 fu2 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPS2_30 fu2 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPS2_31 fu2 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPS2_32 fu2 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPS2_33 fu2 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPS2_34 fu2 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPS2_35 fu2 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPC1_0 mirror pcas fu1 VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPC1_1 mirror pcas fu1 VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPC1_2 mirror pcas fu1 VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPC1_3 mirror pcas fu1 VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPC1_4 mirror pcas fu1 VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPC1_5 mirror pcas fu1 VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPC1_6 mirror pcas fu1 VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPC1_7 mirror pcas fu1 VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPC1_8 mirror pcas fu1 VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPC1_9 mirror pcas fu1 VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPC1_10 mirror pcas fu1 VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPC1_11 mirror pcas fu1 VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPC1_12 mirror pcas fu1 VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPC1_13 mirror pcas fu1 VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPC1_14 mirror pcas fu1 VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPC1_15 mirror pcas fu1 VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPC1_16 mirror pcas fu1 VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPC1_17 mirror pcas fu1 VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPC1_18 mirror pcas fu1 VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPC1_19 mirror pcas fu1 VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPC1_20 mirror pcas fu1 VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPC1_21 mirror pcas fu1 VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPC1_22 mirror pcas fu1 VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPC1_23 mirror pcas fu1 VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPC2_0 gp pcas fu2 VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPC2_1 gp pcas fu2 VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPC2_2 gp pcas fu2 VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPC2_3 gp pcas fu2 VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPC2_4 gp pcas fu2 VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPC2_5 gp pcas fu2 VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPC2_6 gp pcas fu2 VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPC2_7 gp pcas fu2 VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPC2_8 gp pcas fu2 VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPC2_9 gp pcas fu2 VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPC2_10 gp pcas fu2 VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPC2_11 gp pcas fu2 VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPC2_12 gp pcas fu2 VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPC2_13 gp pcas fu2 VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPC2_14 gp pcas fu2 VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPC2_15 gp pcas fu2 VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPC2_16 gp pcas fu2 VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPC2_17 gp pcas fu2 VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPC2_18 gp pcas fu2 VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPC2_19 gp pcas fu2 VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPC2_20 gp pcas fu2 VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPC2_21 gp pcas fu2 VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPC2_22 gp pcas fu2 VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPC2_23 gp pcas fu2 VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMNS1_0 fl1 nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=1.0
XMNS1_1 fl1 nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=1.0
XMNS1_2 fl1 nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=1.0
XMNS1_3 fl1 nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=1.0
XMNS1_4 fl1 nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=1.0
XMNS1_5 fl1 nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=1.0
XMNS1_6 fl1 nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=1.0
XMNS2_0 fl2 nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=1.0
XMNS2_1 fl2 nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=1.0
XMNS2_2 fl2 nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=1.0
XMNS2_3 fl2 nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=1.0
XMNS2_4 fl2 nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=1.0
XMNS2_5 fl2 nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=1.0
XMNS2_6 fl2 nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=1.0
XMNC1_0 float ncas fl1 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1.0
XMNC1_1 float ncas fl1 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1.0
XMNC1_2 float ncas fl1 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1.0
XMNC1_3 float ncas fl1 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1.0
XMNC2_0 gn ncas fl2 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1.0
XMNC2_1 gn ncas fl2 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1.0
XMNC2_2 gn ncas fl2 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1.0
XMNC2_3 gn ncas fl2 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1.0
XMPF_0 float vcp mirror VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5
XMPF_1 float vcp mirror VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5
XMPF_2 float vcp mirror VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5
XMPF_3 float vcp mirror VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5
XMPF_4 float vcp mirror VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5
XMPF_5 float vcp mirror VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5
XMPF_6 float vcp mirror VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5
XMPF_7 float vcp mirror VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5
XMPF_8 float vcp mirror VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5
XMPF_9 float vcp mirror VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5
XMNF_0 mirror vcn float VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5
XMNF_1 mirror vcn float VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5
XMNF_2 mirror vcn float VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5
XMNF_3 mirror vcn float VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5
XMNF_4 mirror vcn float VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5
XMNF_5 mirror vcn float VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5
XMNF_6 mirror vcn float VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5
XMNF_7 mirror vcn float VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5
XMNF_8 mirror vcn float VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5
XMNF_9 mirror vcn float VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5
XMPCTL_0 gn vcp gp VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5
XMPCTL_1 gn vcp gp VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5
XMPCTL_2 gn vcp gp VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5
XMPCTL_3 gn vcp gp VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5
XMPCTL_4 gn vcp gp VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5
XMPCTL_5 gn vcp gp VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5
XMPCTL_6 gn vcp gp VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5
XMPCTL_7 gn vcp gp VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5
XMPCTL_8 gn vcp gp VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5
XMPCTL_9 gn vcp gp VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5
XMNCTL_0 gp vcn gn VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5
XMNCTL_1 gp vcn gn VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5
XMNCTL_2 gp vcn gn VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5
XMNCTL_3 gp vcn gn VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5
XMNCTL_4 gp vcn gn VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5
XMNCTL_5 gp vcn gn VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5
XMNCTL_6 gp vcn gn VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5
XMNCTL_7 gp vcn gn VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5
XMNCTL_8 gp vcn gn VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5
XMNCTL_9 gp vcn gn VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5
XMPR1 preplica preplica VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPR2_0 vcp vcp preplica VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5
XMPR2_1 vcp vcp preplica VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5
XMPR2_2 vcp vcp preplica VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5
XMPR2_3 vcp vcp preplica VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5
XMPR2_4 vcp vcp preplica VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5
XMNRB vcp nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=1.0
XMNR1 nreplica nreplica VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.4 l=2.0
XMNR2_0 vcn vcn nreplica VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5
XMNR2_1 vcn vcn nreplica VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5
XMNR2_2 vcn vcn nreplica VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5
XMNR2_3 vcn vcn nreplica VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5
XMNR2_4 vcn vcn nreplica VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5
XMPRB vcn pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMPO_0 OUT gp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPO_1 OUT gp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPO_2 OUT gp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPO_3 OUT gp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPO_4 OUT gp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPO_5 OUT gp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPO_6 OUT gp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPO_7 OUT gp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPO_8 OUT gp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPO_9 OUT gp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPO_10 OUT gp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMNO_0 OUT gn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.4 l=2.0
XMNO_1 OUT gn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.4 l=2.0
XMNO_2 OUT gn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.4 l=2.0
XMNO_3 OUT gn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.4 l=2.0
XMNO_4 OUT gn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.4 l=2.0
XMNO_5 OUT gn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.4 l=2.0
XMNO_6 OUT gn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.4 l=2.0
XMNO_7 OUT gn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.4 l=2.0
XMNO_8 OUT gn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.4 l=2.0
XMNO_9 OUT gn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.4 l=2.0
XMNO_10 OUT gn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.4 l=2.0
XMPCB_0 pcasdiode pcasdiode VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMPCB_1 pcasdiode pcasdiode VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0
XMNPCB pcas nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=1.0
XMNCB ncasdiode ncasdiode VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1.0
XMPNCB ncas pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMPRD_0 prefdiode prefdiode VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMPRD_1 prefdiode prefdiode VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMPRD_2 prefdiode prefdiode VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMPRD_3 prefdiode prefdiode VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMPRD_4 prefdiode prefdiode VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMPRD_5 prefdiode prefdiode VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMPRD_6 prefdiode prefdiode VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMPRD_7 prefdiode prefdiode VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMPRD_8 prefdiode prefdiode VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMPRD_9 prefdiode prefdiode VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMPRD_10 prefdiode prefdiode VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMPRD_11 prefdiode prefdiode VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMPRD_12 prefdiode prefdiode VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMPRD_13 prefdiode prefdiode VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMPRD_14 prefdiode prefdiode VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMPRD_15 prefdiode prefdiode VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMPRD_16 prefdiode prefdiode VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMPRD_17 prefdiode prefdiode VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMPRD_18 prefdiode prefdiode VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMPRD_19 prefdiode prefdiode VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMNRPS vrefp nb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=1.0
XMNRD nrefdiode nrefdiode VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.5 l=1.0
XMPRNS vrefn pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.0
XMPINV pdb PD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2.0
XMNINV pdb PD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.0
XMNPDB nb PD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
XMPPDB pb pdb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.0
XMPPDG gp pdb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.0
XMNPDG gn PD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
XMPPDM mirror pdb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.0
XMPPDP pmir pdb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.0
XMNPDN nmir PD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
XMNPDC vcn PD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
XMNPDK ncas PD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
XMNPDR vrefn PD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
XBIAS VDD VSS PD pb nb beta_bias
XCCP_0 OUT fu2 sky130_fd_pr__cap_mim_m3_1 w=10.0 l=10.0
XCCP_1 OUT fu2 sky130_fd_pr__cap_mim_m3_1 w=10.0 l=10.0
XCCP_2 OUT fu2 sky130_fd_pr__cap_mim_m3_1 w=10.0 l=10.0
XCCP_3 OUT fu2 sky130_fd_pr__cap_mim_m3_1 w=10.0 l=10.0
XCCP_4 OUT fu2 sky130_fd_pr__cap_mim_m3_1 w=10.0 l=10.0
XCCP_5 OUT fu2 sky130_fd_pr__cap_mim_m3_1 w=10.0 l=10.0
XCCN_0 OUT fl2 sky130_fd_pr__cap_mim_m3_1 w=10.0 l=10.0
XCCN_1 OUT fl2 sky130_fd_pr__cap_mim_m3_1 w=10.0 l=10.0
XCCN_2 OUT fl2 sky130_fd_pr__cap_mim_m3_1 w=10.0 l=10.0
XCCN_3 OUT fl2 sky130_fd_pr__cap_mim_m3_1 w=10.0 l=10.0
XCCN_4 OUT fl2 sky130_fd_pr__cap_mim_m3_1 w=10.0 l=10.0
XRPC pcasdiode pcas VSS sky130_fd_pr__res_xhigh_po_0p35 l=30.0
XRNC ncas ncasdiode VSS sky130_fd_pr__res_xhigh_po_0p35 l=30.0
XRRP prefdiode vrefp VSS sky130_fd_pr__res_xhigh_po_0p35 l=30.0
XRRN vrefn nrefdiode VSS sky130_fd_pr__res_xhigh_po_0p35 l=30.0
.ends rr_opamp
