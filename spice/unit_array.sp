* Unit current array

.subckt unit_cell vss vbn vbc outp outn cal gp gn gc
* source resistor, 17 kOhm for gm*Rs about 3.5 and 0.2% sigma
XRS src vss vss sky130_fd_pr__res_high_po w=1.41 l=72.6

* current source in four quarters for the common centroid, gm/ID about 10
XM1Q0 mid vbn src vss sky130_fd_pr__nfet_01v8 w=3.4 l=2.9 nf=1 ad=0.986 as=0.986 pd=7.38 ps=7.38
XM1Q1 mid vbn src vss sky130_fd_pr__nfet_01v8 w=3.4 l=2.9 nf=1 ad=0.986 as=0.986 pd=7.38 ps=7.38
XM1Q2 mid vbn src vss sky130_fd_pr__nfet_01v8 w=3.4 l=2.9 nf=1 ad=0.986 as=0.986 pd=7.38 ps=7.38
XM1Q3 mid vbn src vss sky130_fd_pr__nfet_01v8 w=3.4 l=2.9 nf=1 ad=0.986 as=0.986 pd=7.38 ps=7.38

* Cascode at L 0.18 for its low Vdsat, which gives back at ss_cold the room that
* the narrow switches take below com
XM2 com vbc mid vss sky130_fd_pr__nfet_01v8 w=8 l=0.18 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Narrow switches hold com low enough that SP stays saturated at full scale with
* ff devices, 1.71 V, 85 C and high resistors. A switch in triode there hangs com
* on outp, which took settling to 5.25 ns.
XSP outp gp com vss sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN outn gn com vss sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* SC matches them, so each unit is trimmed at the com level at which it runs.
XSC cal gc com vss sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* estimated wire loads
CWCOM com vss 4f
CWMID mid vss 2f
.ends unit_cell

* Every terminal of a dummy is on vss. Only one dummy a side is kept here, and the
* layout completes the ring around the array.
.subckt unit_dummy vss
XRS vss vss vss sky130_fd_pr__res_high_po w=1.41 l=72.6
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
XU0 vss vbn vbc outp outn cal gp0 gn0 gc0 unit_cell
XU1 vss vbn vbc outp outn cal gp1 gn1 gc1 unit_cell
XU2 vss vbn vbc outp outn cal gp2 gn2 gc2 unit_cell
XU3 vss vbn vbc outp outn cal gp3 gn3 gc3 unit_cell
XU4 vss vbn vbc outp outn cal gp4 gn4 gc4 unit_cell
XU5 vss vbn vbc outp outn cal gp5 gn5 gc5 unit_cell
XU6 vss vbn vbc outp outn cal gp6 gn6 gc6 unit_cell
XU7 vss vbn vbc outp outn cal gp7 gn7 gc7 unit_cell
XU8 vss vbn vbc outp outn cal gp8 gn8 gc8 unit_cell
XU9 vss vbn vbc outp outn cal gp9 gn9 gc9 unit_cell
XU10 vss vbn vbc outp outn cal gp10 gn10 gc10 unit_cell
XU11 vss vbn vbc outp outn cal gp11 gn11 gc11 unit_cell
XU12 vss vbn vbc outp outn cal gp12 gn12 gc12 unit_cell
XU13 vss vbn vbc outp outn cal gp13 gn13 gc13 unit_cell
XU14 vss vbn vbc outp outn cal gp14 gn14 gc14 unit_cell
XU15 vss vbn vbc outp outn cal gp15 gn15 gc15 unit_cell
XU16 vss vbn vbc outp outn cal gp16 gn16 gc16 unit_cell
XU17 vss vbn vbc outp outn cal gp17 gn17 gc17 unit_cell
XU18 vss vbn vbc outp outn cal gp18 gn18 gc18 unit_cell
XU19 vss vbn vbc outp outn cal gp19 gn19 gc19 unit_cell
XU20 vss vbn vbc outp outn cal gp20 gn20 gc20 unit_cell
XU21 vss vbn vbc outp outn cal gp21 gn21 gc21 unit_cell
XU22 vss vbn vbc outp outn cal gp22 gn22 gc22 unit_cell
XU23 vss vbn vbc outp outn cal gp23 gn23 gc23 unit_cell
XU24 vss vbn vbc outp outn cal gp24 gn24 gc24 unit_cell
XU25 vss vbn vbc outp outn cal gp25 gn25 gc25 unit_cell
XU26 vss vbn vbc outp outn cal gp26 gn26 gc26 unit_cell
XU27 vss vbn vbc outp outn cal gp27 gn27 gc27 unit_cell
XU28 vss vbn vbc outp outn cal gp28 gn28 gc28 unit_cell
XU29 vss vbn vbc outp outn cal gp29 gn29 gc29 unit_cell
XU30 vss vbn vbc outp outn cal gp30 gn30 gc30 unit_cell
XU31 vss vbn vbc outp outn cal gp31 gn31 gc31 unit_cell

* Steer the reference unit's output path into vdda so that it only reaches ref.
XUR vss vbn vbc vdda vdda ref gpr gnr gcr unit_cell

* dummy ring
XD0 vss unit_dummy
XD1 vss unit_dummy
XD2 vss unit_dummy
XD3 vss unit_dummy

* estimated wire loads
CWOUTP outp vss 50f
CWOUTN outn vss 50f
CWCAL cal vss 60f
CWREF ref vss 20f
CWVBN vbn vss 120f
CWVBC vbc vss 120f
.ends unit_array
