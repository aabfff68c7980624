* Full-scale headroom
.include ../spice/unit_array.sp
.include ../spice/bias_mirror.sp
.include ../spice/output_load.sp
.include ../spice/trim_dac.sp
.include ../spice/preamp.sp
.include ../spice/switch_driver.sp

* supplies
VDDA vdda_pin 0 {vdd}
RDDA vdda_pin vdda 0.2
* vddd_offset raises vddd above vdda, by at most the 20 mV that the pins allow
VDDD vddd_pin 0 {vdd+vddd_offset}
.param vddd_offset=0
RDDD vddd_pin vddd 0.2

* bias current with its source impedance
IBIAS vdda ibias 20u
RIBIAS vdda ibias 100Meg
CIBIAS ibias 0 1p

* Take the gate levels at full-scale code, every unit on outp, from one driver
* holding a 0. Its gn sets every high gate and its gp every low one. Both
* latches are open, and their NMOS pass devices write a 0 in full.
VDH dh 0 0
VCH ch 0 {vdd+vddd_offset}
XDH vdda vddd 0 ch ch dh 0 glo ghi gch level_bias level_cascode unit_driver
XLEVEL vdda 0 pgate level_bias level_cascode gate_level_bias

XARR vdda 0 vbn vbc outp outn cal ref ghi ghi ghi ghi ghi ghi ghi ghi ghi ghi ghi ghi ghi ghi ghi
+ ghi ghi ghi ghi ghi ghi ghi ghi ghi ghi ghi ghi ghi ghi ghi ghi ghi glo glo glo glo glo glo glo
+ glo glo glo glo glo glo glo glo glo glo glo glo glo glo glo glo glo glo glo glo glo glo glo glo
+ glo glo glo glo glo glo glo glo glo glo glo glo glo glo glo glo glo glo glo glo glo glo glo glo
+ glo glo glo glo glo glo glo glo glo glo ghi glo unit_array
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

* Bias the replicas from sources that the control block sets to the worst unit's
* voltages, so the vdsat of the array's own devices is never read.
VR1G r1g 0 0
VR1D r1d 0 0
VR1S r1s 0 0
XRM1 r1d r1g r1s 0 sky130_fd_pr__nfet_01v8 w=3.4 l=2.9 nf=1 ad=0.986 as=0.986 pd=7.38 ps=7.38
VR2G r2g 0 0
VR2D r2d 0 0
VR2S r2s 0 0
XRM2 r2d r2g r2s 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
VR3G r3g 0 0
VR3D r3d 0 0
VR3S r3s 0 0
XRSP r3d r3g r3s 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.nodeset v(xdh.master)=0 v(xdh.slave)=0 v(ghi)={vdd} v(glo)=0

.control
op

* Name every probe literally, because signoff maps only literal inner-net
* names onto the extracted array.
let src0 = v(xarr.xu0_src)
let mid0 = v(xarr.xu0.mid)
let com0 = v(xarr.xu0.com)
let src1 = v(xarr.xu1_src)
let mid1 = v(xarr.xu1.mid)
let com1 = v(xarr.xu1.com)
let src2 = v(xarr.xu2_src)
let mid2 = v(xarr.xu2.mid)
let com2 = v(xarr.xu2.com)
let src3 = v(xarr.xu3_src)
let mid3 = v(xarr.xu3.mid)
let com3 = v(xarr.xu3.com)
let src4 = v(xarr.xu4_src)
let mid4 = v(xarr.xu4.mid)
let com4 = v(xarr.xu4.com)
let src5 = v(xarr.xu5_src)
let mid5 = v(xarr.xu5.mid)
let com5 = v(xarr.xu5.com)
let src6 = v(xarr.xu6_src)
let mid6 = v(xarr.xu6.mid)
let com6 = v(xarr.xu6.com)
let src7 = v(xarr.xu7_src)
let mid7 = v(xarr.xu7.mid)
let com7 = v(xarr.xu7.com)
let src8 = v(xarr.xu8_src)
let mid8 = v(xarr.xu8.mid)
let com8 = v(xarr.xu8.com)
let src9 = v(xarr.xu9_src)
let mid9 = v(xarr.xu9.mid)
let com9 = v(xarr.xu9.com)
let src10 = v(xarr.xu10_src)
let mid10 = v(xarr.xu10.mid)
let com10 = v(xarr.xu10.com)
let src11 = v(xarr.xu11_src)
let mid11 = v(xarr.xu11.mid)
let com11 = v(xarr.xu11.com)
let src12 = v(xarr.xu12_src)
let mid12 = v(xarr.xu12.mid)
let com12 = v(xarr.xu12.com)
let src13 = v(xarr.xu13_src)
let mid13 = v(xarr.xu13.mid)
let com13 = v(xarr.xu13.com)
let src14 = v(xarr.xu14_src)
let mid14 = v(xarr.xu14.mid)
let com14 = v(xarr.xu14.com)
let src15 = v(xarr.xu15_src)
let mid15 = v(xarr.xu15.mid)
let com15 = v(xarr.xu15.com)
let src16 = v(xarr.xu16_src)
let mid16 = v(xarr.xu16.mid)
let com16 = v(xarr.xu16.com)
let src17 = v(xarr.xu17_src)
let mid17 = v(xarr.xu17.mid)
let com17 = v(xarr.xu17.com)
let src18 = v(xarr.xu18_src)
let mid18 = v(xarr.xu18.mid)
let com18 = v(xarr.xu18.com)
let src19 = v(xarr.xu19_src)
let mid19 = v(xarr.xu19.mid)
let com19 = v(xarr.xu19.com)
let src20 = v(xarr.xu20_src)
let mid20 = v(xarr.xu20.mid)
let com20 = v(xarr.xu20.com)
let src21 = v(xarr.xu21_src)
let mid21 = v(xarr.xu21.mid)
let com21 = v(xarr.xu21.com)
let src22 = v(xarr.xu22_src)
let mid22 = v(xarr.xu22.mid)
let com22 = v(xarr.xu22.com)
let src23 = v(xarr.xu23_src)
let mid23 = v(xarr.xu23.mid)
let com23 = v(xarr.xu23.com)
let src24 = v(xarr.xu24_src)
let mid24 = v(xarr.xu24.mid)
let com24 = v(xarr.xu24.com)
let src25 = v(xarr.xu25_src)
let mid25 = v(xarr.xu25.mid)
let com25 = v(xarr.xu25.com)
let src26 = v(xarr.xu26_src)
let mid26 = v(xarr.xu26.mid)
let com26 = v(xarr.xu26.com)
let src27 = v(xarr.xu27_src)
let mid27 = v(xarr.xu27.mid)
let com27 = v(xarr.xu27.com)
let src28 = v(xarr.xu28_src)
let mid28 = v(xarr.xu28.mid)
let com28 = v(xarr.xu28.com)
let src29 = v(xarr.xu29_src)
let mid29 = v(xarr.xu29.mid)
let com29 = v(xarr.xu29.com)
let src30 = v(xarr.xu30_src)
let mid30 = v(xarr.xu30.mid)
let com30 = v(xarr.xu30.com)
let src31 = v(xarr.xu31_src)
let mid31 = v(xarr.xu31.mid)
let com31 = v(xarr.xu31.com)


* find the least Vds of each kind over the 32 units
let vds_m1 = 10
let vds_m2 = 10
let vds_sp = 10
let unit_m1 = 0
let unit_m2 = 0
let unit_sp = 0
let k = 0
while k < 32
  let src = src{$&k}
  let mid = mid{$&k}
  let com = com{$&k}
  if mid - src < vds_m1
    let vds_m1 = mid - src
    let unit_m1 = k
  end
  if com - mid < vds_m2
    let vds_m2 = com - mid
    let unit_m2 = k
  end
  if v(outp) - com < vds_sp
    let vds_sp = v(outp) - com
    let unit_sp = k
  end
  let k = k + 1
end
let vbn_op = v(vbn)
let vbc_op = v(vbc)
let vgp_op = v(ghi)
let vgn_op = v(glo)
let level_drop_mv = 1000 * (v(vdda) - vgp_op)

* A driver that settled to the wrong state fails every margin.
if vgp_op < v(vdda) - 0.3 | vgn_op > 0.1
  let vds_m1 = -1
  let vds_m2 = -1
  let vds_sp = -1
end
let vout_op = v(outp)
let m1_src = src{$&unit_m1}
let m1_mid = mid{$&unit_m1}
let m2_mid = mid{$&unit_m2}
let m2_com = com{$&unit_m2}
let sp_com = com{$&unit_sp}
let itrim_ua = 1e6 * i(vmt)
let ipre_ua = 1e6 * i(vmp)
print vout_op vbn_op vbc_op vgp_op vgn_op level_drop_mv itrim_ua ipre_ua
print unit_m1 unit_m2 unit_sp vds_m1 vds_m2 vds_sp
set vds_m1 = $&vds_m1
set vds_m2 = $&vds_m2
set vds_sp = $&vds_sp

* set the replicas to the worst units and solve again
alter vr1g dc = $&vbn_op
alter vr1s dc = $&m1_src
alter vr1d dc = $&m1_mid
alter vr2g dc = $&vbc_op
alter vr2s dc = $&m2_mid
alter vr2d dc = $&m2_com
alter vr3g dc = $&vgp_op
alter vr3s dc = $&sp_com
alter vr3d dc = $&vout_op
op

* report the margins
let vdsat_m1 = @m.xrm1.msky130_fd_pr__nfet_01v8[vdsat]
let vdsat_m2 = @m.xrm2.msky130_fd_pr__nfet_01v8[vdsat]
let vdsat_sp = @m.xrsp.msky130_fd_pr__nfet_01v8[vdsat]
let id_m1 = i(vr1s)
let id_m2 = i(vr2s)
let id_sp = i(vr3s)
print vdsat_m1 vdsat_m2 vdsat_sp id_m1 id_m2 id_sp
let margin_m1_mv = 1000 * ($vds_m1 - vdsat_m1)
let margin_m2_mv = 1000 * ($vds_m2 - vdsat_m2)
let margin_sp_mv = 1000 * ($vds_sp - vdsat_sp)
print margin_m1_mv
print margin_m2_mv
print margin_sp_mv
.endc
.end
