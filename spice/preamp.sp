* Comparator preamplifier

.subckt preamp vdda vss ipre cal_en cal ref pre_p pre_n
* sense loads, 20 kOhm; W=2.85 holds their mismatch near 0.13% (0.55 mV)
XRSC vdda cal vss sky130_fd_pr__res_high_po w=2.85 l=174.1
XRSR vdda ref vss sky130_fd_pr__res_high_po w=2.85 l=174.1

* input pair, WL=20 for 1.1 mV offset sigma; a larger pair slows the cal
* sense pole (near 30 MHz); gm/ID about 18 at 20 uA
XM1 d1 ref src vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2 d2 cal src vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Tie the cascode gates to vdda. This removes the Miller load from the sense
* nodes and keeps the latch kickback away from them. L=1 for isolation.
XC1 pre_n vdda d1 vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XC2 pre_p vdda d2 vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* loads, 29 kOhm for a gain of 10; W=0.69 for 0.2 mV input-referred mismatch
XRL1 vdda pre_n vss sky130_fd_pr__res_high_po w=0.69 l=60.4
XRL2 vdda pre_p vss sky130_fd_pr__res_high_po w=0.69 l=60.4

* Load each output with 75 fF. This sets the band near 55 MHz and with it the
* noise bandwidth, and absorbs the gate charge that the latch pair draws.
XCL1 pre_n vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XCL2 pre_p vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* tail, 40 uA as twice its own diode; Vdsat about 0.12 V for ss_cold headroom
XMD ipre ipre vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMT0 tail ipre vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMT1 tail ipre vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* tail cut outside calibration, a few mV drop at 40 uA
XMS src cal_en tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* estimated wire loads
CWCAL cal vss 10f
CWREF ref vss 10f
CWPREP pre_p vss 5f
CWPREN pre_n vss 5f
CWD1 d1 vss 2f
CWD2 d2 vss 2f
CWSRC src vss 3f
CWTAIL tail vss 2f
CWIPRE ipre vss 5f
.ends preamp
