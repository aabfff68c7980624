* Units 0, 1 and the reference with known couplings, written as Magic writes them
.subckt unit_array vss outp outn cal ref vbc gp0 gn0 gc0 gp1 gn1 gc1 gpr gnr gcr
X0 xu0_com gp0 outp vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.18
X1 xu0_com gn0 outn vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.18
X2 xu0_com gc0 cal vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.18
X3 xu0_mid vbc xu0_com vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.18
X4 xu1_com gp1 outp vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.18
X5 xu1_com gn1 outn vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.18
X6 xu1_com gc1 cal vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.18
X7 xu1_mid vbc xu1_com vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.18
X8 xur_com gpr vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.18
X9 xur_com gnr vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.18
X10 xur_com gcr ref vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.18
X11 xur_mid vbc xur_com vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.18
C0 gn1 xu0_com 5.8e-16
C1 xu0_com gn1 1.0e-17
C2 gp0 xu0_com 9.0e-16
C3 gcr xu1_mid 3.0e-16
C4 xur_com gp1 2.5e-16
C5 outp xu0_com 5.0e-15
C6 gp1 gn1 7.0e-16
.ends
