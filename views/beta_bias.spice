* written by gleansize netlist beta_bias from build/sizing/beta_bias.json
.subckt beta_bias VDD VSS PD ISNK ISRC
XMN1_0 ng ng VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=2.0 ad=1.725 as=1.725 pd=10.69 ps=10.69
XMN1_1 ng ng VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=2.0 ad=1.725 as=1.725 pd=10.69 ps=10.69
XMN2_0 pg ng nr VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=2.0 ad=1.725 as=1.725 pd=10.69 ps=10.69
XMN2_1 pg ng nr VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=2.0 ad=1.725 as=1.725 pd=10.69 ps=10.69
XMN2_2 pg ng nr VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=2.0 ad=1.725 as=1.725 pd=10.69 ps=10.69
XMN2_3 pg ng nr VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=2.0 ad=1.725 as=1.725 pd=10.69 ps=10.69
XMN2_4 pg ng nr VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=2.0 ad=1.725 as=1.725 pd=10.69 ps=10.69
XMN2_5 pg ng nr VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=2.0 ad=1.725 as=1.725 pd=10.69 ps=10.69
XMN2_6 pg ng nr VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=2.0 ad=1.725 as=1.725 pd=10.69 ps=10.69
XMN2_7 pg ng nr VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=2.0 ad=1.725 as=1.725 pd=10.69 ps=10.69
XMN2_8 pg ng nr VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=2.0 ad=1.725 as=1.725 pd=10.69 ps=10.69
XMN2_9 pg ng nr VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=2.0 ad=1.725 as=1.725 pd=10.69 ps=10.69
XMN2_10 pg ng nr VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=2.0 ad=1.725 as=1.725 pd=10.69 ps=10.69
XMN2_11 pg ng nr VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=2.0 ad=1.725 as=1.725 pd=10.69 ps=10.69
XMN2_12 pg ng nr VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=2.0 ad=1.725 as=1.725 pd=10.69 ps=10.69
XMN2_13 pg ng nr VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=2.0 ad=1.725 as=1.725 pd=10.69 ps=10.69
XMN2_14 pg ng nr VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=2.0 ad=1.725 as=1.725 pd=10.69 ps=10.69
XMN2_15 pg ng nr VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=2.0 ad=1.725 as=1.725 pd=10.69 ps=10.69
XMN3_0 ISNK ng VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=2.0 ad=1.725 as=1.725 pd=10.69 ps=10.69
XMN3_1 ISNK ng VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=2.0 ad=1.725 as=1.725 pd=10.69 ps=10.69
XMP1_0 pg pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0 ad=1.725 as=1.725 pd=10.69 ps=10.69
XMP1_1 pg pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0 ad=1.725 as=1.725 pd=10.69 ps=10.69
XMP2_0 ng pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0 ad=1.725 as=1.725 pd=10.69 ps=10.69
XMP2_1 ng pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0 ad=1.725 as=1.725 pd=10.69 ps=10.69
XMP3_0 ISRC pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0 ad=1.725 as=1.725 pd=10.69 ps=10.69
XMP3_1 ISRC pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2.0 ad=1.725 as=1.725 pd=10.69 ps=10.69
XMNS VDD st ng VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=6.0 ad=2.525 as=2.525 pd=11.01 ps=11.01
XMNSENSE st ng VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=2.0 ad=1.725 as=1.725 pd=10.69 ps=10.69
XMPEN pu0 PD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.0 ad=0.1533 as=0.1533 pd=1.57 ps=1.57
XMPU1 pu1 ng pu0 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20.0 ad=0.1953 as=0.1953 pd=1.77 ps=1.77
XMPU2 pu2 ng pu1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20.0 ad=0.1953 as=0.1953 pd=1.77 ps=1.77
XMPU3 st ng pu2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20.0 ad=0.1953 as=0.1953 pd=1.77 ps=1.77
XMNPDG ng PD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.375 as=0.375 pd=2.75 ps=2.75
XMNPDS st PD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.375 as=0.375 pd=2.75 ps=2.75
XMPPDG pg pdb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.0 ad=0.1533 as=0.1533 pd=1.57 ps=1.57
XMPINV pdb PD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2.0 ad=0.1449 as=0.1449 pd=1.53 ps=1.53
XMNINV pdb PD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.0 ad=0.1533 as=0.1533 pd=1.57 ps=1.57
XR1 nr VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=11.505
.ends beta_bias
