capwidth model trim: gain and pedestal laws of mdac and pdac
* ------------------------------------------------------------------------------------------------
* trim.sp  DAC codes at the ends of their ranges
* ------------------------------------------------------------------------------------------------

* IRM from a bench source of 99 nA, IM and IPED into nodes held at 0.5 V, static codes set by one
* swept code source each and decoded into rail-level bits by B sources (bench only). The span
* goes as 1/IM, so IM(GT) = IM(8) / (1 - gain_step (GT - 8)); Iped = unit (OT + ped_fixed).

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

vdd vdd 0 {vdd}
irm vdd irm 99n
vgc gc 0 8
voc oc 0 16
bgt0 gt0 0 v = {vdd} * (floor(v(gc) + 0.5) - 2 * floor(floor(v(gc) + 0.5) / 2))
bgt1 gt1 0 v = {vdd} * (floor(floor(v(gc) + 0.5) / 2) - 2 * floor(floor(v(gc) + 0.5) / 4))
bgt2 gt2 0 v = {vdd} * (floor(floor(v(gc) + 0.5) / 4) - 2 * floor(floor(v(gc) + 0.5) / 8))
bgt3 gt3 0 v = {vdd} * (floor(floor(v(gc) + 0.5) / 8) - 2 * floor(floor(v(gc) + 0.5) / 16))
bot0 ot0 0 v = {vdd} * (floor(v(oc) + 0.5) - 2 * floor(floor(v(oc) + 0.5) / 2))
bot1 ot1 0 v = {vdd} * (floor(floor(v(oc) + 0.5) / 2) - 2 * floor(floor(v(oc) + 0.5) / 4))
bot2 ot2 0 v = {vdd} * (floor(floor(v(oc) + 0.5) / 4) - 2 * floor(floor(v(oc) + 0.5) / 8))
bot3 ot3 0 v = {vdd} * (floor(floor(v(oc) + 0.5) / 8) - 2 * floor(floor(v(oc) + 0.5) / 16))
bot4 ot4 0 v = {vdd} * (floor(floor(v(oc) + 0.5) / 16) - 2 * floor(floor(v(oc) + 0.5) / 32))
vim him 0 0.5
vip hip 0 0.5
xm vdd 0 irm gt0 gt1 gt2 gt3 him imu mdac
xp vdd 0 imu ot0 ot1 ot2 ot3 ot4 hip pdac

.control
dc vgc 0 15 1
let im = i(vim)
let gain_step = 0.5 * ((1 - im[8] / im[0]) / (-8) + (1 - im[8] / im[15]) / 7)
let gain_step_low = (1 - im[8] / im[0]) / (-8)
let gain_step_high = (1 - im[8] / im[15]) / 7
print gain_step gain_step_low gain_step_high
dc voc 0 31 1
let ip = i(vip)
let unit = (ip[31] - ip[0]) / 31
let ped_fixed = ip[0] / unit
let ped_mid_error_pct = 100 * (ip[16] / (unit * (16 + ped_fixed)) - 1)
print ped_fixed ped_mid_error_pct
.endc
.end
