* Trim current DAC

* One 150 nA sink: six W=1.5 L=20 segments in series act as one L=120 device.
* Its current sigma is near 0.17%, which holds the worst threshold (seven
* units against four, over the diode's eight) near 0.9 nA.
.subckt trim_unit vss bias drain
XS0 drain bias seg1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XS1 seg1 bias seg2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XS2 seg2 bias seg3 vss sky130_fd_pr__nfet_01v8 w=1.5 l=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XS3 seg3 bias seg4 vss sky130_fd_pr__nfet_01v8 w=1.5 l=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XS4 seg4 bias seg5 vss sky130_fd_pr__nfet_01v8 w=1.5 l=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XS5 seg5 bias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends trim_unit

* Steer a sink between its output and vdda. Both switches stay saturated with
* their gates at vdda, so the sink stays biased in either state. Minimum size
* keeps their gate charge, and so the kickback on ref and cal, small.
.subckt trim_steer vdda vss tail out on off
XSO out on tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSD vdda off tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends trim_steer

* switch gate logic, minimum size for one small gate each
.subckt trim_nand vdda vss a b y
XP0 y a vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XP1 y b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XN0 y a stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XN1 stack b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends trim_nand

.subckt trim_inv vdda vss a y
XP y a vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XN y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends trim_inv

.subckt trim_dac vdda vss itrim cal_en t0 t1 t2 cal ref
* diode, eight units for 1.2 uA
XD0 vss itrim xd trim_unit
XD1 vss itrim xd trim_unit
XD2 vss itrim xd trim_unit
XD3 vss itrim xd trim_unit
XD4 vss itrim xd trim_unit
XD5 vss itrim xd trim_unit
XD6 vss itrim xd trim_unit
XD7 vss itrim xd trim_unit

* bit 0, 150 nA
XB00 vss itrim x0 trim_unit

* bit 1, 300 nA
XB10 vss itrim x1 trim_unit
XB11 vss itrim x1 trim_unit

* bit 2, 600 nA
XB20 vss itrim x2 trim_unit
XB21 vss itrim x2 trim_unit
XB22 vss itrim x2 trim_unit
XB23 vss itrim x2 trim_unit

* fixed 600 nA on cal
XBC0 vss itrim xc trim_unit
XBC1 vss itrim xc trim_unit
XBC2 vss itrim xc trim_unit
XBC3 vss itrim xc trim_unit

* Cascode every group from the diode node. The low-Vt cascodes, W scaled with
* the group current, hold each group's units at the diode's own drain voltage
* (about 0.3 V) whatever the tail does, so the ratio holds at every corner.
XKD itrim itrim xd vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XK0 tail0 itrim x0 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK1 tail1 itrim x1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XK2 tail2 itrim x2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XKC tailc itrim xc vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* gate each bit with cal_en
XG0 vdda vss cal_en t0 off0 trim_nand
XI0 vdda vss off0 on0 trim_inv
XG1 vdda vss cal_en t1 off1 trim_nand
XI1 vdda vss off1 on1 trim_inv
XG2 vdda vss cal_en t2 off2 trim_nand
XI2 vdda vss off2 on2 trim_inv
XGC vdda vss cal_en offc trim_inv
XIC vdda vss offc onc trim_inv

* steer the groups
XW0 vdda vss tail0 ref on0 off0 trim_steer
XW1 vdda vss tail1 ref on1 off1 trim_steer
XW2 vdda vss tail2 ref on2 off2 trim_steer
XWC vdda vss tailc cal onc offc trim_steer

* estimated wire loads
CWITRIM itrim vss 20f
CWXD xd vss 10f
CWX0 x0 vss 1f
CWX1 x1 vss 2f
CWX2 x2 vss 3f
CWXC xc vss 3f
CWTAIL0 tail0 vss 2f
CWTAIL1 tail1 vss 3f
CWTAIL2 tail2 vss 4f
CWTAILC tailc vss 4f
CWREF ref vss 5f
CWCAL cal vss 5f
CWON0 on0 vss 1f
CWOFF0 off0 vss 1f
CWON1 on1 vss 1f
CWOFF1 off1 vss 1f
CWON2 on2 vss 1f
CWOFF2 off2 vss 1f
CWONC onc vss 1f
CWOFFC offc vss 1f
.ends trim_dac
