* Unit current array

* Bring src out as a port, so that the array names it xuN_src in the schematic
* as in its extraction, where benches reach it through the core
.subckt unit_cell vss vbn vbc outp outn cal gp gn gc src
* Source resistor in four segments for the common centroid. 15.3 kOhm gives
* gm*Rs about 3.2 and 0.2% sigma, and its drop leaves M1 and M2 the room that a
* gate level lowered at the hot, low-supply crossing takes from them. The model
* adds a head to every segment, so each is 15.4 rather than 65.219/4 long: the
* four sum to the one l=65.219 resistor at tt, 27 C.
XRS0 src n1 vss sky130_fd_pr__res_high_po w=1.41 l=15.4
XRS1 n1 n2 vss sky130_fd_pr__res_high_po w=1.41 l=15.4
XRS2 n2 n3 vss sky130_fd_pr__res_high_po w=1.41 l=15.4
XRS3 n3 vss vss sky130_fd_pr__res_high_po w=1.41 l=15.4

* current source in four quarters for the common centroid, gm/ID about 10
XM1Q0 mid vbn src vss sky130_fd_pr__nfet_01v8 w=3.4 l=2.9 nf=1 ad=0.986 as=0.986 pd=7.38 ps=7.38
XM1Q1 mid vbn src vss sky130_fd_pr__nfet_01v8 w=3.4 l=2.9 nf=1 ad=0.986 as=0.986 pd=7.38 ps=7.38
XM1Q2 mid vbn src vss sky130_fd_pr__nfet_01v8 w=3.4 l=2.9 nf=1 ad=0.986 as=0.986 pd=7.38 ps=7.38
XM1Q3 mid vbn src vss sky130_fd_pr__nfet_01v8 w=3.4 l=2.9 nf=1 ad=0.986 as=0.986 pd=7.38 ps=7.38

* Cascode at L 0.18 for its low Vdsat, which gives back at ss_cold the room that
* the narrow switches take below com. Four 2 um fingers, as drawn.
XM2A com vbc mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2B com vbc mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2C com vbc mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2D com vbc mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Narrow switches hold com low enough that SP stays saturated at full scale with
* ff devices, 1.71 V, 85 C and high resistors. A switch in triode there hangs com
* on outp, which took settling to 5.25 ns.
* They also set the spread of the switching term: the two states of a unit
* leave com 0.86 of the pair's threshold difference apart, and each edge moves
* that charge on com (about 18 fF) through the switch that turns on, whatever
* the gate slope. A longer or wider pair would cut the spread, but it takes the
* room that SP and M2 share at that crossing (design notes, Switch pair and gate
* drive for the mismatch term).
XSP outp gp com vss sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN outn gn com vss sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* SC matches them, so that com sits where it does in use while a unit is measured
XSC cal gc com vss sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends unit_cell

* Every terminal of a dummy is on vss. Only one dummy a side is kept here, and the
* layout completes the ring around the array.
.subckt unit_dummy vss
XRS vss vss vss sky130_fd_pr__res_high_po w=1.41 l=65.219
XM1Q0 vss vss vss vss sky130_fd_pr__nfet_01v8 w=3.4 l=2.9 nf=1 ad=0.986 as=0.986 pd=7.38 ps=7.38
XM1Q1 vss vss vss vss sky130_fd_pr__nfet_01v8 w=3.4 l=2.9 nf=1 ad=0.986 as=0.986 pd=7.38 ps=7.38
XM1Q2 vss vss vss vss sky130_fd_pr__nfet_01v8 w=3.4 l=2.9 nf=1 ad=0.986 as=0.986 pd=7.38 ps=7.38
XM1Q3 vss vss vss vss sky130_fd_pr__nfet_01v8 w=3.4 l=2.9 nf=1 ad=0.986 as=0.986 pd=7.38 ps=7.38
XM2 vss vss vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.18 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSP vss vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN vss vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSC vss vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends unit_dummy

.subckt unit_array vdda vss vbn vbc outp outn cal ref gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gp8 gp9 gp10
+ gp11 gp12 gp13 gp14 gp15 gp16 gp17 gp18 gp19 gp20 gp21 gp22 gp23 gp24 gp25 gp26 gp27 gp28 gp29
+ gp30 gp31 gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gn10 gn11 gn12 gn13 gn14 gn15 gn16 gn17 gn18
+ gn19 gn20 gn21 gn22 gn23 gn24 gn25 gn26 gn27 gn28 gn29 gn30 gn31 gc0 gc1 gc2 gc3 gc4 gc5 gc6 gc7
+ gc8 gc9 gc10 gc11 gc12 gc13 gc14 gc15 gc16 gc17 gc18 gc19 gc20 gc21 gc22 gc23 gc24 gc25 gc26 gc27
+ gc28 gc29 gc30 gc31 gpr gnr gcr

* units 0 to 31
XU0 vss vbn vbc outp outn cal gp0 gn0 gc0 xu0_src unit_cell
XU1 vss vbn vbc outp outn cal gp1 gn1 gc1 xu1_src unit_cell
XU2 vss vbn vbc outp outn cal gp2 gn2 gc2 xu2_src unit_cell
XU3 vss vbn vbc outp outn cal gp3 gn3 gc3 xu3_src unit_cell
XU4 vss vbn vbc outp outn cal gp4 gn4 gc4 xu4_src unit_cell
XU5 vss vbn vbc outp outn cal gp5 gn5 gc5 xu5_src unit_cell
XU6 vss vbn vbc outp outn cal gp6 gn6 gc6 xu6_src unit_cell
XU7 vss vbn vbc outp outn cal gp7 gn7 gc7 xu7_src unit_cell
XU8 vss vbn vbc outp outn cal gp8 gn8 gc8 xu8_src unit_cell
XU9 vss vbn vbc outp outn cal gp9 gn9 gc9 xu9_src unit_cell
XU10 vss vbn vbc outp outn cal gp10 gn10 gc10 xu10_src unit_cell
XU11 vss vbn vbc outp outn cal gp11 gn11 gc11 xu11_src unit_cell
XU12 vss vbn vbc outp outn cal gp12 gn12 gc12 xu12_src unit_cell
XU13 vss vbn vbc outp outn cal gp13 gn13 gc13 xu13_src unit_cell
XU14 vss vbn vbc outp outn cal gp14 gn14 gc14 xu14_src unit_cell
XU15 vss vbn vbc outp outn cal gp15 gn15 gc15 xu15_src unit_cell
XU16 vss vbn vbc outp outn cal gp16 gn16 gc16 xu16_src unit_cell
XU17 vss vbn vbc outp outn cal gp17 gn17 gc17 xu17_src unit_cell
XU18 vss vbn vbc outp outn cal gp18 gn18 gc18 xu18_src unit_cell
XU19 vss vbn vbc outp outn cal gp19 gn19 gc19 xu19_src unit_cell
XU20 vss vbn vbc outp outn cal gp20 gn20 gc20 xu20_src unit_cell
XU21 vss vbn vbc outp outn cal gp21 gn21 gc21 xu21_src unit_cell
XU22 vss vbn vbc outp outn cal gp22 gn22 gc22 xu22_src unit_cell
XU23 vss vbn vbc outp outn cal gp23 gn23 gc23 xu23_src unit_cell
XU24 vss vbn vbc outp outn cal gp24 gn24 gc24 xu24_src unit_cell
XU25 vss vbn vbc outp outn cal gp25 gn25 gc25 xu25_src unit_cell
XU26 vss vbn vbc outp outn cal gp26 gn26 gc26 xu26_src unit_cell
XU27 vss vbn vbc outp outn cal gp27 gn27 gc27 xu27_src unit_cell
XU28 vss vbn vbc outp outn cal gp28 gn28 gc28 xu28_src unit_cell
XU29 vss vbn vbc outp outn cal gp29 gn29 gc29 xu29_src unit_cell
XU30 vss vbn vbc outp outn cal gp30 gn30 gc30 xu30_src unit_cell
XU31 vss vbn vbc outp outn cal gp31 gn31 gc31 xu31_src unit_cell

* Steer the reference unit's output path into vdda so that it only reaches ref.
XUR vss vbn vbc vdda vdda ref gpr gnr gcr xur_src unit_cell

* dummy ring
XD0 vss unit_dummy
XD1 vss unit_dummy
XD2 vss unit_dummy
XD3 vss unit_dummy
.ends unit_array
