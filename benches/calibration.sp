* Trim loop on transistors
.include macro.inc

* clock, rising edges every 10 ns from 20 ns
VCLK clk_src 0 PULSE(0 {vdd} 19.95n 0.1n 0.1n 4.9n 10n)
RCLK clk_src clk 100

* reset, then one trim started at the 30 ns edge, one vote a bit unless votes=1
VRST rst_src 0 PWL(0 0 10n 0 10.1n {vdd})
RRST rst_src rst_n 1k
VCALSTART cal_start_src 0 PWL(0 0 24.95n 0 25.05n {vdd} 34.95n {vdd} 35.05n 0)
RCALSTART cal_start_src cal_start 1k
VCALVOTES cal_votes_src 0 {votes*vdd}
RCALVOTES cal_votes_src cal_votes 1k
.param votes=0

* Give the odd units known errors from about -2.7% to +2.7% in steps of 0.36%, so
* that every trim code is met by at least one unit whatever the comparator offset,
* up to about 0.4%. Current driven into a unit's source lowers its current by about
* gm*Rs/(1+gm*Rs) of it, and current drawn out raises it. Their true effect is read
* from the walk below.
IERR1 vdda xcore.xarray.xu1.src 659n
IERR3 vdda xcore.xarray.xu3.src 571n
IERR5 vdda xcore.xarray.xu5.src 483n
IERR7 vdda xcore.xarray.xu7.src 395n
IERR9 vdda xcore.xarray.xu9.src 307n
IERR11 vdda xcore.xarray.xu11.src 220n
IERR13 vdda xcore.xarray.xu13.src 132n
IERR15 vdda xcore.xarray.xu15.src 44n
IERR17 xcore.xarray.xu17.src 0 44n
IERR19 xcore.xarray.xu19.src 0 132n
IERR21 xcore.xarray.xu21.src 0 220n
IERR23 xcore.xarray.xu23.src 0 307n
IERR25 xcore.xarray.xu25.src 0 395n
IERR27 xcore.xarray.xu27.src 0 483n
IERR29 xcore.xarray.xu29.src 0 571n
IERR31 xcore.xarray.xu31.src 0 659n

* After the table is out, steer each unit alone to outp for two cycles
* (edges from walk) to read its settled level.
.param walk={6.4u+votes*7.7u}
VD0 d0_src 0 PWL(0 0 {walk-5.05n} 0 {walk-4.95n} {vdd} {walk+14.95n} {vdd} {walk+15.05n} 0)
RD0 d0_src d0 500
VD1 d1_src 0 PWL(0 0 {walk+14.95n} 0 {walk+15.05n} {vdd} {walk+34.95n} {vdd} {walk+35.05n} 0)
RD1 d1_src d1 500
VD2 d2_src 0 PWL(0 0 {walk+34.95n} 0 {walk+35.05n} {vdd} {walk+54.95n} {vdd} {walk+55.05n} 0)
RD2 d2_src d2 500
VD3 d3_src 0 PWL(0 0 {walk+54.95n} 0 {walk+55.05n} {vdd} {walk+74.95n} {vdd} {walk+75.05n} 0)
RD3 d3_src d3 500
VD4 d4_src 0 PWL(0 0 {walk+74.95n} 0 {walk+75.05n} {vdd} {walk+94.95n} {vdd} {walk+95.05n} 0)
RD4 d4_src d4 500
VD5 d5_src 0 PWL(0 0 {walk+94.95n} 0 {walk+95.05n} {vdd} {walk+114.95n} {vdd} {walk+115.05n} 0)
RD5 d5_src d5 500
VD6 d6_src 0 PWL(0 0 {walk+114.95n} 0 {walk+115.05n} {vdd} {walk+134.95n} {vdd} {walk+135.05n} 0)
RD6 d6_src d6 500
VD7 d7_src 0 PWL(0 0 {walk+134.95n} 0 {walk+135.05n} {vdd} {walk+154.95n} {vdd} {walk+155.05n} 0)
RD7 d7_src d7 500
VD8 d8_src 0 PWL(0 0 {walk+154.95n} 0 {walk+155.05n} {vdd} {walk+174.95n} {vdd} {walk+175.05n} 0)
RD8 d8_src d8 500
VD9 d9_src 0 PWL(0 0 {walk+174.95n} 0 {walk+175.05n} {vdd} {walk+194.95n} {vdd} {walk+195.05n} 0)
RD9 d9_src d9 500
VD10 d10_src 0 PWL(0 0 {walk+194.95n} 0 {walk+195.05n} {vdd} {walk+214.95n} {vdd} {walk+215.05n} 0)
RD10 d10_src d10 500
VD11 d11_src 0 PWL(0 0 {walk+214.95n} 0 {walk+215.05n} {vdd} {walk+234.95n} {vdd} {walk+235.05n} 0)
RD11 d11_src d11 500
VD12 d12_src 0 PWL(0 0 {walk+234.95n} 0 {walk+235.05n} {vdd} {walk+254.95n} {vdd} {walk+255.05n} 0)
RD12 d12_src d12 500
VD13 d13_src 0 PWL(0 0 {walk+254.95n} 0 {walk+255.05n} {vdd} {walk+274.95n} {vdd} {walk+275.05n} 0)
RD13 d13_src d13 500
VD14 d14_src 0 PWL(0 0 {walk+274.95n} 0 {walk+275.05n} {vdd} {walk+294.95n} {vdd} {walk+295.05n} 0)
RD14 d14_src d14 500
VD15 d15_src 0 PWL(0 0 {walk+294.95n} 0 {walk+295.05n} {vdd} {walk+314.95n} {vdd} {walk+315.05n} 0)
RD15 d15_src d15 500
VD16 d16_src 0 PWL(0 0 {walk+314.95n} 0 {walk+315.05n} {vdd} {walk+334.95n} {vdd} {walk+335.05n} 0)
RD16 d16_src d16 500
VD17 d17_src 0 PWL(0 0 {walk+334.95n} 0 {walk+335.05n} {vdd} {walk+354.95n} {vdd} {walk+355.05n} 0)
RD17 d17_src d17 500
VD18 d18_src 0 PWL(0 0 {walk+354.95n} 0 {walk+355.05n} {vdd} {walk+374.95n} {vdd} {walk+375.05n} 0)
RD18 d18_src d18 500
VD19 d19_src 0 PWL(0 0 {walk+374.95n} 0 {walk+375.05n} {vdd} {walk+394.95n} {vdd} {walk+395.05n} 0)
RD19 d19_src d19 500
VD20 d20_src 0 PWL(0 0 {walk+394.95n} 0 {walk+395.05n} {vdd} {walk+414.95n} {vdd} {walk+415.05n} 0)
RD20 d20_src d20 500
VD21 d21_src 0 PWL(0 0 {walk+414.95n} 0 {walk+415.05n} {vdd} {walk+434.95n} {vdd} {walk+435.05n} 0)
RD21 d21_src d21 500
VD22 d22_src 0 PWL(0 0 {walk+434.95n} 0 {walk+435.05n} {vdd} {walk+454.95n} {vdd} {walk+455.05n} 0)
RD22 d22_src d22 500
VD23 d23_src 0 PWL(0 0 {walk+454.95n} 0 {walk+455.05n} {vdd} {walk+474.95n} {vdd} {walk+475.05n} 0)
RD23 d23_src d23 500
VD24 d24_src 0 PWL(0 0 {walk+474.95n} 0 {walk+475.05n} {vdd} {walk+494.95n} {vdd} {walk+495.05n} 0)
RD24 d24_src d24 500
VD25 d25_src 0 PWL(0 0 {walk+494.95n} 0 {walk+495.05n} {vdd} {walk+514.95n} {vdd} {walk+515.05n} 0)
RD25 d25_src d25 500
VD26 d26_src 0 PWL(0 0 {walk+514.95n} 0 {walk+515.05n} {vdd} {walk+534.95n} {vdd} {walk+535.05n} 0)
RD26 d26_src d26 500
VD27 d27_src 0 PWL(0 0 {walk+534.95n} 0 {walk+535.05n} {vdd} {walk+554.95n} {vdd} {walk+555.05n} 0)
RD27 d27_src d27 500
VD28 d28_src 0 PWL(0 0 {walk+554.95n} 0 {walk+555.05n} {vdd} {walk+574.95n} {vdd} {walk+575.05n} 0)
RD28 d28_src d28 500
VD29 d29_src 0 PWL(0 0 {walk+574.95n} 0 {walk+575.05n} {vdd} {walk+594.95n} {vdd} {walk+595.05n} 0)
RD29 d29_src d29 500
VD30 d30_src 0 PWL(0 0 {walk+594.95n} 0 {walk+595.05n} {vdd} {walk+614.95n} {vdd} {walk+615.05n} 0)
RD30 d30_src d30 500
VD31 d31_src 0 PWL(0 0 {walk+614.95n} 0 {walk+615.05n} {vdd} {walk+634.95n} {vdd} {walk+635.05n} 0)
RD31 d31_src d31 500

* KLU and a 1 ns step limit cut the run time about fourfold against a
* 50 ps limit, for less than 1 uV at the settled outputs. The bridges of the
* co-simulation would otherwise force trtol down to 1.
.option klu
.tran 1n {walk+645n} 0 1n
.meas tran walk_start_s param='walk'
.control
set xtrtol=7
save v(clk) v(table_data) v(table_valid) v(outp) v(vdda)
run
let logic_threshold_v = v(vdda)[0] / 2
let walk_slot_s = 20n
print logic_threshold_v walk_slot_s
wrdata table.dat v(clk) v(table_data) v(table_valid) v(outp) v(vdda)
.endc
.end
