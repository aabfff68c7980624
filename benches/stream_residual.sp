* Long function stream with bias probes
.include macro.inc
.include ../build/stream_residual/function_sources.sp

* clock, first rising edge at 20 ns
VCLK clk_src 0 PULSE(0 {vdd} 19.95n 0.1n 0.1n 4.9n 10n)
RCLK clk_src clk 100

* reset, then the sequencer idles
VRST rst_src 0 PWL(0 0 10n 0 10.1n {vdd})
RRST rst_src rst_n 1k
RCALSTART cal_start 0 1k
RCALVOTES cal_votes 0 1k

* same solver settings as the function bench
.option klu
.control
set xtrtol=3
save v(outp) v(outn) v(xcore.vbn) v(xcore.vbc) v(ibias) v(xcore.xdriver.xd0.level) v(xcore.xdriver.xd16.level)
tran 1n $&stream_stop 0 1n
wrdata stream_residual.dat v(outp) v(outn) v(xcore.vbn) v(xcore.vbc) v(ibias) v(xcore.xdriver.xd0.level) v(xcore.xdriver.xd16.level)
.endc
.end
