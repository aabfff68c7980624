* Resistance extraction: unit 1's gc line and unit 0's mid in pieces
.subckt unit_array vss outp outn cal ref vbc gp0 gn0 gc0 gp1 gn1 gc1 gpr gnr gcr
R0 gc1 gc1__label7xt0 12.5
R1 gc1__label7xt0 gc1__a_100_200t1 3.1
R2 xu0_mid xu0_mid__a_300_400t0 0.8
X0 xu0_com gp0 outp vss__label1xt0 sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.18
X1 xu0_com gn0 outn vss__label1xt0 sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.18
X2 xu0_com gc0 cal vss__label1xt0 sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.18
X3 xu0_mid__a_300_400t0 vbc xu0_com vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.18
X4 xu1_com gp1 outp vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.18
X5 xu1_com gn1 outn vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.18
X6 xu1_com gc1__a_100_200t1 cal vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.18
X7 xu1_mid vbc xu1_com vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.18
X8 xur_com gpr vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.18
X9 xur_com gnr vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.18
X10 xur_com gcr ref vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.18
X11 xur_mid vbc xur_com vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.18
Cw0 gc1__label7xt0 xu0_mid__a_300_400t0 2.0e-16
Cw1 xu0_mid gc1__a_100_200t1 2.0e-16
Cw2 gn1 xu0_com 1.5e-16
Cw3 gc0__label2xt0 xu0_mid 6.0e-16
.ends
