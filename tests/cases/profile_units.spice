* Resistance extraction: two units' Rs chains, unit 1's src in pieces
.subckt unit_array vss vbn outp
X0 xu0_src net_4_1_10_2 vss sky130_fd_pr__res_high_po_1p41 l=15.4
X1 net_4_1_10_2 net_4_2_10_2 vss sky130_fd_pr__res_high_po_1p41 l=15.4
X2 net_4_2_10_2 vss__label1xt0 vss sky130_fd_pr__res_high_po_1p41 l=15.4
X3 xu0_mid vbn xu0_src vss sky130_fd_pr__nfet_01v8 ad=0.986 pd=7.38 as=0.986 ps=7.38 w=3.4 l=2.9
X4 net_9_1_10_2 xu1_src__a_300_400t0 vss sky130_fd_pr__res_high_po_1p41 l=15.4
X5 net_9_1_10_2 vss__label1xt1 vss sky130_fd_pr__res_high_po_1p41 l=15.4
X6 xu1_mid vbn xu1_src vss sky130_fd_pr__nfet_01v8 ad=0.986 pd=7.38 as=0.986 ps=7.38 w=3.4 l=2.9
R0 xu1_src xu1_src__a_300_400t0 2.5
.ends
