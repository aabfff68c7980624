* Trim comparator
.include ../spice/trim_dac.sp
.include ../spice/preamp.sp
.include ../spice/strongarm.sp

* feed the supplies
VDDA vdda_pin 0 {vdd}
RDDA vdda_pin vdda 0.2
VDDD vddd_pin 0 {vdd}
RDDD vddd_pin vddd 0.2

* source the trim and preamplifier biases as the bias mirror does
ITRIM vdda itrim 1.2u
RITRIM vdda itrim 1G
CITRIM itrim 0 50f
IPRE vdda ipre 20u
RIPRE vdda ipre 100Meg
CIPRE ipre 0 50f

* Stand in for the unit under test and the reference unit with bench sinks.
* The capacitors are estimated loads of the array's cal and ref buses (33 and
* one switch drains with their wiring), which give the array's own sense poles.
* From 100 ns, each 40 ns case sets the code and the unit's offset from the
* reference: 4 at +150 and -150 nA, 0 at +150, -675 and -525 nA, 7 at +375,
* +525 and -150 nA, 0 at -150 nA and 7 at +150 nA. The right decisions
* alternate 1, 0, 1, ... Four cases lie half a step from their threshold, so a
* mismatch sample with more than 75 nA of comparator offset fails them.
IUUT cal 0 dc 20.15u ac 1 pwl(0n 20.15u 140n 20.15u 140.1n 19.85u 180n 19.85u 180.1n 20.15u
+ 220n 20.15u 220.1n 19.325u 260n 19.325u 260.1n 19.475u 300n 19.475u 300.1n 20.375u 340n 20.375u
+ 340.1n 20.525u 380n 20.525u 380.1n 19.85u 460n 19.85u 460.1n 20.15u)
RUUT cal 0 100Meg
CUUT cal 0 140f
IREFU ref 0 dc 20u ac 1 180
RREFU ref 0 100Meg
CREFU ref 0 25f

* measure the trim DAC currents
VMCAL cal caldac 0
VMREF ref refdac 0

* Walk the decision cases, then a settling step (code 4 to 6 at 520 ns) with
* the latch clock stopped, then every code for the thresholds.
VCALEN calen_src 0 {vdd}
RCALEN calen_src cal_en 200
VT0 t0_src 0 dc 0 pwl(0n 0 300n 0 300.1n {vdd} 420n {vdd} 420.1n 0 460n 0 460.1n {vdd} 500n {vdd}
+ 500.1n 0 685n 0 685.1n {vdd} 710n {vdd} 710.1n 0 735n 0 735.1n {vdd} 760n {vdd} 760.1n 0 785n 0
+ 785.1n {vdd} 810n {vdd} 810.1n 0 835n 0 835.1n {vdd})
RT0 t0_src t0 200
VT1 t1_src 0 dc 0 pwl(0n 0 300n 0 300.1n {vdd} 420n {vdd} 420.1n 0 460n 0 460.1n {vdd} 500n {vdd}
+ 500.1n 0 520n 0 520.1n {vdd} 660n {vdd} 660.1n 0 710n 0 710.1n {vdd} 760n {vdd} 760.1n 0 810n 0
+ 810.1n {vdd})
RT1 t1_src t1 200
VT2 t2_src 0 dc {vdd} pwl(0n {vdd} 180n {vdd} 180.1n 0 300n 0 300.1n {vdd} 420n {vdd} 420.1n 0
+ 460n 0 460.1n {vdd} 660n {vdd} 660.1n 0 760n 0 760.1n {vdd})
RT2 t2_src t2 200

* comparator clock, 100 MHz with edges every 10 ns, stopped from 500 to 620 ns
VCLKA clk_a 0 dc 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n 50)
VCLKB clk_src clk_a dc 0 pulse(0 {vdd} 620n 100p 100p 4.9n 10n)
RCLK clk_src cmp_clk 100

XTRIM vdda 0 itrim cal_en t0 t1 t2 caldac refdac trim_dac
XPRE vdda 0 ipre cal_en cal ref pre_p pre_n preamp
XSA vddd 0 cmp_clk pre_p pre_n cmp_out strongarm

* load the output as the sequencer does
CCMP cmp_out 0 5f

.nodeset v(xsa.q)=0 v(xsa.qb)={vdd}

.control
tran 20p 860n

* read each decision 8 ns after its evaluation edge
meas tran vsup find v(vddd) at=1n
let half = vsup/2
meas tran d0 find v(cmp_out) at=138n
meas tran d1 find v(cmp_out) at=178n
meas tran d2 find v(cmp_out) at=218n
meas tran d3 find v(cmp_out) at=258n
meas tran d4 find v(cmp_out) at=298n
meas tran d5 find v(cmp_out) at=338n
meas tran d6 find v(cmp_out) at=378n
meas tran d7 find v(cmp_out) at=418n
meas tran d8 find v(cmp_out) at=458n
meas tran d9 find v(cmp_out) at=498n
let decisions_wrong = (d0 lt half) + (d1 gt half) + (d2 lt half) + (d3 gt half) + (d4 lt half)
let decisions_wrong = decisions_wrong + (d5 gt half) + (d6 lt half) + (d7 gt half) + (d8 lt half) + (d9 gt half)

* time the sense settling after the code 4 to 6 step, to 2 nA (40 uV)
let vdiff = v(ref) - v(cal)
meas tran vfinal find vdiff at=619n
let sense_error = abs(vdiff - vfinal)
meas tran tsettle when sense_error=40u fall=last from=520n to=619n
let settle_ns = (tsettle - 520n)*1e9

* measure the latch kickback left on the sense nodes, peak to peak
meas tran kick_max max vdiff from=640n to=660n
meas tran kick_min min vdiff from=640n to=660n
let kickback_na = (kick_max - kick_min)/20k*1e9

* Average the DAC currents over the last clock period of each 25 ns code
* window, so that the latch kickback on the sense nodes cancels.
let threshold = vector(8)
let k = 0
dowhile k lt 8
  let tstart = 675n + 25n*k
  let tstop = 685n + 25n*k
  meas tran iref avg i(vmref) from=$&tstart to=$&tstop
  meas tran ical avg i(vmcal) from=$&tstart to=$&tstop
  let threshold[k] = iref - ical
  let deviation = abs(threshold[k] - (k - 4)*150n)*1e9
  echo "threshold_error_na_$&k = $&deviation"
  let k = k + 1
end
let trim_step_na = (threshold[5] - threshold[4])*1e9
print decisions_wrong
print trim_step_na
print settle_ns
print kickback_na

* measure the preamplifier from the sense nodes to its outputs
ac dec 50 100k 10G
let response = mag((v(pre_p) - v(pre_n))/(v(ref) - v(cal)))
let preamp_gain = response[0]
let corner_level = preamp_gain/sqrt(2)
meas ac fcorner when response=$&corner_level fall=1
let preamp_bw_mhz = fcorner/1e6
print preamp_gain
print preamp_bw_mhz
.endc
.end
