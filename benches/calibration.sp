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

* Give eight units known errors of about -2.5% to +2.5% at tt so that the trim must use all
* eight codes. A resistor from vdda into a unit's source lowers its current, and one
* from the source to ground raises it. Their true effect is read from the walk below.
RERR3 vdda xcore.xarray.xu3.src 2.38Meg
RERR7 vdda xcore.xarray.xu7.src 3.3Meg
RERR11 vdda xcore.xarray.xu11.src 5.4Meg
RERR15 vdda xcore.xarray.xu15.src 17Meg
RERR19 xcore.xarray.xu19.src 0 4.1Meg
RERR23 xcore.xarray.xu23.src 0 1.31Meg
RERR27 xcore.xarray.xu27.src 0 800k
RERR31 xcore.xarray.xu31.src 0 576k

* After the table is out, steer each unit alone to outp for two cycles
* (edges from 6.4 us) to read its settled level.
VD0 d0_src 0 PWL(0 0 6394.95n 0 6395.05n {vdd} 6414.95n {vdd} 6415.05n 0)
RD0 d0_src d0 500
VD1 d1_src 0 PWL(0 0 6414.95n 0 6415.05n {vdd} 6434.95n {vdd} 6435.05n 0)
RD1 d1_src d1 500
VD2 d2_src 0 PWL(0 0 6434.95n 0 6435.05n {vdd} 6454.95n {vdd} 6455.05n 0)
RD2 d2_src d2 500
VD3 d3_src 0 PWL(0 0 6454.95n 0 6455.05n {vdd} 6474.95n {vdd} 6475.05n 0)
RD3 d3_src d3 500
VD4 d4_src 0 PWL(0 0 6474.95n 0 6475.05n {vdd} 6494.95n {vdd} 6495.05n 0)
RD4 d4_src d4 500
VD5 d5_src 0 PWL(0 0 6494.95n 0 6495.05n {vdd} 6514.95n {vdd} 6515.05n 0)
RD5 d5_src d5 500
VD6 d6_src 0 PWL(0 0 6514.95n 0 6515.05n {vdd} 6534.95n {vdd} 6535.05n 0)
RD6 d6_src d6 500
VD7 d7_src 0 PWL(0 0 6534.95n 0 6535.05n {vdd} 6554.95n {vdd} 6555.05n 0)
RD7 d7_src d7 500
VD8 d8_src 0 PWL(0 0 6554.95n 0 6555.05n {vdd} 6574.95n {vdd} 6575.05n 0)
RD8 d8_src d8 500
VD9 d9_src 0 PWL(0 0 6574.95n 0 6575.05n {vdd} 6594.95n {vdd} 6595.05n 0)
RD9 d9_src d9 500
VD10 d10_src 0 PWL(0 0 6594.95n 0 6595.05n {vdd} 6614.95n {vdd} 6615.05n 0)
RD10 d10_src d10 500
VD11 d11_src 0 PWL(0 0 6614.95n 0 6615.05n {vdd} 6634.95n {vdd} 6635.05n 0)
RD11 d11_src d11 500
VD12 d12_src 0 PWL(0 0 6634.95n 0 6635.05n {vdd} 6654.95n {vdd} 6655.05n 0)
RD12 d12_src d12 500
VD13 d13_src 0 PWL(0 0 6654.95n 0 6655.05n {vdd} 6674.95n {vdd} 6675.05n 0)
RD13 d13_src d13 500
VD14 d14_src 0 PWL(0 0 6674.95n 0 6675.05n {vdd} 6694.95n {vdd} 6695.05n 0)
RD14 d14_src d14 500
VD15 d15_src 0 PWL(0 0 6694.95n 0 6695.05n {vdd} 6714.95n {vdd} 6715.05n 0)
RD15 d15_src d15 500
VD16 d16_src 0 PWL(0 0 6714.95n 0 6715.05n {vdd} 6734.95n {vdd} 6735.05n 0)
RD16 d16_src d16 500
VD17 d17_src 0 PWL(0 0 6734.95n 0 6735.05n {vdd} 6754.95n {vdd} 6755.05n 0)
RD17 d17_src d17 500
VD18 d18_src 0 PWL(0 0 6754.95n 0 6755.05n {vdd} 6774.95n {vdd} 6775.05n 0)
RD18 d18_src d18 500
VD19 d19_src 0 PWL(0 0 6774.95n 0 6775.05n {vdd} 6794.95n {vdd} 6795.05n 0)
RD19 d19_src d19 500
VD20 d20_src 0 PWL(0 0 6794.95n 0 6795.05n {vdd} 6814.95n {vdd} 6815.05n 0)
RD20 d20_src d20 500
VD21 d21_src 0 PWL(0 0 6814.95n 0 6815.05n {vdd} 6834.95n {vdd} 6835.05n 0)
RD21 d21_src d21 500
VD22 d22_src 0 PWL(0 0 6834.95n 0 6835.05n {vdd} 6854.95n {vdd} 6855.05n 0)
RD22 d22_src d22 500
VD23 d23_src 0 PWL(0 0 6854.95n 0 6855.05n {vdd} 6874.95n {vdd} 6875.05n 0)
RD23 d23_src d23 500
VD24 d24_src 0 PWL(0 0 6874.95n 0 6875.05n {vdd} 6894.95n {vdd} 6895.05n 0)
RD24 d24_src d24 500
VD25 d25_src 0 PWL(0 0 6894.95n 0 6895.05n {vdd} 6914.95n {vdd} 6915.05n 0)
RD25 d25_src d25 500
VD26 d26_src 0 PWL(0 0 6914.95n 0 6915.05n {vdd} 6934.95n {vdd} 6935.05n 0)
RD26 d26_src d26 500
VD27 d27_src 0 PWL(0 0 6934.95n 0 6935.05n {vdd} 6954.95n {vdd} 6955.05n 0)
RD27 d27_src d27 500
VD28 d28_src 0 PWL(0 0 6954.95n 0 6955.05n {vdd} 6974.95n {vdd} 6975.05n 0)
RD28 d28_src d28 500
VD29 d29_src 0 PWL(0 0 6974.95n 0 6975.05n {vdd} 6994.95n {vdd} 6995.05n 0)
RD29 d29_src d29 500
VD30 d30_src 0 PWL(0 0 6994.95n 0 6995.05n {vdd} 7014.95n {vdd} 7015.05n 0)
RD30 d30_src d30 500
VD31 d31_src 0 PWL(0 0 7014.95n 0 7015.05n {vdd} 7034.95n {vdd} 7035.05n 0)
RD31 d31_src d31 500

* KLU and a 1 ns step limit cut the run time about fourfold against a
* 50 ps limit, for less than 1 uV at the settled outputs. The bridges of the
* co-simulation would otherwise force trtol down to 1.
.option klu
.control
set xtrtol=7
save v(clk) v(table_data) v(table_valid) v(outp) v(vdda)
tran 1n 7045n 0 1n
let logic_threshold_v = v(vdda)[0] / 2
let walk_start_s = 6400n
let walk_slot_s = 20n
print logic_threshold_v walk_start_s walk_slot_s
wrdata table.dat v(clk) v(table_data) v(table_valid) v(outp) v(vdda)
.endc
.end
