cmp_tgmux: urf_tgmux2_1 beside sg13g2_mux2_1, delay of every data and select arc
* Both cells are extracted as signoff supplies them. Each cell and input has its own sg13g2_inv_1
* driver from one 60 ps ramp and its own supplies (VDUT_*, VDRV_*), and the output drives cload.
* Arcs are named by the cell, the switching pin and its edge, and the level of the data inputs
* that are held. benches/cmp_tgmux.py turns the 24 delays into delay_ratio.
* Delays run from the drivers' common input at 50% to the output at 50%. Our cell has no output
* buffer, so cload is charged by the pin's driver through the transmission gate, and much of that
* time passes before the pin itself reaches 50%. Timing from the pin would leave it out of ours.

.param up=1
.param cload=10f
VIN in 0 PWL(0 {(1-up)*vdd} 200p {(1-up)*vdd} 260p {up*vdd})
VHI hi 0 {vdd}

* urf_tgmux2_1, A0 switching, A1 low
VDRV_ua0l drv_ua0l 0 {vdd}
VDUT_ua0l dut_ua0l 0 {vdd}
XDRV_ua0l pin_ua0l in drv_ua0l 0 sg13g2_inv_1
XDUT_ua0l pin_ua0l 0 0 y_ua0l dut_ua0l 0 urf_tgmux2_1
CLOAD_ua0l y_ua0l 0 {cload}

* urf_tgmux2_1, A0 switching, A1 high
VDRV_ua0h drv_ua0h 0 {vdd}
VDUT_ua0h dut_ua0h 0 {vdd}
XDRV_ua0h pin_ua0h in drv_ua0h 0 sg13g2_inv_1
XDUT_ua0h pin_ua0h hi 0 y_ua0h dut_ua0h 0 urf_tgmux2_1
CLOAD_ua0h y_ua0h 0 {cload}

* urf_tgmux2_1, A1 switching, A0 low
VDRV_ua1l drv_ua1l 0 {vdd}
VDUT_ua1l dut_ua1l 0 {vdd}
XDRV_ua1l pin_ua1l in drv_ua1l 0 sg13g2_inv_1
XDUT_ua1l 0 pin_ua1l hi y_ua1l dut_ua1l 0 urf_tgmux2_1
CLOAD_ua1l y_ua1l 0 {cload}

* urf_tgmux2_1, A1 switching, A0 high
VDRV_ua1h drv_ua1h 0 {vdd}
VDUT_ua1h dut_ua1h 0 {vdd}
XDRV_ua1h pin_ua1h in drv_ua1h 0 sg13g2_inv_1
XDUT_ua1h hi pin_ua1h hi y_ua1h dut_ua1h 0 urf_tgmux2_1
CLOAD_ua1h y_ua1h 0 {cload}

* urf_tgmux2_1, S switching, A0 low A1 high
VDRV_us01 drv_us01 0 {vdd}
VDUT_us01 dut_us01 0 {vdd}
XDRV_us01 pin_us01 in drv_us01 0 sg13g2_inv_1
XDUT_us01 0 hi pin_us01 y_us01 dut_us01 0 urf_tgmux2_1
CLOAD_us01 y_us01 0 {cload}

* urf_tgmux2_1, S switching, A0 high A1 low
VDRV_us10 drv_us10 0 {vdd}
VDUT_us10 dut_us10 0 {vdd}
XDRV_us10 pin_us10 in drv_us10 0 sg13g2_inv_1
XDUT_us10 hi 0 pin_us10 y_us10 dut_us10 0 urf_tgmux2_1
CLOAD_us10 y_us10 0 {cload}

* sg13g2_mux2_1, A0 switching, A1 low
VDRV_ka0l drv_ka0l 0 {vdd}
VDUT_ka0l dut_ka0l 0 {vdd}
XDRV_ka0l pin_ka0l in drv_ka0l 0 sg13g2_inv_1
XDUT_ka0l y_ka0l pin_ka0l 0 0 dut_ka0l 0 sg13g2_mux2_1
CLOAD_ka0l y_ka0l 0 {cload}

* sg13g2_mux2_1, A0 switching, A1 high
VDRV_ka0h drv_ka0h 0 {vdd}
VDUT_ka0h dut_ka0h 0 {vdd}
XDRV_ka0h pin_ka0h in drv_ka0h 0 sg13g2_inv_1
XDUT_ka0h y_ka0h pin_ka0h hi 0 dut_ka0h 0 sg13g2_mux2_1
CLOAD_ka0h y_ka0h 0 {cload}

* sg13g2_mux2_1, A1 switching, A0 low
VDRV_ka1l drv_ka1l 0 {vdd}
VDUT_ka1l dut_ka1l 0 {vdd}
XDRV_ka1l pin_ka1l in drv_ka1l 0 sg13g2_inv_1
XDUT_ka1l y_ka1l 0 pin_ka1l hi dut_ka1l 0 sg13g2_mux2_1
CLOAD_ka1l y_ka1l 0 {cload}

* sg13g2_mux2_1, A1 switching, A0 high
VDRV_ka1h drv_ka1h 0 {vdd}
VDUT_ka1h dut_ka1h 0 {vdd}
XDRV_ka1h pin_ka1h in drv_ka1h 0 sg13g2_inv_1
XDUT_ka1h y_ka1h hi pin_ka1h hi dut_ka1h 0 sg13g2_mux2_1
CLOAD_ka1h y_ka1h 0 {cload}

* sg13g2_mux2_1, S switching, A0 low A1 high
VDRV_ks01 drv_ks01 0 {vdd}
VDUT_ks01 dut_ks01 0 {vdd}
XDRV_ks01 pin_ks01 in drv_ks01 0 sg13g2_inv_1
XDUT_ks01 y_ks01 0 hi pin_ks01 dut_ks01 0 sg13g2_mux2_1
CLOAD_ks01 y_ks01 0 {cload}

* sg13g2_mux2_1, S switching, A0 high A1 low
VDRV_ks10 drv_ks10 0 {vdd}
VDUT_ks10 dut_ks10 0 {vdd}
XDRV_ks10 pin_ks10 in drv_ks10 0 sg13g2_inv_1
XDUT_ks10 y_ks10 hi 0 pin_ks10 dut_ks10 0 sg13g2_mux2_1
CLOAD_ks10 y_ks10 0 {cload}

* The runs are 6 ns long so that the output settles with cload=300f at the slow corner
.control
set num_threads=1

* VIN rises: the pin falls
tran 1p 6n
let vh = 0.5*v(hi)[0]
meas tran urf_a0_fall_a1_low_delay trig v(in) val=$&vh rise=1 targ v(y_ua0l) val=$&vh fall=1
meas tran urf_a0_fall_a1_high_delay trig v(in) val=$&vh rise=1 targ v(y_ua0h) val=$&vh fall=1
meas tran urf_a1_fall_a0_low_delay trig v(in) val=$&vh rise=1 targ v(y_ua1l) val=$&vh fall=1
meas tran urf_a1_fall_a0_high_delay trig v(in) val=$&vh rise=1 targ v(y_ua1h) val=$&vh fall=1
meas tran urf_s_fall_a0_low_a1_high_delay trig v(in) val=$&vh rise=1 targ v(y_us01) val=$&vh fall=1
meas tran urf_s_fall_a0_high_a1_low_delay trig v(in) val=$&vh rise=1 targ v(y_us10) val=$&vh rise=1
meas tran kit_a0_fall_a1_low_delay trig v(in) val=$&vh rise=1 targ v(y_ka0l) val=$&vh fall=1
meas tran kit_a0_fall_a1_high_delay trig v(in) val=$&vh rise=1 targ v(y_ka0h) val=$&vh fall=1
meas tran kit_a1_fall_a0_low_delay trig v(in) val=$&vh rise=1 targ v(y_ka1l) val=$&vh fall=1
meas tran kit_a1_fall_a0_high_delay trig v(in) val=$&vh rise=1 targ v(y_ka1h) val=$&vh fall=1
meas tran kit_s_fall_a0_low_a1_high_delay trig v(in) val=$&vh rise=1 targ v(y_ks01) val=$&vh fall=1
meas tran kit_s_fall_a0_high_a1_low_delay trig v(in) val=$&vh rise=1 targ v(y_ks10) val=$&vh rise=1

* VIN falls: the pin rises
alterparam up=0
reset
tran 1p 6n
let vh = 0.5*v(hi)[0]
meas tran urf_a0_rise_a1_low_delay trig v(in) val=$&vh fall=1 targ v(y_ua0l) val=$&vh rise=1
meas tran urf_a0_rise_a1_high_delay trig v(in) val=$&vh fall=1 targ v(y_ua0h) val=$&vh rise=1
meas tran urf_a1_rise_a0_low_delay trig v(in) val=$&vh fall=1 targ v(y_ua1l) val=$&vh rise=1
meas tran urf_a1_rise_a0_high_delay trig v(in) val=$&vh fall=1 targ v(y_ua1h) val=$&vh rise=1
meas tran urf_s_rise_a0_low_a1_high_delay trig v(in) val=$&vh fall=1 targ v(y_us01) val=$&vh rise=1
meas tran urf_s_rise_a0_high_a1_low_delay trig v(in) val=$&vh fall=1 targ v(y_us10) val=$&vh fall=1
meas tran kit_a0_rise_a1_low_delay trig v(in) val=$&vh fall=1 targ v(y_ka0l) val=$&vh rise=1
meas tran kit_a0_rise_a1_high_delay trig v(in) val=$&vh fall=1 targ v(y_ka0h) val=$&vh rise=1
meas tran kit_a1_rise_a0_low_delay trig v(in) val=$&vh fall=1 targ v(y_ka1l) val=$&vh rise=1
meas tran kit_a1_rise_a0_high_delay trig v(in) val=$&vh fall=1 targ v(y_ka1h) val=$&vh rise=1
meas tran kit_s_rise_a0_low_a1_high_delay trig v(in) val=$&vh fall=1 targ v(y_ks01) val=$&vh rise=1
meas tran kit_s_rise_a0_high_a1_low_delay trig v(in) val=$&vh fall=1 targ v(y_ks10) val=$&vh fall=1
.endc
.end
