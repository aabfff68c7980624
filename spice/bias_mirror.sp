* Bias mirror

.subckt bias_mirror vdda vss ibias vbn vbc itrim ipre pgate
* Reference diode, one unit with its cascode. Rs is split as in the unit, so
* the extra heads keep the mirror ratio over temperature.
XRSB0 bsrc bres1 vss sky130_fd_pr__res_high_po w=1.41 l=15.4
XRSB1 bres1 bres2 vss sky130_fd_pr__res_high_po w=1.41 l=15.4
XRSB2 bres2 bres3 vss sky130_fd_pr__res_high_po w=1.41 l=15.4
XRSB3 bres3 vss vss sky130_fd_pr__res_high_po w=1.41 l=15.4
XMB1Q0 bmid ibias bsrc vss sky130_fd_pr__nfet_01v8 w=3.4 l=2.9 nf=1 ad=0.986 as=0.986 pd=7.38 ps=7.38
XMB1Q1 bmid ibias bsrc vss sky130_fd_pr__nfet_01v8 w=3.4 l=2.9 nf=1 ad=0.986 as=0.986 pd=7.38 ps=7.38
XMB1Q2 bmid ibias bsrc vss sky130_fd_pr__nfet_01v8 w=3.4 l=2.9 nf=1 ad=0.986 as=0.986 pd=7.38 ps=7.38
XMB1Q3 bmid ibias bsrc vss sky130_fd_pr__nfet_01v8 w=3.4 l=2.9 nf=1 ad=0.986 as=0.986 pd=7.38 ps=7.38
XMB2A ibias vbc bmid vss sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB2B ibias vbc bmid vss sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB2C ibias vbc bmid vss sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB2D ibias vbc bmid vss sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vbn filter, R*C^2 about 9e-15 with the array's gates
XRF0 ibias filt1 vss sky130_fd_pr__res_high_po w=0.35 l=1005
XRF1 filt1 filt2 vss sky130_fd_pr__res_high_po w=0.35 l=1005
XRF2 filt2 filt3 vss sky130_fd_pr__res_high_po w=0.35 l=1005
XRF3 filt3 filt4 vss sky130_fd_pr__res_high_po w=0.35 l=1005
XRF4 filt4 vbn vss sky130_fd_pr__res_high_po w=0.35 l=1005
XCF0 vss vbn vss vss sky130_fd_pr__nfet_01v8 w=24 l=20 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XCF1 vss vbn vss vss sky130_fd_pr__nfet_01v8 w=24 l=20 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XCF2 vss vbn vss vss sky130_fd_pr__nfet_01v8 w=24 l=20 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XCF3 vss vbn vss vss sky130_fd_pr__nfet_01v8 w=24 l=20 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XCF4 vss vbn vss vss sky130_fd_pr__nfet_01v8 w=24 l=20 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XCF5 vss vbn vss vss sky130_fd_pr__nfet_01v8 w=24 l=20 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XCF6 vss vbn vss vss sky130_fd_pr__nfet_01v8 w=24 l=20 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XCF7 vss vbn vss vss sky130_fd_pr__nfet_01v8 w=24 l=20 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XCF8 vss vbn vss vss sky130_fd_pr__nfet_01v8 w=24 l=20 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XCF9 vss vbn vss vss sky130_fd_pr__nfet_01v8 w=24 l=20 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XCF10 vss vbn vss vss sky130_fd_pr__nfet_01v8 w=24 l=20 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58

* Leave the cascode out of the feeder. With it, vbc and the PMOS mirror would
* bias each other and could rest at zero current.
XRSF fsrc vss vss sky130_fd_pr__res_high_po w=1.41 l=65.219
XMF1Q0 pgate ibias fsrc vss sky130_fd_pr__nfet_01v8 w=3.4 l=2.9 nf=1 ad=0.986 as=0.986 pd=7.38 ps=7.38
XMF1Q1 pgate ibias fsrc vss sky130_fd_pr__nfet_01v8 w=3.4 l=2.9 nf=1 ad=0.986 as=0.986 pd=7.38 ps=7.38
XMF1Q2 pgate ibias fsrc vss sky130_fd_pr__nfet_01v8 w=3.4 l=2.9 nf=1 ad=0.986 as=0.986 pd=7.38 ps=7.38
XMF1Q3 pgate ibias fsrc vss sky130_fd_pr__nfet_01v8 w=3.4 l=2.9 nf=1 ad=0.986 as=0.986 pd=7.38 ps=7.38

* PMOS diode, 2 uA a device; low Vt keeps pgate above fsrc at 1.71 V cold
XMPD0 pgate pgate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPD1 pgate pgate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPD2 pgate pgate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPD3 pgate pgate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPD4 pgate pgate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPD5 pgate pgate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPD6 pgate pgate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPD7 pgate pgate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPD8 pgate pgate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPD9 pgate pgate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* preamplifier tail bias, 20 uA
XMPP0 ipre pgate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPP1 ipre pgate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPP2 ipre pgate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPP3 ipre pgate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPP4 ipre pgate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPP5 ipre pgate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPP6 ipre pgate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPP7 ipre pgate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPP8 ipre pgate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPP9 ipre pgate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* The trim feeder runs at the unit's current density and src voltage, so itrim
* tracks the unit at 6% of its current. Its four quarters in series and 16.45 Rs
* were trimmed to 1.20 uA at tt.
XMFT0 tgate ibias tstack1 vss sky130_fd_pr__nfet_01v8 w=3.4 l=2.9 nf=1 ad=0.986 as=0.986 pd=7.38 ps=7.38
XMFT1 tstack1 ibias tstack2 vss sky130_fd_pr__nfet_01v8 w=3.4 l=2.9 nf=1 ad=0.986 as=0.986 pd=7.38 ps=7.38
XMFT2 tstack2 ibias tstack3 vss sky130_fd_pr__nfet_01v8 w=3.4 l=2.9 nf=1 ad=0.986 as=0.986 pd=7.38 ps=7.38
XMFT3 tstack3 ibias tsrc vss sky130_fd_pr__nfet_01v8 w=3.4 l=2.9 nf=1 ad=0.986 as=0.986 pd=7.38 ps=7.38
XRT0 tsrc tres1 vss sky130_fd_pr__res_high_po w=1.41 l=65.219
XRT1 tres1 tres2 vss sky130_fd_pr__res_high_po w=1.41 l=65.219
XRT2 tres2 tres3 vss sky130_fd_pr__res_high_po w=1.41 l=65.219
XRT3 tres3 tres4 vss sky130_fd_pr__res_high_po w=1.41 l=65.219
XRT4 tres4 tres5 vss sky130_fd_pr__res_high_po w=1.41 l=65.219
XRT5 tres5 tres6 vss sky130_fd_pr__res_high_po w=1.41 l=65.219
XRT6 tres6 tres7 vss sky130_fd_pr__res_high_po w=1.41 l=65.219
XRT7 tres7 tres8 vss sky130_fd_pr__res_high_po w=1.41 l=65.219
XRT8 tres8 tres9 vss sky130_fd_pr__res_high_po w=1.41 l=65.219
XRT9 tres9 tres10 vss sky130_fd_pr__res_high_po w=1.41 l=65.219
XRT10 tres10 tres11 vss sky130_fd_pr__res_high_po w=1.41 l=65.219
XRT11 tres11 tres12 vss sky130_fd_pr__res_high_po w=1.41 l=65.219
XRT12 tres12 tres13 vss sky130_fd_pr__res_high_po w=1.41 l=65.219
XRT13 tres13 tres14 vss sky130_fd_pr__res_high_po w=1.41 l=65.219
XRT14 tres14 tres15 vss sky130_fd_pr__res_high_po w=1.41 l=65.219
XRT15 tres15 tres16 vss sky130_fd_pr__res_high_po w=1.41 l=65.219
XRT16 tres16 vss vss sky130_fd_pr__res_high_po w=1.41 l=28.589

* trim mirror, 1:1 in strong inversion, 128 um2 a side for 1% matching
XMPTD0 tgate tgate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPTD1 tgate tgate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPTD2 tgate tgate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPTD3 tgate tgate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPT0 itrim tgate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPT1 itrim tgate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPT2 itrim tgate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPT3 itrim tgate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Cascode bias. The five Rs replicas track src. The short diode's Vgs falls with
* ff devices and heat about as far as M2's, where a long one stays flat, so mid
* drops there and M2 keeps its room when the gate level falls. XRC5 sets M1's Vds
* about 75 mV above its Vdsat at ss_cold.
XMPC0 vbc pgate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPC1 vbc pgate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC vbc vbc csrc vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.6 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XRC0 csrc cres1 vss sky130_fd_pr__res_high_po w=1.41 l=65.219
XRC1 cres1 cres2 vss sky130_fd_pr__res_high_po w=1.41 l=65.219
XRC2 cres2 cres3 vss sky130_fd_pr__res_high_po w=1.41 l=65.219
XRC3 cres3 cres4 vss sky130_fd_pr__res_high_po w=1.41 l=65.219
XRC4 cres4 cres5 vss sky130_fd_pr__res_high_po w=1.41 l=65.219
XRC5 cres5 vss vss sky130_fd_pr__res_high_po w=1.41 l=265

* vbc decoupling, 2 pF
XCC vss vbc vss vss sky130_fd_pr__nfet_01v8 w=12 l=20 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* estimated wire loads
CWIBIAS ibias vss 50f
CWVBN vbn vss 50f
CWVBC vbc vss 30f
CWPGATE pgate vss 20f
CWTGATE tgate vss 20f
CWITRIM itrim vss 50f
CWIPRE ipre vss 50f
.ends bias_mirror
