* Function at 100 MS/s
.include macro.inc
.include ../tests/cases/function_sources.sp

* clock, first rising edge at 20 ns
VCLK clk_src 0 PULSE(0 {vdd} 19.95n 0.1n 0.1n 4.9n 10n)
RCLK clk_src clk 100

* reset, then the sequencer idles
VRST rst_src 0 PWL(0 0 10n 0 10.1n {vdd})
RRST rst_src rst_n 1k
RCALSTART cal_start 0 1k
RCALVOTES cal_votes 0 1k

* KLU and a 1 ns step limit cut the run time about fourfold against a
* 50 ps limit, for less than 1 uV at the settled outputs. The bridges of the
* co-simulation would otherwise force trtol down to 1. At trtol 7 the period
* averages carried 0.0019 LSB rms of step-control noise at ss_cold, and trtol 3
* brings it to 0.0005 LSB.
.option klu
.control
set xtrtol=3
save v(outp) v(outn) i(vdda) i(vddd) v(vdda)
tran 1n $&stream_stop 0 1n
let supply_v = v(vdda)[0]
print supply_v
wrdata function.dat v(outp) v(outn) i(vdda) i(vddd)
.endc
.end
