* Decision noise of the sense path
.include ../spice/unit_array.sp
.include ../spice/bias_mirror.sp
.include ../spice/output_load.sp
.include ../spice/trim_dac.sp
.include ../spice/preamp.sp
.include ../spice/strongarm.sp

* feed the supplies
VDDA vdda_pin 0 {vdd}
RDDA vdda_pin vdda 0.2
VDDD vddd_pin 0 {vdd}
RDDD vddd_pin vddd 0.2

* source the bias current through its source impedance
IBIAS vdda ibias 20u
RIBIAS vdda ibias 100Meg
CIBIAS ibias 0 1p

* Hold the driver outputs as during a comparison: unit 0 parked on cal, the
* reference unit on ref, the other units at mid code.
RGHI vddd ghi 200
RGLO glo 0 200

XARR vdda 0 vbn vbc outp outn cal ref
+ glo ghi ghi ghi ghi ghi ghi ghi ghi ghi ghi ghi ghi ghi ghi ghi
+ ghi glo glo glo glo glo glo glo glo glo glo glo glo glo glo glo
+ glo glo glo glo glo glo glo glo glo glo glo glo glo glo glo glo
+ glo ghi ghi ghi ghi ghi ghi ghi ghi ghi ghi ghi ghi ghi ghi ghi
+ ghi glo glo glo glo glo glo glo glo glo glo glo glo glo glo glo
+ glo glo glo glo glo glo glo glo glo glo glo glo glo glo glo glo
+ glo glo ghi unit_array

* bias the array, the trim DAC and the preamplifier
XBIAS vdda 0 ibias vbn vbc itrim ipre pgate bias_mirror
XLOAD vdda 0 outp outn output_load

* load the output pins
CLOADP outp 0 0.3p
CLOADN outn 0 0.3p

* set trim code 4 with calibration enabled
RCALEN vddd cal_en 200
RT0 t0 0 200
RT1 t1 0 200
RT2 vddd t2 200
XTRIM vdda 0 itrim cal_en t0 t1 t2 cal ref trim_dac

* load the preamplifier with the latch in its reset phase
XPRE vdda 0 ipre cal_en cal ref pre_p pre_n preamp
RCLK cmp_clk 0 100
XSA vddd 0 cmp_clk pre_p pre_n cmp_out strongarm
CCMP cmp_out 0 5f
.nodeset v(xsa.q)=0 v(xsa.qb)={vdd}

* inject a test current into the cal bus, for the transimpedance only
IIN 0 cal dc 0 ac 1

.control
* measure the transimpedance from the cal bus to the preamplifier output
ac lin 1 100k 100k
let transimpedance = mag(v(pre_p) - v(pre_n))

* Integrate the output noise from 100 kHz and refer it to the cal bus. Slower
* noise is nearly constant over a whole trim (5 to 13 us) and so is common to
* every table entry. The figure is a .noise estimate: transient runs are
* noiseless, and the latch's own noise while it evaluates is not included.
noise v(pre_p, pre_n) iin dec 20 100k 10G
setplot noise2
let output_noise_uv = onoise_total*1e6
let input_noise_na = onoise_total/ac1.transimpedance*1e9
let decision_noise_pct = onoise_total/ac1.transimpedance/20u*100
print output_noise_uv
print input_noise_na
print decision_noise_pct
.endc
.end
