* Switch drivers

.subckt unit_driver vdda vddd vss clk clk_n d uut gp gn gc level_bias level_cascode

* master latch, open while clk is low
* gate 0.6 against a keeper of L 1.5, so it still writes at ss, -40 C and 1.6 V
XM1 d clk_n master vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XM2 d clk master vddd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XM3 master_n master vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM4 master_n master vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XM5 master master_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM6 master master_n vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* true copy for the slave's second side
XM7 master_buf master_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM8 master_buf master_n vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* inverted copy for the slave's first side
XM26 master_copy master vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM27 master_copy master vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* Slave latch, open while clk is high. Both sides are written through NMOS
* gates, so the node that falls leads and only clk loads this stage.
XM9 master_copy clk slave_n vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XM10 master_buf clk slave vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
* hold pair, minimum size so the gates win the write
XM11 slave slave_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM12 slave slave_n vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM13 slave_n slave vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM14 slave_n slave vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* park buffer, fast rise and slow fall of gc for make before break
XM15 uut_n uut vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM16 uut_n uut vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM17 gc uut_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM18 gc uut_n level vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* Gate level. The resistor carries this driver's copy of the bias branch's
* current, so the level falls with the switch threshold while the current stays
* capped. The cascode holds the sink's drain still, so an edge here does not
* kick the shared level_bias line and with it the other drivers' levels.
* L 2 keeps the level's recovery after an edge short; L 3.2 took settling at
* ss_cold to 4.7 ns. The sink is eight times the branch's reference, and the
* cascode is narrow, so its gate line takes little of each edge.
XRLEVEL vdda level vss sky130_fd_pr__res_high_po w=0.35 l=2
XMCASC level level_cascode sink vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSINK sink level_bias vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* 50 fF supplies the gate edge; 98 fF slowed settling at the hot, low-supply crossing to 4.8 ns
XCLEVEL level vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* Switch gate drivers, strong pull-up and weak pull-down for a crossing near
* 1.5 V. The header is shared, as only one of gp and gn rises at a time, and is
* cut by uut before gc pulls both gates low. On release the pull-ups overpower
* the long gc pull-downs, so gp or gn is back before gc falls.
XM19 rail uut level vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM20 gp slave_n rail vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM21 gp slave_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM22 gp gc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM23 gn slave rail vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM24 gn slave vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM25 gn gc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* estimated wire loads
CWP gp vss 10f
CWN gn vss 10f
CWC gc vss 10f
.ends unit_driver

* Bias of the drivers' gate levels
.subckt gate_level_bias vdda vss pgate level_bias level_cascode
* Feed, 2 uA from the bias mirror's PMOS gate line. The copy sits here and not
* in the mirror, so that the mirror and the unit array keep their devices and,
* with them, their mismatch draws of each sample.
XMPL ilevel pgate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Cap. The feed is copied onto a wide PMOS in weak inversion, which leaves
* saturation within a few tens of mV, so the branch below runs uncapped at tt
* and ss_cold and at about 2 uA wherever the thresholds are low.
XMF1 ilevel ilevel vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMF2 feed_gate ilevel vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMF3 feed_gate feed_gate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=80 l=2 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMF4 feed feed_gate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=80 l=2 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58

* Branch. Four stacked LVT diodes conduct only where the thresholds are low,
* so the current and the drivers' drop rise from ss_cold to the fast corners.
* The upper three are wide, so the stack conducts about 0.6 uA at tt, and the
* node above the reference biases the drivers' cascodes.
XRBIAS feed bias_top vss sky130_fd_pr__res_high_po w=0.35 l=3.2
XMB1 bias_top bias_top bias_1 vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMB2 bias_1 bias_1 level_cascode vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMB3 level_cascode level_cascode level_bias vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
* Mirror reference of the drivers' sinks, an eighth of their width. L 1 and
* the cascodes keep the copy from following each sink's drain.
XMB4 level_bias level_bias vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* Decoupling of the cascode line, about 3.4 pF. With 0.85 pF and cascodes of
* W 6, the edges of half the units moved this line by 5 mV.
XCCASC vss level_cascode vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* estimated wire load of the gate line from the bias mirror
CWPGATE pgate vss 50f
.ends gate_level_bias

.subckt switch_driver vdda vddd vss clk clk_en cal_en d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14
+ d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31 uut0 uut1 uut2 uut3 uut4 uut5
+ uut6 uut7 uut8 uut9 uut10 uut11 uut12 uut13 uut14 uut15 uut16 uut17 uut18 uut19 uut20 uut21 uut22
+ uut23 uut24 uut25 uut26 uut27 uut28 uut29 uut30 uut31 gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gp8 gp9 gp10
+ gp11 gp12 gp13 gp14 gp15 gp16 gp17 gp18 gp19 gp20 gp21 gp22 gp23 gp24 gp25 gp26 gp27 gp28 gp29
+ gp30 gp31 gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gn10 gn11 gn12 gn13 gn14 gn15 gn16 gn17 gn18
+ gn19 gn20 gn21 gn22 gn23 gn24 gn25 gn26 gn27 gn28 gn29 gn30 gn31 gc0 gc1 gc2 gc3 gc4 gc5 gc6 gc7
+ gc8 gc9 gc10 gc11 gc12 gc13 gc14 gc15 gc16 gc17 gc18 gc19 gc20 gc21 gc22 gc23 gc24 gc25 gc26 gc27
+ gc28 gc29 gc30 gc31 gpr gnr gcr pgate

* Clock gate. The enable latch is open while clk is low and the NAND takes the
* pin clock itself, so clk_en may change from 50 ps after a rising edge.
XM1 clk_pin_n clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2 clk_pin_n clk vddd vddd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XM3 clk_en clk_pin_n enable vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM4 clk_en clk enable vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM5 enable_n enable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM6 enable_n enable vddd vddd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XM7 enable enable_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM8 enable enable_n vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* series NMOS wide for the rising edge
XM9 gated_n clk stack vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM10 stack enable vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM11 gated_n clk vddd vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM12 gated_n enable vddd vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* clock line drivers, about 180 fF on clk_line and 100 fF on clk_n_line
XM13 clk_line gated_n vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM14 clk_line gated_n vddd vddd sky130_fd_pr__pfet_01v8 w=14 l=0.15 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XM15 gated gated_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM16 gated gated_n vddd vddd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XM17 clk_n_line gated vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM18 clk_n_line gated vddd vddd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* estimated wire loads, pin to gate and lines along the 33 drivers
CWCLK clk vss 10f
CWLINE clk_line vss 60f
CWLINEN clk_n_line vss 60f

* gate-level bias
XLEVEL vdda vss pgate level_bias level_cascode gate_level_bias

* unit drivers
XD0 vdda vddd vss clk_line clk_n_line d0 uut0 gp0 gn0 gc0 level_bias level_cascode unit_driver
XD1 vdda vddd vss clk_line clk_n_line d1 uut1 gp1 gn1 gc1 level_bias level_cascode unit_driver
XD2 vdda vddd vss clk_line clk_n_line d2 uut2 gp2 gn2 gc2 level_bias level_cascode unit_driver
XD3 vdda vddd vss clk_line clk_n_line d3 uut3 gp3 gn3 gc3 level_bias level_cascode unit_driver
XD4 vdda vddd vss clk_line clk_n_line d4 uut4 gp4 gn4 gc4 level_bias level_cascode unit_driver
XD5 vdda vddd vss clk_line clk_n_line d5 uut5 gp5 gn5 gc5 level_bias level_cascode unit_driver
XD6 vdda vddd vss clk_line clk_n_line d6 uut6 gp6 gn6 gc6 level_bias level_cascode unit_driver
XD7 vdda vddd vss clk_line clk_n_line d7 uut7 gp7 gn7 gc7 level_bias level_cascode unit_driver
XD8 vdda vddd vss clk_line clk_n_line d8 uut8 gp8 gn8 gc8 level_bias level_cascode unit_driver
XD9 vdda vddd vss clk_line clk_n_line d9 uut9 gp9 gn9 gc9 level_bias level_cascode unit_driver
XD10 vdda vddd vss clk_line clk_n_line d10 uut10 gp10 gn10 gc10 level_bias level_cascode unit_driver
XD11 vdda vddd vss clk_line clk_n_line d11 uut11 gp11 gn11 gc11 level_bias level_cascode unit_driver
XD12 vdda vddd vss clk_line clk_n_line d12 uut12 gp12 gn12 gc12 level_bias level_cascode unit_driver
XD13 vdda vddd vss clk_line clk_n_line d13 uut13 gp13 gn13 gc13 level_bias level_cascode unit_driver
XD14 vdda vddd vss clk_line clk_n_line d14 uut14 gp14 gn14 gc14 level_bias level_cascode unit_driver
XD15 vdda vddd vss clk_line clk_n_line d15 uut15 gp15 gn15 gc15 level_bias level_cascode unit_driver
XD16 vdda vddd vss clk_line clk_n_line d16 uut16 gp16 gn16 gc16 level_bias level_cascode unit_driver
XD17 vdda vddd vss clk_line clk_n_line d17 uut17 gp17 gn17 gc17 level_bias level_cascode unit_driver
XD18 vdda vddd vss clk_line clk_n_line d18 uut18 gp18 gn18 gc18 level_bias level_cascode unit_driver
XD19 vdda vddd vss clk_line clk_n_line d19 uut19 gp19 gn19 gc19 level_bias level_cascode unit_driver
XD20 vdda vddd vss clk_line clk_n_line d20 uut20 gp20 gn20 gc20 level_bias level_cascode unit_driver
XD21 vdda vddd vss clk_line clk_n_line d21 uut21 gp21 gn21 gc21 level_bias level_cascode unit_driver
XD22 vdda vddd vss clk_line clk_n_line d22 uut22 gp22 gn22 gc22 level_bias level_cascode unit_driver
XD23 vdda vddd vss clk_line clk_n_line d23 uut23 gp23 gn23 gc23 level_bias level_cascode unit_driver
XD24 vdda vddd vss clk_line clk_n_line d24 uut24 gp24 gn24 gc24 level_bias level_cascode unit_driver
XD25 vdda vddd vss clk_line clk_n_line d25 uut25 gp25 gn25 gc25 level_bias level_cascode unit_driver
XD26 vdda vddd vss clk_line clk_n_line d26 uut26 gp26 gn26 gc26 level_bias level_cascode unit_driver
XD27 vdda vddd vss clk_line clk_n_line d27 uut27 gp27 gn27 gc27 level_bias level_cascode unit_driver
XD28 vdda vddd vss clk_line clk_n_line d28 uut28 gp28 gn28 gc28 level_bias level_cascode unit_driver
XD29 vdda vddd vss clk_line clk_n_line d29 uut29 gp29 gn29 gc29 level_bias level_cascode unit_driver
XD30 vdda vddd vss clk_line clk_n_line d30 uut30 gp30 gn30 gc30 level_bias level_cascode unit_driver
XD31 vdda vddd vss clk_line clk_n_line d31 uut31 gp31 gn31 gc31 level_bias level_cascode unit_driver

* reference driver, dumping outside calibration
XDR vdda vddd vss clk_line clk_n_line vss cal_en gpr gnr gcr level_bias level_cascode unit_driver
.ends switch_driver
