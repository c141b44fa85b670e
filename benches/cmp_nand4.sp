cmp_nand4: urf_nand4_1 beside sg13g2_nand4_1, delay and energy of every arc
* Our cell comes from signoff extract with wire resistance, the kit cells with capacitance only,
* as signoff supplies them.
*
* Each cell and input has its own sg13g2_inv_1 driver from one 60 ps ramp and its own supplies
* (VDUT_*, VDRV_*), and Y drives four sg13g2_inv_1 inputs. Energy is what the cell's and its
* driver's supplies give from the ramp to the end of the run. Arcs are named by the edge of the
* cell's input pin, and benches/cmp_nand4.py turns the 32 figures into delay_ratio and energy_ratio.
* Both transients start from the DC operating point, so the inner nodes of the stack are charged
* as in the worst case.

.param up=1
VIN in 0 PWL(0 {(1-up)*vdd} 200p {(1-up)*vdd} 260p {up*vdd})
VHI hi 0 {vdd}
VLOAD vload 0 {vdd}

* urf_nand4_1, input A switching
VDRV_ua drv_ua 0 {vdd}
VDUT_ua dut_ua 0 {vdd}
XDRV_ua pin_ua in drv_ua 0 sg13g2_inv_1
XDUT_ua pin_ua hi hi hi y_ua dut_ua 0 urf_nand4_1
XLD1_ua ld1_ua y_ua vload 0 sg13g2_inv_1
XLD2_ua ld2_ua y_ua vload 0 sg13g2_inv_1
XLD3_ua ld3_ua y_ua vload 0 sg13g2_inv_1
XLD4_ua ld4_ua y_ua vload 0 sg13g2_inv_1

* urf_nand4_1, input B switching
VDRV_ub drv_ub 0 {vdd}
VDUT_ub dut_ub 0 {vdd}
XDRV_ub pin_ub in drv_ub 0 sg13g2_inv_1
XDUT_ub hi pin_ub hi hi y_ub dut_ub 0 urf_nand4_1
XLD1_ub ld1_ub y_ub vload 0 sg13g2_inv_1
XLD2_ub ld2_ub y_ub vload 0 sg13g2_inv_1
XLD3_ub ld3_ub y_ub vload 0 sg13g2_inv_1
XLD4_ub ld4_ub y_ub vload 0 sg13g2_inv_1

* urf_nand4_1, input C switching
VDRV_uc drv_uc 0 {vdd}
VDUT_uc dut_uc 0 {vdd}
XDRV_uc pin_uc in drv_uc 0 sg13g2_inv_1
XDUT_uc hi hi pin_uc hi y_uc dut_uc 0 urf_nand4_1
XLD1_uc ld1_uc y_uc vload 0 sg13g2_inv_1
XLD2_uc ld2_uc y_uc vload 0 sg13g2_inv_1
XLD3_uc ld3_uc y_uc vload 0 sg13g2_inv_1
XLD4_uc ld4_uc y_uc vload 0 sg13g2_inv_1

* urf_nand4_1, input D switching
VDRV_ud drv_ud 0 {vdd}
VDUT_ud dut_ud 0 {vdd}
XDRV_ud pin_ud in drv_ud 0 sg13g2_inv_1
XDUT_ud hi hi hi pin_ud y_ud dut_ud 0 urf_nand4_1
XLD1_ud ld1_ud y_ud vload 0 sg13g2_inv_1
XLD2_ud ld2_ud y_ud vload 0 sg13g2_inv_1
XLD3_ud ld3_ud y_ud vload 0 sg13g2_inv_1
XLD4_ud ld4_ud y_ud vload 0 sg13g2_inv_1

* sg13g2_nand4_1, input A switching
VDRV_ka drv_ka 0 {vdd}
VDUT_ka dut_ka 0 {vdd}
XDRV_ka pin_ka in drv_ka 0 sg13g2_inv_1
XDUT_ka y_ka pin_ka hi hi hi dut_ka 0 sg13g2_nand4_1
XLD1_ka ld1_ka y_ka vload 0 sg13g2_inv_1
XLD2_ka ld2_ka y_ka vload 0 sg13g2_inv_1
XLD3_ka ld3_ka y_ka vload 0 sg13g2_inv_1
XLD4_ka ld4_ka y_ka vload 0 sg13g2_inv_1

* sg13g2_nand4_1, input B switching
VDRV_kb drv_kb 0 {vdd}
VDUT_kb dut_kb 0 {vdd}
XDRV_kb pin_kb in drv_kb 0 sg13g2_inv_1
XDUT_kb y_kb hi pin_kb hi hi dut_kb 0 sg13g2_nand4_1
XLD1_kb ld1_kb y_kb vload 0 sg13g2_inv_1
XLD2_kb ld2_kb y_kb vload 0 sg13g2_inv_1
XLD3_kb ld3_kb y_kb vload 0 sg13g2_inv_1
XLD4_kb ld4_kb y_kb vload 0 sg13g2_inv_1

* sg13g2_nand4_1, input C switching
VDRV_kc drv_kc 0 {vdd}
VDUT_kc dut_kc 0 {vdd}
XDRV_kc pin_kc in drv_kc 0 sg13g2_inv_1
XDUT_kc y_kc hi hi pin_kc hi dut_kc 0 sg13g2_nand4_1
XLD1_kc ld1_kc y_kc vload 0 sg13g2_inv_1
XLD2_kc ld2_kc y_kc vload 0 sg13g2_inv_1
XLD3_kc ld3_kc y_kc vload 0 sg13g2_inv_1
XLD4_kc ld4_kc y_kc vload 0 sg13g2_inv_1

* sg13g2_nand4_1, input D switching
VDRV_kd drv_kd 0 {vdd}
VDUT_kd dut_kd 0 {vdd}
XDRV_kd pin_kd in drv_kd 0 sg13g2_inv_1
XDUT_kd y_kd hi hi hi pin_kd dut_kd 0 sg13g2_nand4_1
XLD1_kd ld1_kd y_kd vload 0 sg13g2_inv_1
XLD2_kd ld2_kd y_kd vload 0 sg13g2_inv_1
XLD3_kd ld3_kd y_kd vload 0 sg13g2_inv_1
XLD4_kd ld4_kd y_kd vload 0 sg13g2_inv_1

.control
set num_threads=1

* VIN rises: input pin falls, Y rises
tran 1p 2.2n
let vh = 0.5*v(hi)[0]
let p_ua = -(v(dut_ua)*i(vdut_ua) + v(drv_ua)*i(vdrv_ua))
meas tran urf_a_fall_delay trig v(pin_ua) val=$&vh fall=1 targ v(y_ua) val=$&vh rise=1
meas tran urf_a_fall_energy integ p_ua from=200p to=2.2n
let p_ub = -(v(dut_ub)*i(vdut_ub) + v(drv_ub)*i(vdrv_ub))
meas tran urf_b_fall_delay trig v(pin_ub) val=$&vh fall=1 targ v(y_ub) val=$&vh rise=1
meas tran urf_b_fall_energy integ p_ub from=200p to=2.2n
let p_uc = -(v(dut_uc)*i(vdut_uc) + v(drv_uc)*i(vdrv_uc))
meas tran urf_c_fall_delay trig v(pin_uc) val=$&vh fall=1 targ v(y_uc) val=$&vh rise=1
meas tran urf_c_fall_energy integ p_uc from=200p to=2.2n
let p_ud = -(v(dut_ud)*i(vdut_ud) + v(drv_ud)*i(vdrv_ud))
meas tran urf_d_fall_delay trig v(pin_ud) val=$&vh fall=1 targ v(y_ud) val=$&vh rise=1
meas tran urf_d_fall_energy integ p_ud from=200p to=2.2n
let p_ka = -(v(dut_ka)*i(vdut_ka) + v(drv_ka)*i(vdrv_ka))
meas tran kit_a_fall_delay trig v(pin_ka) val=$&vh fall=1 targ v(y_ka) val=$&vh rise=1
meas tran kit_a_fall_energy integ p_ka from=200p to=2.2n
let p_kb = -(v(dut_kb)*i(vdut_kb) + v(drv_kb)*i(vdrv_kb))
meas tran kit_b_fall_delay trig v(pin_kb) val=$&vh fall=1 targ v(y_kb) val=$&vh rise=1
meas tran kit_b_fall_energy integ p_kb from=200p to=2.2n
let p_kc = -(v(dut_kc)*i(vdut_kc) + v(drv_kc)*i(vdrv_kc))
meas tran kit_c_fall_delay trig v(pin_kc) val=$&vh fall=1 targ v(y_kc) val=$&vh rise=1
meas tran kit_c_fall_energy integ p_kc from=200p to=2.2n
let p_kd = -(v(dut_kd)*i(vdut_kd) + v(drv_kd)*i(vdrv_kd))
meas tran kit_d_fall_delay trig v(pin_kd) val=$&vh fall=1 targ v(y_kd) val=$&vh rise=1
meas tran kit_d_fall_energy integ p_kd from=200p to=2.2n

* VIN falls: input pin rises, Y falls
alterparam up=0
reset
tran 1p 2.2n
let vh = 0.5*v(hi)[0]
let p_ua = -(v(dut_ua)*i(vdut_ua) + v(drv_ua)*i(vdrv_ua))
meas tran urf_a_rise_delay trig v(pin_ua) val=$&vh rise=1 targ v(y_ua) val=$&vh fall=1
meas tran urf_a_rise_energy integ p_ua from=200p to=2.2n
let p_ub = -(v(dut_ub)*i(vdut_ub) + v(drv_ub)*i(vdrv_ub))
meas tran urf_b_rise_delay trig v(pin_ub) val=$&vh rise=1 targ v(y_ub) val=$&vh fall=1
meas tran urf_b_rise_energy integ p_ub from=200p to=2.2n
let p_uc = -(v(dut_uc)*i(vdut_uc) + v(drv_uc)*i(vdrv_uc))
meas tran urf_c_rise_delay trig v(pin_uc) val=$&vh rise=1 targ v(y_uc) val=$&vh fall=1
meas tran urf_c_rise_energy integ p_uc from=200p to=2.2n
let p_ud = -(v(dut_ud)*i(vdut_ud) + v(drv_ud)*i(vdrv_ud))
meas tran urf_d_rise_delay trig v(pin_ud) val=$&vh rise=1 targ v(y_ud) val=$&vh fall=1
meas tran urf_d_rise_energy integ p_ud from=200p to=2.2n
let p_ka = -(v(dut_ka)*i(vdut_ka) + v(drv_ka)*i(vdrv_ka))
meas tran kit_a_rise_delay trig v(pin_ka) val=$&vh rise=1 targ v(y_ka) val=$&vh fall=1
meas tran kit_a_rise_energy integ p_ka from=200p to=2.2n
let p_kb = -(v(dut_kb)*i(vdut_kb) + v(drv_kb)*i(vdrv_kb))
meas tran kit_b_rise_delay trig v(pin_kb) val=$&vh rise=1 targ v(y_kb) val=$&vh fall=1
meas tran kit_b_rise_energy integ p_kb from=200p to=2.2n
let p_kc = -(v(dut_kc)*i(vdut_kc) + v(drv_kc)*i(vdrv_kc))
meas tran kit_c_rise_delay trig v(pin_kc) val=$&vh rise=1 targ v(y_kc) val=$&vh fall=1
meas tran kit_c_rise_energy integ p_kc from=200p to=2.2n
let p_kd = -(v(dut_kd)*i(vdut_kd) + v(drv_kd)*i(vdrv_kd))
meas tran kit_d_rise_delay trig v(pin_kd) val=$&vh rise=1 targ v(y_kd) val=$&vh fall=1
meas tran kit_d_rise_energy integ p_kd from=200p to=2.2n
.endc
.end
