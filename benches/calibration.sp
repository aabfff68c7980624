* Trim loop on transistors
.include macro.inc

* Sizing runs come first, each window a static state forced at the pins of
* the idle sequencer. Windows 1 to 7 hold unit 0 on cal at codes 1 to 7 with
* the probe near balance, window 8 steps the probe at code 4, windows 9 to 24
* hold each stressed unit at code 4, and window 25 drives a test current into
* unit 1's source. The comparator search then clocks the latch with unit 0 at
* code 4 while the control steps the search probe.
.param votes=0
.param stress=1
.param force={vdd/1k}
.param begin=20n
.param window=40n
.param trim_step=150n
.param scale_probe=100n
.param gain_test=500n
.param gain_probe=400n
.param steps=9
.param step_time=30n
.param search={begin+25*window}
.param start={search+steps*step_time+10n}
.param shift={start+5310n+7680n*votes}
.csparam begin_s={begin}
.csparam window_s={window}
.csparam trim_step_a={trim_step}
.csparam scale_probe_set={scale_probe}
.csparam gain_test_set={gain_test}
.csparam gain_probe_set={gain_probe}
.csparam steps={steps}
.csparam step_time_s={step_time}
.csparam search_s={search}
.csparam walk_s={shift+200n}
.csparam stress_on={stress}

* Clock: rising edges every 10 ns from 20 ns after the sizing runs. Two
* edges before them load the drivers with d low. They come from a current
* source into the pin, which with the 100 Ohm source resistor is the same
* drive, because a source in series with the clock made gmin stepping fail.
VCLK clk_src 0 PULSE(0 {vdd} {start+19.95n} 0.1n 0.1n 4.9n 10n)
RCLK clk_src clk 100
ICLKBURST 0 clk PULSE(0 {vdd/100} 5n 0.1n 0.1n 4.9n 10n 2)

* reset until the sizing runs end, then one trim started at the 30 ns edge,
* one vote a bit unless votes=1
VRST rst_src 0 PWL(0 0 {start+10n} 0 {start+10.1n} {vdd})
RRST rst_src rst_n 1k
VCALSTART cal_start_src 0 PWL(0 0 {start+24.95n} 0 {start+25.05n} {vdd} {start+34.95n} {vdd}
+ {start+35.05n} 0)
RCALSTART cal_start_src cal_start 1k
VCALVOTES cal_votes_src 0 {votes*vdd}
RCALVOTES cal_votes_src cal_votes 1k

* Force the sequencer's outputs during the sizing runs. Each source drives
* vdd/1k into the pin behind the sequencer's 1 kOhm output, which the idle
* sequencer holds low, and is zero, so open, from start on. Every source is
* zero at the operating point too, which is then the same as without the
* sizing runs. A failed gmin stepping once left vbn at 8.7 V there, and the
* 200 us filter held it through the trim.
IFCALEN 0 cal_en PWL(0 0 2n 0 2.1n {force} {start} {force} {start+0.1n} 0)
IFUUT0 0 uut0 PWL(0 0 2n 0 2.1n {force} {begin+8*window} {force} {begin+8*window+0.1n} 0 {search} 0
+ {search+0.1n} {force} {start} {force} {start+0.1n} 0)
IFUUT1 0 uut1 PWL(0 0 {begin+8*window} 0 {begin+8*window+0.1n} {force} {begin+9*window} {force}
+ {begin+9*window+0.1n} 0 {begin+24*window} 0 {begin+24*window+0.1n} {force} {begin+25*window}
+ {force} {begin+25*window+0.1n} 0)
IFUUT3 0 uut3 PWL(0 0 {begin+9*window} 0 {begin+9*window+0.1n} {force} {begin+10*window} {force}
+ {begin+10*window+0.1n} 0)
IFUUT5 0 uut5 PWL(0 0 {begin+10*window} 0 {begin+10*window+0.1n} {force} {begin+11*window} {force}
+ {begin+11*window+0.1n} 0)
IFUUT7 0 uut7 PWL(0 0 {begin+11*window} 0 {begin+11*window+0.1n} {force} {begin+12*window} {force}
+ {begin+12*window+0.1n} 0)
IFUUT9 0 uut9 PWL(0 0 {begin+12*window} 0 {begin+12*window+0.1n} {force} {begin+13*window} {force}
+ {begin+13*window+0.1n} 0)
IFUUT11 0 uut11 PWL(0 0 {begin+13*window} 0 {begin+13*window+0.1n} {force} {begin+14*window}
+ {force} {begin+14*window+0.1n} 0)
IFUUT13 0 uut13 PWL(0 0 {begin+14*window} 0 {begin+14*window+0.1n} {force} {begin+15*window}
+ {force} {begin+15*window+0.1n} 0)
IFUUT15 0 uut15 PWL(0 0 {begin+15*window} 0 {begin+15*window+0.1n} {force} {begin+16*window}
+ {force} {begin+16*window+0.1n} 0)
IFUUT17 0 uut17 PWL(0 0 {begin+16*window} 0 {begin+16*window+0.1n} {force} {begin+17*window}
+ {force} {begin+17*window+0.1n} 0)
IFUUT19 0 uut19 PWL(0 0 {begin+17*window} 0 {begin+17*window+0.1n} {force} {begin+18*window}
+ {force} {begin+18*window+0.1n} 0)
IFUUT21 0 uut21 PWL(0 0 {begin+18*window} 0 {begin+18*window+0.1n} {force} {begin+19*window}
+ {force} {begin+19*window+0.1n} 0)
IFUUT23 0 uut23 PWL(0 0 {begin+19*window} 0 {begin+19*window+0.1n} {force} {begin+20*window}
+ {force} {begin+20*window+0.1n} 0)
IFUUT25 0 uut25 PWL(0 0 {begin+20*window} 0 {begin+20*window+0.1n} {force} {begin+21*window}
+ {force} {begin+21*window+0.1n} 0)
IFUUT27 0 uut27 PWL(0 0 {begin+21*window} 0 {begin+21*window+0.1n} {force} {begin+22*window}
+ {force} {begin+22*window+0.1n} 0)
IFUUT29 0 uut29 PWL(0 0 {begin+22*window} 0 {begin+22*window+0.1n} {force} {begin+23*window}
+ {force} {begin+23*window+0.1n} 0)
IFUUT31 0 uut31 PWL(0 0 {begin+23*window} 0 {begin+23*window+0.1n} {force} {begin+24*window}
+ {force} {begin+24*window+0.1n} 0)
IFT0 0 t0 PWL(0 0 {begin} 0 {begin+0.1n} {force} {begin+1*window} {force} {begin+1*window+0.1n} 0
+ {begin+2*window} 0 {begin+2*window+0.1n} {force} {begin+3*window} {force} {begin+3*window+0.1n}
+ 0 {begin+4*window} 0 {begin+4*window+0.1n} {force} {begin+5*window} {force}
+ {begin+5*window+0.1n} 0 {begin+6*window} 0 {begin+6*window+0.1n} {force} {begin+7*window}
+ {force} {begin+7*window+0.1n} 0)
IFT1 0 t1 PWL(0 0 {begin+1*window} 0 {begin+1*window+0.1n} {force} {begin+3*window} {force}
+ {begin+3*window+0.1n} 0 {begin+5*window} 0 {begin+5*window+0.1n} {force} {begin+7*window}
+ {force} {begin+7*window+0.1n} 0)
IFT2 0 t2 PWL(0 0 {begin+3*window} 0 {begin+3*window+0.1n} {force} {start} {force} {start+0.1n} 0)

* latch clock for the comparator search, one decision at the end of each step
IFCMP 0 cmp_clk PULSE(0 {force} {search+step_time-5n} 0.1n 0.1n 4.9n {step_time} {steps})

* Break the time step at 0.3, 0.5, 0.7 and 0.9 ns after each latch clock edge.
* The charge tolerance does not hold the latch's few-fF nodes, so the step
* grew across the regeneration and inputs of a few mV came out either way at
* the fast corners. The trim's first comparison edge is 23 cycles after the
* cal_start edge, and with nine votes every cycle of the trim gets the breaks.
.param first_compare={start+260n}
.param bit_time={(4+8*votes)*10n}
.param unit_time={(16+24*votes)*10n}
VBRKS brks 0 PULSE(0 1m {search+step_time-5n+0.3n} 0.2n 0.2n 0.2n {step_time} {steps})
RBRKS brks 0 1G
VBRK0 brk0 0 PULSE(0 1m {first_compare+0.3n} 0.2n 0.2n 0.2n {unit_time} 32)
RBRK0 brk0 0 1G
VBRK1 brk1 0 PULSE(0 1m {first_compare+bit_time+0.3n} 0.2n 0.2n 0.2n {unit_time} 32)
RBRK1 brk1 0 1G
VBRK2 brk2 0 PULSE(0 1m {first_compare+2*bit_time+0.3n} 0.2n 0.2n 0.2n {unit_time} 32)
RBRK2 brk2 0 1G
VBRKV brkv 0 PULSE(0 1m {votes > 0 ? first_compare+0.3n : 1} 0.2n 0.2n 0.2n 10n {32*40})
RBRKV brkv 0 1G

* Probe sinks on the cal bus: near balance at each code, a step for the
* scale at code 4, the expected fall of unit 1 in the gain window, and the
* search probe that the control steps.
IPROBE xcore.cal 0 PWL(0 0 {begin} 0 {begin+0.1n} {-3*trim_step} {begin+1*window} {-3*trim_step} {begin+1*window+0.1n}
+ {-2*trim_step} {begin+2*window} {-2*trim_step} {begin+2*window+0.1n} {-trim_step}
+ {begin+3*window} {-trim_step} {begin+3*window+0.1n} 0 {begin+4*window} 0 {begin+4*window+0.1n}
+ {trim_step} {begin+5*window} {trim_step} {begin+5*window+0.1n} {2*trim_step} {begin+6*window}
+ {2*trim_step} {begin+6*window+0.1n} {3*trim_step} {begin+7*window} {3*trim_step}
+ {begin+7*window+0.1n} {scale_probe} {begin+8*window} {scale_probe} {begin+8*window+0.1n} 0
+ {begin+24*window} 0 {begin+24*window+0.1n} {gain_probe} {begin+25*window} {gain_probe}
+ {begin+25*window+0.1n} 0)
ISEARCH xcore.cal 0 0
ITEST vdda xcore.xarray.xu1_src PWL(0 0 {begin+24*window} 0 {begin+24*window+0.1n} {gain_test}
+ {begin+25*window} {gain_test} {begin+25*window+0.1n} 0)

* Stressed units, two to each code. Current driven into a unit's source
* lowers its current by about gm*Rs/(1+gm*Rs) of it. The control sets each
* source from the sizing runs, so that the unit lies in the middle of its
* code whatever the reference unit and the comparator offset of this sample.
IERR1 vdda xcore.xarray.xu1_src 0
IERR3 vdda xcore.xarray.xu3_src 0
IERR5 vdda xcore.xarray.xu5_src 0
IERR7 vdda xcore.xarray.xu7_src 0
IERR9 vdda xcore.xarray.xu9_src 0
IERR11 vdda xcore.xarray.xu11_src 0
IERR13 vdda xcore.xarray.xu13_src 0
IERR15 vdda xcore.xarray.xu15_src 0
IERR17 vdda xcore.xarray.xu17_src 0
IERR19 vdda xcore.xarray.xu19_src 0
IERR21 vdda xcore.xarray.xu21_src 0
IERR23 vdda xcore.xarray.xu23_src 0
IERR25 vdda xcore.xarray.xu25_src 0
IERR27 vdda xcore.xarray.xu27_src 0
IERR29 vdda xcore.xarray.xu29_src 0
IERR31 vdda xcore.xarray.xu31_src 0

* While the table shifts out, steer each unit alone to outp for two cycles
* (edges from walk) to read its settled level. The driver clock runs again
* from the end of the trim, and 20 cycles let the bias settle first.
.param walk={shift+200n}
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

* KLU and a 5 ns step limit keep the run short. Against a 1 ns limit the
* trim codes were the same and the settled outputs moved by less than 1 uV.
* The bridges of the co-simulation would otherwise force trtol down to 1.
.option klu
.tran 1n {shift+980n} 0 5n
.control
set xtrtol=7
save v(clk) v(table_data) v(table_valid) v(outp) v(vdda) v(xcore.pre_p) v(xcore.pre_n) v(cmp_out) v(xcore.vbn)

* Run the sizing windows one at a time, then read each at its last
* nanosecond. No analysis may come before the transient, because the
* co-simulated sequencer can run only once in a run.
let window = 1
while window le 25
  let stop_s = begin_s + window * window_s
  stop when time > $&stop_s
  if window eq 1
    run
  else
    resume
  end
  delete all
  echo "progress: sizing window $&window of 25"
  let window = window + 1
end
let sense = v(xcore.pre_p) - v(xcore.pre_n)
let code = 1
while code le 7
  set index = "$&code"
  let at_s = begin_s + code * window_s - 1n
  meas tran threshold_diff_v_$index find sense at=$&at_s
  let threshold_probe_a_$index = (code - 4) * trim_step_a
  let code = code + 1
end
let at_s = begin_s + 8 * window_s - 1n
meas tran scale_diff_v find sense at=$&at_s
let window = 9
foreach unit 1 3 5 7 9 11 13 15 17 19 21 23 25 27 29 31
  let at_s = begin_s + window * window_s - 1n
  meas tran unit_diff_v_$unit find sense at=$&at_s
  let window = window + 1
end
let at_s = begin_s + 25 * window_s - 1n
meas tran gain_diff_v find sense at=$&at_s
let gain_unit = 1
let scale_probe_a = scale_probe_set
let gain_test_a = gain_test_set
let gain_probe_a = gain_probe_set
print threshold_probe_a_1 threshold_probe_a_2 threshold_probe_a_3 threshold_probe_a_4 > sizing.txt
print threshold_probe_a_5 threshold_probe_a_6 threshold_probe_a_7 >> sizing.txt
print threshold_diff_v_1 threshold_diff_v_2 threshold_diff_v_3 threshold_diff_v_4 >> sizing.txt
print threshold_diff_v_5 threshold_diff_v_6 threshold_diff_v_7 >> sizing.txt
print scale_probe_a scale_diff_v gain_unit gain_test_a gain_probe_a gain_diff_v >> sizing.txt
print unit_diff_v_1 unit_diff_v_3 unit_diff_v_5 unit_diff_v_7 unit_diff_v_9 unit_diff_v_11 >> sizing.txt
print unit_diff_v_13 unit_diff_v_15 unit_diff_v_17 unit_diff_v_19 unit_diff_v_21 >> sizing.txt
print unit_diff_v_23 unit_diff_v_25 unit_diff_v_27 unit_diff_v_29 unit_diff_v_31 >> sizing.txt

* Search the probe at which the latch flips, reading the decision at the end
* of each step. A high cmp_out means that cal carries more than the
* threshold, so the probe comes down.
let logic_threshold_v = v(vdda)[0] / 2
let probe = 0
let span = 256n
let step = 1
while step le steps
  let stop_s = search_s + step * step_time_s
  stop when time > $&stop_s
  resume
  delete all
  let decision = v(cmp_out)[length(v(cmp_out)) - 1]
  if decision gt logic_threshold_v
    let probe = probe - span
  else
    let probe = probe + span
  end
  alter isearch dc = $&probe
  echo "progress: comparator search step $&step of $&steps"
  let span = span / 2
  let step = step + 1
end
let comparator_probe_a = probe
let comparator_range_a = 511n
print comparator_probe_a comparator_range_a >> sizing.txt
alter isearch dc = 0

* Size the stressed units from the runs above, then trim. A failed sizing
* leaves fewer words than three for each unit. With stress=0 the array is
* trimmed as drawn, and the sizing is still read to check the sense path.
setcs project = "$ROOT"
set sizing = ( `python3 -c "import sys; sys.path.insert(0, sys.argv[1]); from virel import post; sys.exit(post.main(sys.argv[2:]))" $project calibration_stress --dir .` )
if $#sizing ne 48
  echo "Error: the stressed units could not be sized: $sizing"
end
if stress_on gt 0
  let position = 3
  foreach unit 1 3 5 7 9 11 13 15 17 19 21 23 25 27 29 31
    alter ierr$unit dc = $sizing[$&position]
    let position = position + 3
  end
  echo "progress: stressed units sized, trim starts"
else
  echo "progress: array as drawn, trim starts"
end
resume

let walk_start_s = walk_s
let walk_slot_s = 20n
let bias_start_v = v(xcore.vbn)[0]
let supply_v = v(vdda)[0]
let stress_flag = stress_on
print logic_threshold_v walk_start_s walk_slot_s bias_start_v supply_v stress_flag
wrdata table.dat v(clk) v(table_data) v(table_valid) v(outp) v(vdda)
rusage totiter traniter tranpoints trantime elapsed
.endc
.end
