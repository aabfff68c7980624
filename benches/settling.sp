* Full-scale settling
.include macro.inc

* clock, rising edges every 10 ns from 20 ns
VCLK clk_src 0 PULSE(0 {vdd} 19.95n 0.1n 0.1n 4.9n 10n)
RCLK clk_src clk 100

* code 0, 32 for the edges at 60 to 90 ns, then 0 from 100 ns
VCODE code_src 0 PWL(0 0 54.95n 0 55.05n {vdd} 94.95n {vdd} 95.05n 0)
RD0 code_src d0 500
RD1 code_src d1 500
RD2 code_src d2 500
RD3 code_src d3 500
RD4 code_src d4 500
RD5 code_src d5 500
RD6 code_src d6 500
RD7 code_src d7 500
RD8 code_src d8 500
RD9 code_src d9 500
RD10 code_src d10 500
RD11 code_src d11 500
RD12 code_src d12 500
RD13 code_src d13 500
RD14 code_src d14 500
RD15 code_src d15 500
RD16 code_src d16 500
RD17 code_src d17 500
RD18 code_src d18 500
RD19 code_src d19 500
RD20 code_src d20 500
RD21 code_src d21 500
RD22 code_src d22 500
RD23 code_src d23 500
RD24 code_src d24 500
RD25 code_src d25 500
RD26 code_src d26 500
RD27 code_src d27 500
RD28 code_src d28 500
RD29 code_src d29 500
RD30 code_src d30 500
RD31 code_src d31 500

* reset, then the sequencer idles
VRST rst_src 0 PWL(0 0 10n 0 10.1n {vdd})
RRST rst_src rst_n 1k
RCALSTART cal_start 0 1k
RCALVOTES cal_votes 0 1k

* The bridges of the co-simulation would otherwise force trtol down to 1.
.option klu
* A 50 ps step limit moved the settling figures by 3 ps at most against 20 ps
* and takes 40% less time.
.control
set xtrtol=7
save v(clk) v(outp) v(outn) v(vdda)
tran 20p 140n 0 50p
let half = v(vdda)[0] / 2
meas tran edge_up_s when v(clk)=$&half rise=5
meas tran edge_down_s when v(clk)=$&half rise=9
let end_up_s = edge_down_s - 0.5n
let end_down_s = 139.5n
print end_up_s end_down_s
wrdata settling.dat v(outp) v(outn)
.endc
.end
