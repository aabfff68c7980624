* Switch driver timing and power
.include ../spice/switch_driver.sp
.include ../spice/bias_mirror.sp

* supplies, vdda for the gate pull-ups
VDDA vdda_pin 0 {vdd}
RDDA vdda_pin vdda 0.2
VDDD vddd_pin 0 {vdd}
RDDD vddd_pin vddd 0.2

* Bias mirror for the gate-level feed, on a supply of its own so that the
* driver power leaves out the mirror
VBIAS vbias 0 {vdd}
IBIAS vbias ibias 20u
RIBIAS vbias ibias 100Meg
XBIAS vbias 0 ibias vbn vbc itrim ipre pgate bias_mirror
VTRIM itrim 0 0.6
VPRE ipre 0 0.6

* switch drains near their operating levels
VOUTP outp_src 0 1.4
ROUTP outp_src outp 10
VOUTN outn_src 0 1.4
ROUTN outn_src outn 10
VCAL cal_src 0 1.6
RCAL cal_src cal 10
VREF ref_src 0 1.6
RREF ref_src ref 10
VDUMP dump_src 0 {vdd}
RDUMP dump_src dump 10

* clock, rising every 10 ns from 10 ns
VCLK clksrc 0 pulse(0 {vdd} 9.95n 100p 100p 4.9n 10n)
RCLK clksrc clk 50

* Enables change 0.3 ns after a rising edge, as from the sequencer's flip-flops.
* The edges at 50 and 60 ns are gated, and the reference is parked meanwhile.
VEN ensrc 0 pwl(0 {vdd} 40.25n {vdd} 40.35n 0 60.25n 0 60.35n {vdd})
REN ensrc clk_en 50
VCALEN calsrc 0 pwl(0 0 40.25n 0 40.35n {vdd} 60.25n {vdd} 60.35n 0)
RCALEN calsrc cal_en 50

* park unit 5 from 50 to 60 ns
VUUT uutsrc 0 pwl(0 0 50.25n 0 50.35n {vdd} 60.25n {vdd} 60.35n 0)
RUUT uutsrc uut5 50
RIDLE uut_idle 0 50

* data, changing at the falling clk edge
VD0 dsrc0 0 pwl(0 {vdd} 15n {vdd} 15.1n 0 25n 0 25.1n {vdd} 35n {vdd} 35.1n 0 45n 0 45.1n {vdd})
RD0 dsrc0 d0 50
VD1 dsrc1 0 pwl(0 0 15n 0 15.1n {vdd} 25n {vdd} 25.1n 0 35n 0 35.1n {vdd} 45n {vdd} 45.1n 0 65n 0
+ 65.1n {vdd})
RD1 dsrc1 d1 50
VD2 dsrc2 0 pwl(0 0 15n 0 15.1n {vdd} 25n {vdd} 25.1n 0 35n 0 35.1n {vdd} 45n {vdd} 45.1n 0)
RD2 dsrc2 d2 50
VD3 dsrc3 0 pwl(0 {vdd} 35n {vdd} 35.1n 0 45n 0 45.1n {vdd} 65n {vdd} 65.1n 0)
RD3 dsrc3 d3 50
VD4 dsrc4 0 pwl(0 {vdd} 25n {vdd} 25.1n 0 45n 0 45.1n {vdd} 65n {vdd} 65.1n 0)
RD4 dsrc4 d4 50
VD5 dsrc5 0 pwl(0 {vdd} 15n {vdd} 15.1n 0 25n 0 25.1n {vdd} 35n {vdd} 35.1n 0 45n 0 45.1n {vdd} 65n
+ {vdd} 65.1n 0)
RD5 dsrc5 d5 50
VD6 dsrc6 0 pwl(0 {vdd} 15n {vdd} 15.1n 0 25n 0 25.1n {vdd} 35n {vdd} 35.1n 0 45n 0 45.1n {vdd} 65n
+ {vdd} 65.1n 0)
RD6 dsrc6 d6 50
VD7 dsrc7 0 pwl(0 {vdd} 25n {vdd} 25.1n 0 35n 0 35.1n {vdd} 45n {vdd} 45.1n 0 65n 0 65.1n {vdd})
RD7 dsrc7 d7 50
VD8 dsrc8 0 pwl(0 {vdd} 15n {vdd} 15.1n 0 35n 0 35.1n {vdd} 45n {vdd} 45.1n 0)
RD8 dsrc8 d8 50
VD9 dsrc9 0 pwl(0 {vdd} 15n {vdd} 15.1n 0 25n 0 25.1n {vdd} 35n {vdd} 35.1n 0 45n 0 45.1n {vdd} 65n
+ {vdd} 65.1n 0)
RD9 dsrc9 d9 50
VD10 dsrc10 0 pwl(0 {vdd} 15n {vdd} 15.1n 0 25n 0 25.1n {vdd} 45n {vdd} 45.1n 0 65n 0 65.1n {vdd})
RD10 dsrc10 d10 50
VD11 dsrc11 0 pwl(0 {vdd} 25n {vdd} 25.1n 0 35n 0 35.1n {vdd} 45n {vdd} 45.1n 0 65n 0 65.1n {vdd})
RD11 dsrc11 d11 50
VD12 dsrc12 0 pwl(0 0 45n 0 45.1n {vdd})
RD12 dsrc12 d12 50
VD13 dsrc13 0 pwl(0 {vdd} 15n {vdd} 15.1n 0 25n 0 25.1n {vdd} 35n {vdd} 35.1n 0 45n 0 45.1n {vdd}
+ 65n {vdd} 65.1n 0)
RD13 dsrc13 d13 50
VD14 dsrc14 0 pwl(0 {vdd} 15n {vdd} 15.1n 0 35n 0 35.1n {vdd} 45n {vdd} 45.1n 0)
RD14 dsrc14 d14 50
VD15 dsrc15 0 pwl(0 0 15n 0 15.1n {vdd} 35n {vdd} 35.1n 0 45n 0 45.1n {vdd})
RD15 dsrc15 d15 50
VD16 dsrc16 0 pwl(0 {vdd} 15n {vdd} 15.1n 0 25n 0 25.1n {vdd} 35n {vdd} 35.1n 0 45n 0 45.1n {vdd}
+ 65n {vdd} 65.1n 0)
RD16 dsrc16 d16 50
VD17 dsrc17 0 pwl(0 0 15n 0 15.1n {vdd} 25n {vdd} 25.1n 0 45n 0 45.1n {vdd} 65n {vdd} 65.1n 0)
RD17 dsrc17 d17 50
VD18 dsrc18 0 pwl(0 0 15n 0 15.1n {vdd} 45n {vdd} 45.1n 0)
RD18 dsrc18 d18 50
VD19 dsrc19 0 pwl(0 0 25n 0 25.1n {vdd} 45n {vdd} 45.1n 0)
RD19 dsrc19 d19 50
VD20 dsrc20 0 pwl(0 0 25n 0 25.1n {vdd} 45n {vdd} 45.1n 0 65n 0 65.1n {vdd})
RD20 dsrc20 d20 50
VD21 dsrc21 0 pwl(0 {vdd} 15n {vdd} 15.1n 0 45n 0 45.1n {vdd})
RD21 dsrc21 d21 50
VD22 dsrc22 0 pwl(0 {vdd} 15n {vdd} 15.1n 0 35n 0 35.1n {vdd} 45n {vdd} 45.1n 0 65n 0 65.1n {vdd})
RD22 dsrc22 d22 50
VD23 dsrc23 0 pwl(0 {vdd} 15n {vdd} 15.1n 0 45n 0 45.1n {vdd} 65n {vdd} 65.1n 0)
RD23 dsrc23 d23 50
VD24 dsrc24 0 pwl(0 0 25n 0 25.1n {vdd} 45n {vdd} 45.1n 0 65n 0 65.1n {vdd})
RD24 dsrc24 d24 50
VD25 dsrc25 0 pwl(0 0 15n 0 15.1n {vdd} 45n {vdd} 45.1n 0)
RD25 dsrc25 d25 50
VD26 dsrc26 0 pwl(0 0 35n 0 35.1n {vdd} 45n {vdd} 45.1n 0)
RD26 dsrc26 d26 50
VD27 dsrc27 0 pwl(0 {vdd} 25n {vdd} 25.1n 0 45n 0 45.1n {vdd})
RD27 dsrc27 d27 50
VD28 dsrc28 0 pwl(0 0 45n 0 45.1n {vdd})
RD28 dsrc28 d28 50
VD29 dsrc29 0 pwl(0 {vdd} 15n {vdd} 15.1n 0 35n 0 35.1n {vdd} 45n {vdd} 45.1n 0)
RD29 dsrc29 d29 50
VD30 dsrc30 0 pwl(0 {vdd} 45n {vdd} 45.1n 0 65n 0 65.1n {vdd})
RD30 dsrc30 d30 50
VD31 dsrc31 0 pwl(0 {vdd} 45n {vdd} 45.1n 0)
RD31 dsrc31 d31 50

XDRV vdda vddd 0 clk clk_en cal_en d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19
+ d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31 uut_idle uut_idle uut_idle uut_idle uut_idle uut5
+ uut_idle uut_idle uut_idle uut_idle uut_idle uut_idle uut_idle uut_idle uut_idle uut_idle uut_idle
+ uut_idle uut_idle uut_idle uut_idle uut_idle uut_idle uut_idle uut_idle uut_idle uut_idle uut_idle
+ uut_idle uut_idle uut_idle uut_idle gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gp8 gp9 gp10 gp11 gp12 gp13
+ gp14 gp15 gp16 gp17 gp18 gp19 gp20 gp21 gp22 gp23 gp24 gp25 gp26 gp27 gp28 gp29 gp30 gp31 gn0 gn1
+ gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gn10 gn11 gn12 gn13 gn14 gn15 gn16 gn17 gn18 gn19 gn20 gn21 gn22
+ gn23 gn24 gn25 gn26 gn27 gn28 gn29 gn30 gn31 gc0 gc1 gc2 gc3 gc4 gc5 gc6 gc7 gc8 gc9 gc10 gc11
+ gc12 gc13 gc14 gc15 gc16 gc17 gc18 gc19 gc20 gc21 gc22 gc23 gc24 gc25 gc26 gc27 gc28 gc29 gc30
+ gc31 gpr gnr gcr pgate switch_driver

* the unit array's switches on 20 uA common nodes, a sink standing in for the cascode
XSP0 outp gp0 com0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN0 outn gn0 com0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSC0 cal gc0 com0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ICOM0 com0 0 20u
RCOM0 com0 0 2Meg
CCOM0 com0 0 4f
XSP1 outp gp1 com1 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN1 outn gn1 com1 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSC1 cal gc1 com1 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ICOM1 com1 0 20u
RCOM1 com1 0 2Meg
CCOM1 com1 0 4f
XSP2 outp gp2 com2 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN2 outn gn2 com2 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSC2 cal gc2 com2 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ICOM2 com2 0 20u
RCOM2 com2 0 2Meg
CCOM2 com2 0 4f
XSP3 outp gp3 com3 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN3 outn gn3 com3 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSC3 cal gc3 com3 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ICOM3 com3 0 20u
RCOM3 com3 0 2Meg
CCOM3 com3 0 4f
XSP4 outp gp4 com4 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN4 outn gn4 com4 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSC4 cal gc4 com4 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ICOM4 com4 0 20u
RCOM4 com4 0 2Meg
CCOM4 com4 0 4f
XSP5 outp gp5 com5 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN5 outn gn5 com5 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSC5 cal gc5 com5 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ICOM5 com5 0 20u
RCOM5 com5 0 2Meg
CCOM5 com5 0 4f
XSP6 outp gp6 com6 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN6 outn gn6 com6 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSC6 cal gc6 com6 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ICOM6 com6 0 20u
RCOM6 com6 0 2Meg
CCOM6 com6 0 4f
XSP7 outp gp7 com7 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN7 outn gn7 com7 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSC7 cal gc7 com7 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ICOM7 com7 0 20u
RCOM7 com7 0 2Meg
CCOM7 com7 0 4f
XSP8 outp gp8 com8 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN8 outn gn8 com8 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSC8 cal gc8 com8 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ICOM8 com8 0 20u
RCOM8 com8 0 2Meg
CCOM8 com8 0 4f
XSP9 outp gp9 com9 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN9 outn gn9 com9 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSC9 cal gc9 com9 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ICOM9 com9 0 20u
RCOM9 com9 0 2Meg
CCOM9 com9 0 4f
XSP10 outp gp10 com10 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN10 outn gn10 com10 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSC10 cal gc10 com10 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ICOM10 com10 0 20u
RCOM10 com10 0 2Meg
CCOM10 com10 0 4f
XSP11 outp gp11 com11 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN11 outn gn11 com11 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSC11 cal gc11 com11 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ICOM11 com11 0 20u
RCOM11 com11 0 2Meg
CCOM11 com11 0 4f
XSP12 outp gp12 com12 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN12 outn gn12 com12 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSC12 cal gc12 com12 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ICOM12 com12 0 20u
RCOM12 com12 0 2Meg
CCOM12 com12 0 4f
XSP13 outp gp13 com13 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN13 outn gn13 com13 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSC13 cal gc13 com13 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ICOM13 com13 0 20u
RCOM13 com13 0 2Meg
CCOM13 com13 0 4f
XSP14 outp gp14 com14 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN14 outn gn14 com14 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSC14 cal gc14 com14 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ICOM14 com14 0 20u
RCOM14 com14 0 2Meg
CCOM14 com14 0 4f
XSP15 outp gp15 com15 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN15 outn gn15 com15 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSC15 cal gc15 com15 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ICOM15 com15 0 20u
RCOM15 com15 0 2Meg
CCOM15 com15 0 4f
XSP16 outp gp16 com16 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN16 outn gn16 com16 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSC16 cal gc16 com16 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ICOM16 com16 0 20u
RCOM16 com16 0 2Meg
CCOM16 com16 0 4f
XSP17 outp gp17 com17 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN17 outn gn17 com17 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSC17 cal gc17 com17 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ICOM17 com17 0 20u
RCOM17 com17 0 2Meg
CCOM17 com17 0 4f
XSP18 outp gp18 com18 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN18 outn gn18 com18 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSC18 cal gc18 com18 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ICOM18 com18 0 20u
RCOM18 com18 0 2Meg
CCOM18 com18 0 4f
XSP19 outp gp19 com19 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN19 outn gn19 com19 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSC19 cal gc19 com19 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ICOM19 com19 0 20u
RCOM19 com19 0 2Meg
CCOM19 com19 0 4f
XSP20 outp gp20 com20 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN20 outn gn20 com20 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSC20 cal gc20 com20 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ICOM20 com20 0 20u
RCOM20 com20 0 2Meg
CCOM20 com20 0 4f
XSP21 outp gp21 com21 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN21 outn gn21 com21 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSC21 cal gc21 com21 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ICOM21 com21 0 20u
RCOM21 com21 0 2Meg
CCOM21 com21 0 4f
XSP22 outp gp22 com22 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN22 outn gn22 com22 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSC22 cal gc22 com22 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ICOM22 com22 0 20u
RCOM22 com22 0 2Meg
CCOM22 com22 0 4f
XSP23 outp gp23 com23 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN23 outn gn23 com23 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSC23 cal gc23 com23 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ICOM23 com23 0 20u
RCOM23 com23 0 2Meg
CCOM23 com23 0 4f
XSP24 outp gp24 com24 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN24 outn gn24 com24 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSC24 cal gc24 com24 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ICOM24 com24 0 20u
RCOM24 com24 0 2Meg
CCOM24 com24 0 4f
XSP25 outp gp25 com25 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN25 outn gn25 com25 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSC25 cal gc25 com25 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ICOM25 com25 0 20u
RCOM25 com25 0 2Meg
CCOM25 com25 0 4f
XSP26 outp gp26 com26 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN26 outn gn26 com26 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSC26 cal gc26 com26 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ICOM26 com26 0 20u
RCOM26 com26 0 2Meg
CCOM26 com26 0 4f
XSP27 outp gp27 com27 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN27 outn gn27 com27 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSC27 cal gc27 com27 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ICOM27 com27 0 20u
RCOM27 com27 0 2Meg
CCOM27 com27 0 4f
XSP28 outp gp28 com28 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN28 outn gn28 com28 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSC28 cal gc28 com28 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ICOM28 com28 0 20u
RCOM28 com28 0 2Meg
CCOM28 com28 0 4f
XSP29 outp gp29 com29 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN29 outn gn29 com29 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSC29 cal gc29 com29 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ICOM29 com29 0 20u
RCOM29 com29 0 2Meg
CCOM29 com29 0 4f
XSP30 outp gp30 com30 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN30 outn gn30 com30 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSC30 cal gc30 com30 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ICOM30 com30 0 20u
RCOM30 com30 0 2Meg
CCOM30 com30 0 4f
XSP31 outp gp31 com31 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN31 outn gn31 com31 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSC31 cal gc31 com31 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ICOM31 com31 0 20u
RCOM31 com31 0 2Meg
CCOM31 com31 0 4f
XSPr dump gpr comr 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSNr dump gnr comr 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSCr ref gcr comr 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ICOMr comr 0 20u
RCOMr comr 0 2Meg
CCOMr comr 0 4f

.control
save v(vddd_pin) i(vddd) i(vdda) v(clk) v(com0) v(com5) v(comr) v(gpr) v(gnr) v(gcr)
+ v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15)
+ v(d16) v(d17) v(d18) v(d19) v(d20) v(d21) v(d22) v(d23) v(d24) v(d25) v(d26) v(d27) v(d28) v(d29)
+ v(d30) v(d31)
+ v(gp0) v(gp1) v(gp2) v(gp3) v(gp4) v(gp5) v(gp6) v(gp7) v(gp8) v(gp9) v(gp10) v(gp11) v(gp12)
+ v(gp13) v(gp14) v(gp15) v(gp16) v(gp17) v(gp18) v(gp19) v(gp20) v(gp21) v(gp22) v(gp23) v(gp24)
+ v(gp25) v(gp26) v(gp27) v(gp28) v(gp29) v(gp30) v(gp31)
+ v(gn0) v(gn1) v(gn2) v(gn3) v(gn4) v(gn5) v(gn6) v(gn7) v(gn8) v(gn9) v(gn10) v(gn11) v(gn12)
+ v(gn13) v(gn14) v(gn15) v(gn16) v(gn17) v(gn18) v(gn19) v(gn20) v(gn21) v(gn22) v(gn23) v(gn24)
+ v(gn25) v(gn26) v(gn27) v(gn28) v(gn29) v(gn30) v(gn31)
+ v(gc0) v(gc1) v(gc2) v(gc3) v(gc4) v(gc5) v(gc6) v(gc7) v(gc8) v(gc9) v(gc10) v(gc11) v(gc12)
+ v(gc13) v(gc14) v(gc15) v(gc16) v(gc17) v(gc18) v(gc19) v(gc20) v(gc21) v(gc22) v(gc23) v(gc24)
+ v(gc25) v(gc26) v(gc27) v(gc28) v(gc29) v(gc30) v(gc31)
tran 20p 75n
let supply = v(vddd_pin)[0]
let half = supply / 2

* average supply power over three cycles of random data
meas tran supply_current avg i(vddd) from=12n to=42n
meas tran gate_supply_current avg i(vdda) from=12n to=42n
let driver_power_mw = -1e3 * supply * (supply_current + gate_supply_current)

* Clock pin to the gp/gn crossing of unit 0, which toggles on every enabled
* edge. A crossing that is missing leaves its preset (1 s, 0 V) to fail the limits.
let cross20 = 1
let cross30 = 1
let cross40 = 1
let cross70 = 1
let level20 = 0
let level30 = 0
let level40 = 0
let level70 = 0
meas tran clk20 when v(clk)=$&half rise=2
meas tran clk30 when v(clk)=$&half rise=3
meas tran clk40 when v(clk)=$&half rise=4
meas tran clk70 when v(clk)=$&half rise=7
meas tran cross20 when v(gp0)=v(gn0) td=20n cross=1
meas tran cross30 when v(gp0)=v(gn0) td=30n cross=1
meas tran cross40 when v(gp0)=v(gn0) td=40n cross=1
meas tran cross70 when v(gp0)=v(gn0) td=70n cross=1
meas tran level20 find v(gp0) when v(gp0)=v(gn0) td=20n cross=1
meas tran level30 find v(gp0) when v(gp0)=v(gn0) td=30n cross=1
meas tran level40 find v(gp0) when v(gp0)=v(gn0) td=40n cross=1
meas tran level70 find v(gp0) when v(gp0)=v(gn0) td=70n cross=1
let delay20 = cross20 - clk20
let delay30 = cross30 - clk30
let delay40 = cross40 - clk40
let delay70 = cross70 - clk70
compose levels values $&level20 $&level30 $&level40 $&level70
let edge_delay_ns_20 = 1e9 * delay20
let edge_delay_ns_30 = 1e9 * delay30
let edge_delay_ns_40 = 1e9 * delay40
let edge_delay_ns_70 = 1e9 * delay70
let crossing_v = vecmin(levels)

* Park order: unit 5 parks at 50 ns and the reference at 40 ns. A measure that
* fails leaves its preset, so the order checks below then fail.
let unit_sum = v(gp5) + v(gn5)
let reference_sum = v(gpr) + v(gnr)
let unit_make = 1
let unit_break = 0
let unit_restore = 1
let unit_release = 0
let reference_make = 1
let reference_break = 0
let reference_restore = 1
let reference_release = 0
meas tran unit_make when v(gc5)=$&half td=50n rise=1
meas tran unit_break when unit_sum=$&half td=50n fall=1
meas tran unit_restore when unit_sum=$&half td=60n rise=1
meas tran unit_release when v(gc5)=$&half td=60n fall=1
meas tran reference_make when v(gcr)=$&half td=40n rise=1
meas tran reference_break when reference_sum=$&half td=40n fall=1
meas tran reference_restore when reference_sum=$&half td=60n rise=1
meas tran reference_release when v(gcr)=$&half td=60n fall=1
let unit_make_lead = unit_break - unit_make
let unit_break_lead = unit_release - unit_restore
let reference_make_lead = reference_break - reference_make
let reference_break_lead = reference_release - reference_restore
compose leads values $&unit_make_lead $&unit_break_lead $&reference_make_lead $&reference_break_lead
let park_lead_ns = 1e9 * vecmin(leads)
meas tran common_min_unit min v(com0) from=12n to=75n
meas tran common_min_parked min v(com5) from=12n to=75n
meas tran common_min_reference min v(comr) from=12n to=75n
let common_min_v = min(common_min_unit, min(common_min_parked, common_min_reference))

* sample the gates on a uniform grid
linearize v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13)
+ v(d14) v(d15) v(d16) v(d17) v(d18) v(d19) v(d20) v(d21) v(d22) v(d23) v(d24) v(d25) v(d26) v(d27)
+ v(d28) v(d29) v(d30) v(d31) v(gp0) v(gp1) v(gp2) v(gp3) v(gp4) v(gp5) v(gp6) v(gp7) v(gp8) v(gp9)
+ v(gp10) v(gp11) v(gp12) v(gp13) v(gp14) v(gp15) v(gp16) v(gp17) v(gp18) v(gp19) v(gp20) v(gp21)
+ v(gp22) v(gp23) v(gp24) v(gp25) v(gp26) v(gp27) v(gp28) v(gp29) v(gp30) v(gp31) v(gn0) v(gn1)
+ v(gn2) v(gn3) v(gn4) v(gn5) v(gn6) v(gn7) v(gn8) v(gn9) v(gn10) v(gn11) v(gn12) v(gn13) v(gn14)
+ v(gn15) v(gn16) v(gn17) v(gn18) v(gn19) v(gn20) v(gn21) v(gn22) v(gn23) v(gn24) v(gn25) v(gn26)
+ v(gn27) v(gn28) v(gn29) v(gn30) v(gn31) v(gc0) v(gc1) v(gc2) v(gc3) v(gc4) v(gc5) v(gc6) v(gc7)
+ v(gc8) v(gc9) v(gc10) v(gc11) v(gc12) v(gc13) v(gc14) v(gc15) v(gc16) v(gc17) v(gc18) v(gc19)
+ v(gc20) v(gc21) v(gc22) v(gc23) v(gc24) v(gc25) v(gc26) v(gc27) v(gc28) v(gc29) v(gc30) v(gc31)
+ v(gpr) v(gnr) v(gcr)
let step = 20e-12
let supply = tran1.supply
let half = tran1.half
let edges = 0
let errors = 0
let low = 0.1 * supply
let high = 0.9 * supply

* parked levels at 55 ns and restored levels at 64 ns
let n = floor(55e-9 / step)
let parked = v(gp5)[n] lt low and v(gn5)[n] lt low and v(gc5)[n] gt high and v(gpr)[n] lt low and v(gnr)[n] lt low and v(gcr)[n] gt high
let n = floor(64e-9 / step)
let restored = v(gc5)[n] lt low and v(gcr)[n] lt low and v(gpr)[n] lt low and v(gnr)[n] gt high

* Capture: every unit follows d at the enabled edges. Hold: every unit keeps the
* data of the 40 ns edge while clk_en is low, and d is inverted.
let stray = 0
let k = 0
while k lt 32
  set idx = "$&k"
  foreach edge 10 20 30 40 70
    let n_edge = floor($edge * 1e-9 / step)
    let n_look = floor(($edge + 4) * 1e-9 / step)
    let wanted = v(d$idx)[n_edge]
    if abs(v(gp$idx)[n_look] - wanted) gt half or abs(v(gn$idx)[n_look] + wanted - supply) gt half
      let edges = edges + 1
    end
  end
  let wanted = v(d$idx)[floor(40e-9 / step)]
  foreach look 49 54.5 64 69.5
    let n_look = floor($look * 1e-9 / step)
    if k ne 5 or $look gt 60 or $look lt 50
      if abs(v(gp$idx)[n_look] - wanted) gt half or abs(v(gn$idx)[n_look] + wanted - supply) gt half
        let errors = errors + 1
      end
    end
  end
  if k ne 5 and vecmax(v(gc$idx)) gt low
    let stray = stray + 1
  end
  let k = k + 1
end

setplot tran1
let capture_errors = tran2.edges
let hold_errors = tran2.errors
let park_ok = tran2.parked and tran2.restored and (park_lead_ns gt 0) and (tran2.stray eq 0)
print edge_delay_ns_20 edge_delay_ns_30 edge_delay_ns_40 edge_delay_ns_70
print crossing_v
print hold_errors
print park_ok
print driver_power_mw
print capture_errors
print park_lead_ns
print common_min_v
.endc
