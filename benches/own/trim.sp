* trim: mdac and pdac steps into held summing nodes
* ---------------------------------------------------------------------------------------------
* trim.sp  mdac and pdac steps
* ---------------------------------------------------------------------------------------------

.param vdd=1.8
.options num_threads=1 abstol=1e-15 reltol=1e-5

Vdd vdd 0 {vdd}
Irm vdd irm 99n

* trim codes: one source each, decoded to rail-level bits (bench only)
Vgc gc 0 8
Voc oc 0 16
Bgt0 gt0 0 V = {vdd}*(floor(v(gc)+0.5) - 2*floor(floor(v(gc)+0.5)/2))
Bgt1 gt1 0 V = {vdd}*(floor(floor(v(gc)+0.5)/2) - 2*floor(floor(v(gc)+0.5)/4))
Bgt2 gt2 0 V = {vdd}*(floor(floor(v(gc)+0.5)/4) - 2*floor(floor(v(gc)+0.5)/8))
Bgt3 gt3 0 V = {vdd}*(floor(floor(v(gc)+0.5)/8) - 2*floor(floor(v(gc)+0.5)/16))
Bot0 ot0 0 V = {vdd}*(floor(v(oc)+0.5) - 2*floor(floor(v(oc)+0.5)/2))
Bot1 ot1 0 V = {vdd}*(floor(floor(v(oc)+0.5)/2) - 2*floor(floor(v(oc)+0.5)/4))
Bot2 ot2 0 V = {vdd}*(floor(floor(v(oc)+0.5)/4) - 2*floor(floor(v(oc)+0.5)/8))
Bot3 ot3 0 V = {vdd}*(floor(floor(v(oc)+0.5)/8) - 2*floor(floor(v(oc)+0.5)/16))
Bot4 ot4 0 V = {vdd}*(floor(floor(v(oc)+0.5)/16) - 2*floor(floor(v(oc)+0.5)/32))

* summing nodes held at 0.5 V
Vim him 0 0.5
Vip hip 0 0.5
Xm vdd 0 irm gt0 gt1 gt2 gt3 him imu mdac
Xp vdd 0 imu ot0 ot1 ot2 ot3 ot4 hip pdac

.control
set num_threads=1
* --- gain code sweep, OT = 16 ---
dc vgc 0 15 1
let im = i(vim)
let im0_na = -1e9*im[0]
let im1_na = -1e9*im[1]
let im7_na = -1e9*im[7]
let im8_na = -1e9*im[8]
let im9_na = -1e9*im[9]
let im14_na = -1e9*im[14]
let im15_na = -1e9*im[15]
echo "im_gt0_na = $&im0_na"
echo "im_gt1_na = $&im1_na"
echo "im_gt7_na = $&im7_na"
echo "im_gt8_na = $&im8_na"
echo "im_gt9_na = $&im9_na"
echo "im_gt14_na = $&im14_na"
echo "im_gt15_na = $&im15_na"
* span goes as 1/IM: a step is 1 - IM(n)/IM(n+1)
let s01 = 100*(1 - im[0]/im[1])
let s78 = 100*(1 - im[7]/im[8])
let s89 = 100*(1 - im[8]/im[9])
let s1415 = 100*(1 - im[14]/im[15])
let span0 = 100*(im[8]/im[0] - 1)
let span15 = 100*(im[8]/im[15] - 1)
echo "span_step_0_1_pct = $&s01"
echo "span_step_7_8_pct = $&s78"
echo "span_step_8_9_pct = $&s89"
echo "span_step_14_15_pct = $&s1415"
echo "span_gt0_pct = $&span0"
echo "span_gt15_pct = $&span15"
* --- pedestal code sweep, GT = 8 ---
dc voc 0 31 1
let ip = i(vip)
let imo = i(vim)
let ip0_na = -1e9*ip[0]
let ip1_na = -1e9*ip[1]
let ip15_na = -1e9*ip[15]
let ip16_na = -1e9*ip[16]
let ip17_na = -1e9*ip[17]
let ip30_na = -1e9*ip[30]
let ip31_na = -1e9*ip[31]
echo "iped_ot0_na = $&ip0_na"
echo "iped_ot1_na = $&ip1_na"
echo "iped_ot15_na = $&ip15_na"
echo "iped_ot16_na = $&ip16_na"
echo "iped_ot17_na = $&ip17_na"
echo "iped_ot30_na = $&ip30_na"
echo "iped_ot31_na = $&ip31_na"
* a pedestal step in % FS: dIped/IM * (T/4) / FS = dIped/IM * 12.5 us / 17.5 us * 100
let kf = 100*12.5/17.5/imo[16]
let p01 = kf*(ip[1] - ip[0])
let p1516 = kf*(ip[16] - ip[15])
let p1617 = kf*(ip[17] - ip[16])
let p3031 = kf*(ip[31] - ip[30])
echo "ped_step_0_1_pct_fs = $&p01"
echo "ped_step_15_16_pct_fs = $&p1516"
echo "ped_step_16_17_pct_fs = $&p1617"
echo "ped_step_30_31_pct_fs = $&p3031"
let ratio = ip[16]/imo[16]
let pedus = 12.5*ratio
echo "iped_over_im = $&ratio"
echo "pedestal_model_us = $&pedus"
* leakage of the five off sets at OT = 0: Iped(0) less the 2 fixed units of the 33 on at OT = 31
let leak = -1e12*(ip[0] - 2*ip[31]/33)
let lsb = -1e12*ip[31]/33
echo "pdac_leak_pa = $&leak"
echo "pdac_lsb_pa = $&lsb"
* --- output compliance over the summing node's range 0.35 to 0.7 V, GT = 8, OT = 16 ---
alter voc dc = 16
dc vim 0.35 0.7 0.35
let i1 = i(vim)
let imflat = 100*(i1[1] - i1[0])/i1[0]
echo "im_flat_pct = $&imflat"
dc vip 0.35 0.7 0.35
let i2 = i(vip)
let ipflat = 100*(i2[1] - i2[0])/i2[0]
echo "iped_flat_pct = $&ipflat"
let vx = v(irm)[0]
echo "v_irm = $&vx"
.endc
.end
