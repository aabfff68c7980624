* Unit currents one at a time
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

* Select one unit onto outp with sel. The drivers follow it, every other unit
* stays on outn, and the cal switches and the reference unit stay as in normal use.
VSEL sel 0 0
BGP0 gpdrv0 0 V = {vdd} * u(0.5 - abs(v(sel) - 0))
BGN0 gndrv0 0 V = {vdd} - v(gpdrv0)
RGP0 gpdrv0 gp0 200
RGN0 gndrv0 gn0 200
BGP1 gpdrv1 0 V = {vdd} * u(0.5 - abs(v(sel) - 1))
BGN1 gndrv1 0 V = {vdd} - v(gpdrv1)
RGP1 gpdrv1 gp1 200
RGN1 gndrv1 gn1 200
BGP2 gpdrv2 0 V = {vdd} * u(0.5 - abs(v(sel) - 2))
BGN2 gndrv2 0 V = {vdd} - v(gpdrv2)
RGP2 gpdrv2 gp2 200
RGN2 gndrv2 gn2 200
BGP3 gpdrv3 0 V = {vdd} * u(0.5 - abs(v(sel) - 3))
BGN3 gndrv3 0 V = {vdd} - v(gpdrv3)
RGP3 gpdrv3 gp3 200
RGN3 gndrv3 gn3 200
BGP4 gpdrv4 0 V = {vdd} * u(0.5 - abs(v(sel) - 4))
BGN4 gndrv4 0 V = {vdd} - v(gpdrv4)
RGP4 gpdrv4 gp4 200
RGN4 gndrv4 gn4 200
BGP5 gpdrv5 0 V = {vdd} * u(0.5 - abs(v(sel) - 5))
BGN5 gndrv5 0 V = {vdd} - v(gpdrv5)
RGP5 gpdrv5 gp5 200
RGN5 gndrv5 gn5 200
BGP6 gpdrv6 0 V = {vdd} * u(0.5 - abs(v(sel) - 6))
BGN6 gndrv6 0 V = {vdd} - v(gpdrv6)
RGP6 gpdrv6 gp6 200
RGN6 gndrv6 gn6 200
BGP7 gpdrv7 0 V = {vdd} * u(0.5 - abs(v(sel) - 7))
BGN7 gndrv7 0 V = {vdd} - v(gpdrv7)
RGP7 gpdrv7 gp7 200
RGN7 gndrv7 gn7 200
BGP8 gpdrv8 0 V = {vdd} * u(0.5 - abs(v(sel) - 8))
BGN8 gndrv8 0 V = {vdd} - v(gpdrv8)
RGP8 gpdrv8 gp8 200
RGN8 gndrv8 gn8 200
BGP9 gpdrv9 0 V = {vdd} * u(0.5 - abs(v(sel) - 9))
BGN9 gndrv9 0 V = {vdd} - v(gpdrv9)
RGP9 gpdrv9 gp9 200
RGN9 gndrv9 gn9 200
BGP10 gpdrv10 0 V = {vdd} * u(0.5 - abs(v(sel) - 10))
BGN10 gndrv10 0 V = {vdd} - v(gpdrv10)
RGP10 gpdrv10 gp10 200
RGN10 gndrv10 gn10 200
BGP11 gpdrv11 0 V = {vdd} * u(0.5 - abs(v(sel) - 11))
BGN11 gndrv11 0 V = {vdd} - v(gpdrv11)
RGP11 gpdrv11 gp11 200
RGN11 gndrv11 gn11 200
BGP12 gpdrv12 0 V = {vdd} * u(0.5 - abs(v(sel) - 12))
BGN12 gndrv12 0 V = {vdd} - v(gpdrv12)
RGP12 gpdrv12 gp12 200
RGN12 gndrv12 gn12 200
BGP13 gpdrv13 0 V = {vdd} * u(0.5 - abs(v(sel) - 13))
BGN13 gndrv13 0 V = {vdd} - v(gpdrv13)
RGP13 gpdrv13 gp13 200
RGN13 gndrv13 gn13 200
BGP14 gpdrv14 0 V = {vdd} * u(0.5 - abs(v(sel) - 14))
BGN14 gndrv14 0 V = {vdd} - v(gpdrv14)
RGP14 gpdrv14 gp14 200
RGN14 gndrv14 gn14 200
BGP15 gpdrv15 0 V = {vdd} * u(0.5 - abs(v(sel) - 15))
BGN15 gndrv15 0 V = {vdd} - v(gpdrv15)
RGP15 gpdrv15 gp15 200
RGN15 gndrv15 gn15 200
BGP16 gpdrv16 0 V = {vdd} * u(0.5 - abs(v(sel) - 16))
BGN16 gndrv16 0 V = {vdd} - v(gpdrv16)
RGP16 gpdrv16 gp16 200
RGN16 gndrv16 gn16 200
BGP17 gpdrv17 0 V = {vdd} * u(0.5 - abs(v(sel) - 17))
BGN17 gndrv17 0 V = {vdd} - v(gpdrv17)
RGP17 gpdrv17 gp17 200
RGN17 gndrv17 gn17 200
BGP18 gpdrv18 0 V = {vdd} * u(0.5 - abs(v(sel) - 18))
BGN18 gndrv18 0 V = {vdd} - v(gpdrv18)
RGP18 gpdrv18 gp18 200
RGN18 gndrv18 gn18 200
BGP19 gpdrv19 0 V = {vdd} * u(0.5 - abs(v(sel) - 19))
BGN19 gndrv19 0 V = {vdd} - v(gpdrv19)
RGP19 gpdrv19 gp19 200
RGN19 gndrv19 gn19 200
BGP20 gpdrv20 0 V = {vdd} * u(0.5 - abs(v(sel) - 20))
BGN20 gndrv20 0 V = {vdd} - v(gpdrv20)
RGP20 gpdrv20 gp20 200
RGN20 gndrv20 gn20 200
BGP21 gpdrv21 0 V = {vdd} * u(0.5 - abs(v(sel) - 21))
BGN21 gndrv21 0 V = {vdd} - v(gpdrv21)
RGP21 gpdrv21 gp21 200
RGN21 gndrv21 gn21 200
BGP22 gpdrv22 0 V = {vdd} * u(0.5 - abs(v(sel) - 22))
BGN22 gndrv22 0 V = {vdd} - v(gpdrv22)
RGP22 gpdrv22 gp22 200
RGN22 gndrv22 gn22 200
BGP23 gpdrv23 0 V = {vdd} * u(0.5 - abs(v(sel) - 23))
BGN23 gndrv23 0 V = {vdd} - v(gpdrv23)
RGP23 gpdrv23 gp23 200
RGN23 gndrv23 gn23 200
BGP24 gpdrv24 0 V = {vdd} * u(0.5 - abs(v(sel) - 24))
BGN24 gndrv24 0 V = {vdd} - v(gpdrv24)
RGP24 gpdrv24 gp24 200
RGN24 gndrv24 gn24 200
BGP25 gpdrv25 0 V = {vdd} * u(0.5 - abs(v(sel) - 25))
BGN25 gndrv25 0 V = {vdd} - v(gpdrv25)
RGP25 gpdrv25 gp25 200
RGN25 gndrv25 gn25 200
BGP26 gpdrv26 0 V = {vdd} * u(0.5 - abs(v(sel) - 26))
BGN26 gndrv26 0 V = {vdd} - v(gpdrv26)
RGP26 gpdrv26 gp26 200
RGN26 gndrv26 gn26 200
BGP27 gpdrv27 0 V = {vdd} * u(0.5 - abs(v(sel) - 27))
BGN27 gndrv27 0 V = {vdd} - v(gpdrv27)
RGP27 gpdrv27 gp27 200
RGN27 gndrv27 gn27 200
BGP28 gpdrv28 0 V = {vdd} * u(0.5 - abs(v(sel) - 28))
BGN28 gndrv28 0 V = {vdd} - v(gpdrv28)
RGP28 gpdrv28 gp28 200
RGN28 gndrv28 gn28 200
BGP29 gpdrv29 0 V = {vdd} * u(0.5 - abs(v(sel) - 29))
BGN29 gndrv29 0 V = {vdd} - v(gpdrv29)
RGP29 gpdrv29 gp29 200
RGN29 gndrv29 gn29 200
BGP30 gpdrv30 0 V = {vdd} * u(0.5 - abs(v(sel) - 30))
BGN30 gndrv30 0 V = {vdd} - v(gpdrv30)
RGP30 gpdrv30 gp30 200
RGN30 gndrv30 gn30 200
BGP31 gpdrv31 0 V = {vdd} * u(0.5 - abs(v(sel) - 31))
BGN31 gndrv31 0 V = {vdd} - v(gpdrv31)
RGP31 gpdrv31 gp31 200
RGN31 gndrv31 gn31 200
RGHI vddd ghi 200
RGLO glo 0 200

XARR vdda 0 vbn vbc outp outn cal ref gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gp8 gp9 gp10 gp11 gp12 gp13
+ gp14 gp15 gp16 gp17 gp18 gp19 gp20 gp21 gp22 gp23 gp24 gp25 gp26 gp27 gp28 gp29 gp30 gp31 gn0 gn1
+ gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gn10 gn11 gn12 gn13 gn14 gn15 gn16 gn17 gn18 gn19 gn20 gn21 gn22
+ gn23 gn24 gn25 gn26 gn27 gn28 gn29 gn30 gn31 glo glo glo glo glo glo glo glo glo glo glo glo glo
+ glo glo glo glo glo glo glo glo glo glo glo glo glo glo glo glo glo glo glo glo ghi glo unit_array
XBIAS vdda 0 ibias vbn vbc itrim ipre pgate bias_mirror
XLOAD vdda 0 outp outn output_load

* trim DAC and preamplifier as outside calibration, with their sense loads on cal and ref
RCALEN cal_en 0 200
VMT itrim itrim_in 0
VMP ipre ipre_in 0
XTRIM vdda 0 itrim_in cal_en glo glo glo cal ref trim_dac
XPRE vdda 0 ipre_in cal_en cal ref pre_p pre_n preamp

* output pins
CLOADP outp 0 0.3p
CLOADN outn 0 0.3p

* The 1 TOhm shunt moves every unit alike by about 1 nA and cuts a third of
* the run on the extracted array.
.option klu rshunt=1e12
.control
dc vsel 0 31 1

* report each unit's drop across the outp load
let drop_mv = 1000 * (v(vdda) - v(outp))
let k = 0
while k < 32
  let value = drop_mv[k]
  echo "unit_drop_mv_$&k = $&value"
  let k = k + 1
end

* mean and spread of the 32 drops
let drop_mean_mv = mean(drop_mv)
let drop_spread_pct = 100 * (vecmax(drop_mv) - vecmin(drop_mv)) / drop_mean_mv
let itrim_ua = 1e6 * mean(i(vmt))
let ipre_ua = 1e6 * mean(i(vmp))
print drop_mean_mv drop_spread_pct itrim_ua ipre_ua
.endc
.end
