* Full-scale headroom
.include ../spice/unit_array.sp
.include ../spice/bias_mirror.sp
.include ../spice/output_load.sp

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

* driver levels at full-scale code, every unit on outp
RGHI vddd ghi 200
RGLO glo 0 200

XARR vdda 0 vbn vbc outp outn cal ref ghi ghi ghi ghi ghi ghi ghi ghi ghi ghi ghi ghi ghi ghi ghi
+ ghi ghi ghi ghi ghi ghi ghi ghi ghi ghi ghi ghi ghi ghi ghi ghi ghi glo glo glo glo glo glo glo
+ glo glo glo glo glo glo glo glo glo glo glo glo glo glo glo glo glo glo glo glo glo glo glo glo
+ glo glo glo glo glo glo glo glo glo glo glo glo glo glo glo glo glo glo glo glo glo glo glo glo
+ glo glo glo glo glo glo glo glo glo glo ghi glo unit_array
XBIAS vdda 0 ibias vbn vbc itrim ipre bias_mirror
XLOAD vdda 0 outp outn output_load

* sense loads of the preamplifier on cal and ref
XRCAL vdda cal 0 sky130_fd_pr__res_high_po w=1.41 l=85.6
XRREF vdda ref 0 sky130_fd_pr__res_high_po w=1.41 l=85.6

* trim and preamplifier bias diodes
VMT itrim itrim_diode 0
VMP ipre ipre_diode 0
XMDT itrim_diode itrim_diode 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDP ipre_diode ipre_diode 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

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
XRM2 r2d r2g r2s 0 sky130_fd_pr__nfet_01v8 w=8 l=0.18 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
VR3G r3g 0 0
VR3D r3d 0 0
VR3S r3s 0 0
XRSP r3d r3g r3s 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
op

* find the least Vds of each kind over the 32 units
let vds_m1 = 10
let vds_m2 = 10
let vds_sp = 10
let unit_m1 = 0
let unit_m2 = 0
let unit_sp = 0
let k = 0
while k < 32
  let src = v(xarr.xu{$&k}.src)
  let mid = v(xarr.xu{$&k}.mid)
  let com = v(xarr.xu{$&k}.com)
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
let vout_op = v(outp)
let m1_src = v(xarr.xu{$&unit_m1}.src)
let m1_mid = v(xarr.xu{$&unit_m1}.mid)
let m2_mid = v(xarr.xu{$&unit_m2}.mid)
let m2_com = v(xarr.xu{$&unit_m2}.com)
let sp_com = v(xarr.xu{$&unit_sp}.com)
let itrim_ua = 1e6 * i(vmt)
let ipre_ua = 1e6 * i(vmp)
print vout_op vbn_op vbc_op itrim_ua ipre_ua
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
