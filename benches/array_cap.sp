* Array output and cal capacitance
.include ../spice/unit_array.sp
.include ../spice/bias_mirror.sp
.include ../spice/output_load.sp
.include ../spice/trim_dac.sp
.include ../spice/preamp.sp

* supplies
VDDA vdda_pin 0 {vdd}
RDDA vdda_pin vdda 0.2
VDDD vddd_pin 0 {vdd}
RDDD vddd_pin vddd 0.2

* bias current with its source impedance
IBIAS vdda ibias 20u
RIBIAS vdda ibias 100Meg
CIBIAS ibias 0 1p

* Hold the switch gates at the thermometer code set by code, units below it on
* outp and the reference unit dumped. A park level above 0.5 parks unit 0 on cal
* and the reference unit on ref as during a trim, with their SP and SN low and
* the other units holding their code.
VCODE code 0 16
VPARK park 0 0
BGP0 gpdrv0 0 V = {vdd} * u(v(code) - 0 - 0.5) * u(0.5 - v(park))
BGN0 gndrv0 0 V = ({vdd} - {vdd} * u(v(code) - 0 - 0.5)) * u(0.5 - v(park))
BGC0 gcdrv0 0 V = {vdd} * u(v(park) - 0.5)
RGC0 gcdrv0 gc0 200
RGP0 gpdrv0 gp0 200
RGN0 gndrv0 gn0 200
BGP1 gpdrv1 0 V = {vdd} * u(v(code) - 1 - 0.5)
BGN1 gndrv1 0 V = {vdd} - v(gpdrv1)
RGP1 gpdrv1 gp1 200
RGN1 gndrv1 gn1 200
BGP2 gpdrv2 0 V = {vdd} * u(v(code) - 2 - 0.5)
BGN2 gndrv2 0 V = {vdd} - v(gpdrv2)
RGP2 gpdrv2 gp2 200
RGN2 gndrv2 gn2 200
BGP3 gpdrv3 0 V = {vdd} * u(v(code) - 3 - 0.5)
BGN3 gndrv3 0 V = {vdd} - v(gpdrv3)
RGP3 gpdrv3 gp3 200
RGN3 gndrv3 gn3 200
BGP4 gpdrv4 0 V = {vdd} * u(v(code) - 4 - 0.5)
BGN4 gndrv4 0 V = {vdd} - v(gpdrv4)
RGP4 gpdrv4 gp4 200
RGN4 gndrv4 gn4 200
BGP5 gpdrv5 0 V = {vdd} * u(v(code) - 5 - 0.5)
BGN5 gndrv5 0 V = {vdd} - v(gpdrv5)
RGP5 gpdrv5 gp5 200
RGN5 gndrv5 gn5 200
BGP6 gpdrv6 0 V = {vdd} * u(v(code) - 6 - 0.5)
BGN6 gndrv6 0 V = {vdd} - v(gpdrv6)
RGP6 gpdrv6 gp6 200
RGN6 gndrv6 gn6 200
BGP7 gpdrv7 0 V = {vdd} * u(v(code) - 7 - 0.5)
BGN7 gndrv7 0 V = {vdd} - v(gpdrv7)
RGP7 gpdrv7 gp7 200
RGN7 gndrv7 gn7 200
BGP8 gpdrv8 0 V = {vdd} * u(v(code) - 8 - 0.5)
BGN8 gndrv8 0 V = {vdd} - v(gpdrv8)
RGP8 gpdrv8 gp8 200
RGN8 gndrv8 gn8 200
BGP9 gpdrv9 0 V = {vdd} * u(v(code) - 9 - 0.5)
BGN9 gndrv9 0 V = {vdd} - v(gpdrv9)
RGP9 gpdrv9 gp9 200
RGN9 gndrv9 gn9 200
BGP10 gpdrv10 0 V = {vdd} * u(v(code) - 10 - 0.5)
BGN10 gndrv10 0 V = {vdd} - v(gpdrv10)
RGP10 gpdrv10 gp10 200
RGN10 gndrv10 gn10 200
BGP11 gpdrv11 0 V = {vdd} * u(v(code) - 11 - 0.5)
BGN11 gndrv11 0 V = {vdd} - v(gpdrv11)
RGP11 gpdrv11 gp11 200
RGN11 gndrv11 gn11 200
BGP12 gpdrv12 0 V = {vdd} * u(v(code) - 12 - 0.5)
BGN12 gndrv12 0 V = {vdd} - v(gpdrv12)
RGP12 gpdrv12 gp12 200
RGN12 gndrv12 gn12 200
BGP13 gpdrv13 0 V = {vdd} * u(v(code) - 13 - 0.5)
BGN13 gndrv13 0 V = {vdd} - v(gpdrv13)
RGP13 gpdrv13 gp13 200
RGN13 gndrv13 gn13 200
BGP14 gpdrv14 0 V = {vdd} * u(v(code) - 14 - 0.5)
BGN14 gndrv14 0 V = {vdd} - v(gpdrv14)
RGP14 gpdrv14 gp14 200
RGN14 gndrv14 gn14 200
BGP15 gpdrv15 0 V = {vdd} * u(v(code) - 15 - 0.5)
BGN15 gndrv15 0 V = {vdd} - v(gpdrv15)
RGP15 gpdrv15 gp15 200
RGN15 gndrv15 gn15 200
BGP16 gpdrv16 0 V = {vdd} * u(v(code) - 16 - 0.5)
BGN16 gndrv16 0 V = {vdd} - v(gpdrv16)
RGP16 gpdrv16 gp16 200
RGN16 gndrv16 gn16 200
BGP17 gpdrv17 0 V = {vdd} * u(v(code) - 17 - 0.5)
BGN17 gndrv17 0 V = {vdd} - v(gpdrv17)
RGP17 gpdrv17 gp17 200
RGN17 gndrv17 gn17 200
BGP18 gpdrv18 0 V = {vdd} * u(v(code) - 18 - 0.5)
BGN18 gndrv18 0 V = {vdd} - v(gpdrv18)
RGP18 gpdrv18 gp18 200
RGN18 gndrv18 gn18 200
BGP19 gpdrv19 0 V = {vdd} * u(v(code) - 19 - 0.5)
BGN19 gndrv19 0 V = {vdd} - v(gpdrv19)
RGP19 gpdrv19 gp19 200
RGN19 gndrv19 gn19 200
BGP20 gpdrv20 0 V = {vdd} * u(v(code) - 20 - 0.5)
BGN20 gndrv20 0 V = {vdd} - v(gpdrv20)
RGP20 gpdrv20 gp20 200
RGN20 gndrv20 gn20 200
BGP21 gpdrv21 0 V = {vdd} * u(v(code) - 21 - 0.5)
BGN21 gndrv21 0 V = {vdd} - v(gpdrv21)
RGP21 gpdrv21 gp21 200
RGN21 gndrv21 gn21 200
BGP22 gpdrv22 0 V = {vdd} * u(v(code) - 22 - 0.5)
BGN22 gndrv22 0 V = {vdd} - v(gpdrv22)
RGP22 gpdrv22 gp22 200
RGN22 gndrv22 gn22 200
BGP23 gpdrv23 0 V = {vdd} * u(v(code) - 23 - 0.5)
BGN23 gndrv23 0 V = {vdd} - v(gpdrv23)
RGP23 gpdrv23 gp23 200
RGN23 gndrv23 gn23 200
BGP24 gpdrv24 0 V = {vdd} * u(v(code) - 24 - 0.5)
BGN24 gndrv24 0 V = {vdd} - v(gpdrv24)
RGP24 gpdrv24 gp24 200
RGN24 gndrv24 gn24 200
BGP25 gpdrv25 0 V = {vdd} * u(v(code) - 25 - 0.5)
BGN25 gndrv25 0 V = {vdd} - v(gpdrv25)
RGP25 gpdrv25 gp25 200
RGN25 gndrv25 gn25 200
BGP26 gpdrv26 0 V = {vdd} * u(v(code) - 26 - 0.5)
BGN26 gndrv26 0 V = {vdd} - v(gpdrv26)
RGP26 gpdrv26 gp26 200
RGN26 gndrv26 gn26 200
BGP27 gpdrv27 0 V = {vdd} * u(v(code) - 27 - 0.5)
BGN27 gndrv27 0 V = {vdd} - v(gpdrv27)
RGP27 gpdrv27 gp27 200
RGN27 gndrv27 gn27 200
BGP28 gpdrv28 0 V = {vdd} * u(v(code) - 28 - 0.5)
BGN28 gndrv28 0 V = {vdd} - v(gpdrv28)
RGP28 gpdrv28 gp28 200
RGN28 gndrv28 gn28 200
BGP29 gpdrv29 0 V = {vdd} * u(v(code) - 29 - 0.5)
BGN29 gndrv29 0 V = {vdd} - v(gpdrv29)
RGP29 gpdrv29 gp29 200
RGN29 gndrv29 gn29 200
BGP30 gpdrv30 0 V = {vdd} * u(v(code) - 30 - 0.5)
BGN30 gndrv30 0 V = {vdd} - v(gpdrv30)
RGP30 gpdrv30 gp30 200
RGN30 gndrv30 gn30 200
BGP31 gpdrv31 0 V = {vdd} * u(v(code) - 31 - 0.5)
BGN31 gndrv31 0 V = {vdd} - v(gpdrv31)
RGP31 gpdrv31 gp31 200
RGN31 gndrv31 gn31 200
BGNR gnrdrv 0 V = {vdd} * u(0.5 - v(park))
BGCR gcrdrv 0 V = {vdd} * u(v(park) - 0.5)
RGNR gnrdrv gnr 200
RGCR gcrdrv gcr 200
RGLO glo 0 200

XARR vdda 0 vbn vbc outp outn cal ref gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gp8 gp9 gp10 gp11 gp12 gp13
+ gp14 gp15 gp16 gp17 gp18 gp19 gp20 gp21 gp22 gp23 gp24 gp25 gp26 gp27 gp28 gp29 gp30 gp31 gn0 gn1
+ gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gn10 gn11 gn12 gn13 gn14 gn15 gn16 gn17 gn18 gn19 gn20 gn21 gn22
+ gn23 gn24 gn25 gn26 gn27 gn28 gn29 gn30 gn31 gc0 glo glo glo glo glo glo glo glo glo glo glo glo
+ glo glo glo glo glo glo glo glo glo glo glo glo glo glo glo glo glo glo glo glo gnr gcr unit_array
XBIAS vdda 0 ibias vbn vbc itrim ipre pgate bias_mirror
XLOAD vdda 0 outp_load outn_load output_load

* Trim DAC and preamplifier with their sense loads on cal and ref, idle until
* cal_en is raised with trim code 4
BCALEN cal_en_drv 0 V = {vdd} * u(v(park) - 0.5)
RCALEN cal_en_drv cal_en 200
RT2 cal_en_drv t2 200
VMT itrim itrim_in 0
VMP ipre ipre_in 0
XTRIM vdda 0 itrim_in cal_en glo glo t2 cal_load ref trim_dac
XPRE vdda 0 ipre_in cal_en cal_load ref pre_p pre_n preamp

* Join each array pin to its load through a probe source, so that the AC
* current read is the array's alone. The outputs are driven in antiphase, as a
* code step drives them, which counts any outp-outn coupling twice.
VPROBEP outp_load outp DC 0 AC 0
VPROBEN outn_load outn DC 0 AC 0 180
VPROBEC cal_load cal DC 0 AC 0

* output pins
CLOADP outp_load 0 0.3p
CLOADN outn_load 0 0.3p

* The array configuration extracts wire resistance, where an operating point
* without these options took over 10 minutes and with them about 25 s. The
* 1 TOhm shunt adds no imaginary part to the admittance read below.
.option klu rshunt=1e12
.control
* Read each capacitance from the array's admittance at 10 MHz. Below a few MHz
* vbc and the units' source nodes still follow the output, which reads as extra
* capacitance at full scale (about 30 fF at 100 kHz) that a 5 ns step never sees.
set outp_worst = 0
set outn_worst = 0
set cal_worst = 0

* outputs and cal at code 16 and at both full-scale codes
foreach code 16 0 32
  alter vcode dc = $code
  alter vprobep acmag = 1
  alter vproben acmag = 1
  alter vprobec acmag = 0
  ac lin 1 10meg 10meg
  let outp_now = 1e15 * imag(i(vprobep) / v(outp)) / (2 * pi * 1e7)
  let outn_now = 1e15 * imag(i(vproben) / v(outn)) / (2 * pi * 1e7)
  echo "outp_code{$code}_ff = $&outp_now"
  echo "outn_code{$code}_ff = $&outn_now"
  if outp_now gt $outp_worst
    set outp_worst = "$&outp_now"
  end
  if outn_now gt $outn_worst
    set outn_worst = "$&outn_now"
  end

  alter vprobep acmag = 0
  alter vproben acmag = 0
  alter vprobec acmag = 1
  ac lin 1 10meg 10meg
  let cal_now = 1e15 * imag(i(vprobec) / v(cal)) / (2 * pi * 1e7)
  echo "cal_code{$code}_ff = $&cal_now"
  if cal_now gt $cal_worst
    set cal_worst = "$&cal_now"
  end
end

* cal again with unit 0 parked on it
alter vcode dc = 16
alter vpark dc = 1
ac lin 1 10meg 10meg
let cal_now = 1e15 * imag(i(vprobec) / v(cal)) / (2 * pi * 1e7)
echo "cal_parked_ff = $&cal_now"
if cal_now gt $cal_worst
  set cal_worst = "$&cal_now"
end

* report the worst state of each net
let outp_ff = $outp_worst
let outn_ff = $outn_worst
let cal_ff = $cal_worst
let output_mismatch_pct = 200 * abs(outp_ff - outn_ff) / (outp_ff + outn_ff)
print outp_ff outn_ff cal_ff output_mismatch_pct
.endc
.end
