hatch_pwr reverse: charge drawn back out of storage through the output switches, and the switch gate at BA's falling edge

* OPERATING POINT
* Windowed 10 uW level first (WC 20 %, SEG 01, 2 MHz), then the continuous
* 40 uW level (SEG 11) at its hold frequency.
.param freq=2e6 window=0.2 cont=0 seg1=0 seg0=1
.param period={1/freq} guard={0.04/freq}
.param on_width={cont > 0.5 ? 0.5/freq-3*guard : window/freq}

* PHASES (VCTL) AND CODES (VSTORE)
Vctl vctl 0 {vdd}
Vlogic vlogic 0 {vstore}
Vba ba_src 0 pulse(0 {vdd} {guard} 1n 1n {period/2-guard-1n} {period})
Vbb bb_src 0 pulse(0 {vdd} {period/2+guard} 1n 1n {period/2-guard-1n} {period})
Vga ga_src 0 pulse({vdd} 0 {2*guard} 1n 1n {on_width-1n} {period})
Vgb gb_src 0 pulse({vdd} 0 {period/2+2*guard} 1n 1n {on_width-1n} {period})
Vs1 seg1_src 0 {seg1*vstore}
Vs0 seg0_src 0 {seg0*vstore}
Vpd pd_src 0 0
Xbba ba ba_src vctl 0 sg13g2_buf_1
Xbbb bb bb_src vctl 0 sg13g2_buf_1
Xbga ga_n ga_src vctl 0 sg13g2_buf_1
Xbgb gb_n gb_src vctl 0 sg13g2_buf_1
Xbs1 seg1 seg1_src vlogic 0 sg13g2_buf_1
Xbs0 seg0 seg0_src vlogic 0 sg13g2_buf_1
Xbpd pd pd_src vlogic 0 sg13g2_buf_1

* INPUT AND STORAGE
* Input held at the pair through a 20 ohm harness; storage is a source, read by Vms.
Vsrc src 0 {vdd}
Rharness src vin 20
Xcin vin 0 cap_cmim w=816.5u l=816.5u
VSTORE vst 0 {vstore}
Vms vst_dut vst 0
* Plates, boost nodes and wells start near their periodic values, so the
* operating point of the floating nodes converges.
.ic v(vin)={vdd} v(xdut.ta)={vdd} v(xdut.tb)={vdd} v(xdut.boost_a)={vdd} v(xdut.boost_b)={vdd}
+ v(xdut.well_a)={vstore} v(xdut.well_b)={vstore}
.csparam half={vdd/2} pair={vdd} storage={vstore}

* DEVICE
Xdut vin vst_dut 0 pd ba bb ga_n gb_n seg1 seg0 hatch_pwr

.control
save v(ba) v(vst_dut) vms#branch v(xdut.ta) v(xdut.tb) v(xdut.gate_a0) v(xdut.gate_a1) v(xdut.well_a)
save @n.xdut.xoa0.nsg13_lv_pmos[ids] @n.xdut.xoa1.nsg13_lv_pmos[ids]
save @n.xdut.xob0.nsg13_lv_pmos[ids] @n.xdut.xob1.nsg13_lv_pmos[ids]
set p_half = $&half
set p_pair = $&pair
set p_storage = $&storage

* WINDOWED LEVEL
* Reverse charge is the output switches' channel current from VSTORE back to
* the top plates. The model prints the channel current unsigned, so its
* direction is taken from the sign of the top plate against VSTORE. The pin
* charge also holds the gate drive and shifters that the stage draws from
* storage. The gate margin is the switched segment's gate
* minus the higher of its top plate and VSTORE, least over a guard from BA's
* falling edge.
let f = 2e6
let period = 1/f
let guard = 0.04/f
let tstop = 10*period
let tstep = period/400
* Steps capped at 0.5 ns: longer ones stall inside the kit buffer that drives BA.
tran $&tstep $&tstop 0 0.5n
let ta = tstop - 4*period
let tb = tstop - 2*period
let ida = @n.xdut.xoa0.nsg13_lv_pmos[ids] + @n.xdut.xoa1.nsg13_lv_pmos[ids]
let idb = @n.xdut.xob0.nsg13_lv_pmos[ids] + @n.xdut.xob1.nsg13_lv_pmos[ids]
let dva = v(xdut.ta) - v(vst_dut)
let dvb = v(xdut.tb) - v(vst_dut)
let ifwd = ida*(abs(dva) + dva)/(2*abs(dva) + 1e-9) + idb*(abs(dvb) + dvb)/(2*abs(dvb) + 1e-9)
let irev = ida*(abs(dva) - dva)/(2*abs(dva) + 1e-9) + idb*(abs(dvb) - dvb)/(2*abs(dvb) + 1e-9)
let ipin = vms#branch
let ipin_rev = (abs(ipin) - ipin)/2
meas tran qrev_w integ irev from=$&ta to=$&tstop
meas tran qfwd_w integ ifwd from=$&ta to=$&tstop
meas tran qpin_w integ ipin_rev from=$&ta to=$&tstop
let top_high = (v(xdut.ta) + v(vst_dut) + abs(v(xdut.ta) - v(vst_dut)))/2
let margin0 = v(xdut.gate_a0) - v(vst_dut)
let over0 = v(xdut.gate_a0) - top_high
meas tran tfall_w when v(ba)=$p_half fall=1 td=$&tb
let tg = tfall_w + guard
meas tran gm_w min margin0 from=$&tfall_w to=$&tg
meas tran go_w min over0 from=$&tfall_w to=$&tg
meas tran well_min_w min v(xdut.well_a) from=$&ta to=$&tstop
set r_rev_w = $&qrev_w
set r_fwd_w = $&qfwd_w
set r_pin_w = $&qpin_w
set r_gm_w = $&gm_w
set r_go_w = $&go_w
set r_wm_w = $&well_min_w

* CONTINUOUS LEVEL
let f = 40e-6 / pair / (2 * 50e-12 * (2 * pair - storage))
set r_f40 = $&f
alterparam freq=$r_f40
alterparam cont=1
alterparam seg1=1
reset
* The device saves do not survive the reset.
save v(ba) v(vst_dut) vms#branch v(xdut.ta) v(xdut.tb) v(xdut.gate_a0) v(xdut.gate_a1) v(xdut.well_a)
save @n.xdut.xoa0.nsg13_lv_pmos[ids] @n.xdut.xoa1.nsg13_lv_pmos[ids]
save @n.xdut.xob0.nsg13_lv_pmos[ids] @n.xdut.xob1.nsg13_lv_pmos[ids]
let period = 1/f
let guard = 0.04/f
let tstop = 16*period
let tstep = period/400
tran $&tstep $&tstop 0 0.5n
let ta = tstop - 8*period
let tb = tstop - 2*period
let ida = @n.xdut.xoa0.nsg13_lv_pmos[ids] + @n.xdut.xoa1.nsg13_lv_pmos[ids]
let idb = @n.xdut.xob0.nsg13_lv_pmos[ids] + @n.xdut.xob1.nsg13_lv_pmos[ids]
let dva = v(xdut.ta) - v(vst_dut)
let dvb = v(xdut.tb) - v(vst_dut)
let ifwd = ida*(abs(dva) + dva)/(2*abs(dva) + 1e-9) + idb*(abs(dvb) + dvb)/(2*abs(dvb) + 1e-9)
let irev = ida*(abs(dva) - dva)/(2*abs(dva) + 1e-9) + idb*(abs(dvb) - dvb)/(2*abs(dvb) + 1e-9)
let ipin = vms#branch
let ipin_rev = (abs(ipin) - ipin)/2
meas tran qrev_c integ irev from=$&ta to=$&tstop
meas tran qfwd_c integ ifwd from=$&ta to=$&tstop
meas tran qpin_c integ ipin_rev from=$&ta to=$&tstop
let top_high = (v(xdut.ta) + v(vst_dut) + abs(v(xdut.ta) - v(vst_dut)))/2
let margin0 = v(xdut.gate_a0) - v(vst_dut)
let margin1 = v(xdut.gate_a1) - v(vst_dut)
let over1 = v(xdut.gate_a1) - top_high
meas tran tfall_c when v(ba)=$p_half fall=1 td=$&tb
let tg = tfall_c + guard
meas tran gm0_c min margin0 from=$&tfall_c to=$&tg
meas tran gm1_c min margin1 from=$&tfall_c to=$&tg
meas tran go_c min over1 from=$&tfall_c to=$&tg
meas tran well_min_c min v(xdut.well_a) from=$&ta to=$&tstop

* FIGURES
let rev_win_pct = 100 * $r_rev_w / $r_fwd_w
let rev_cont_pct = 100 * qrev_c / qfwd_c
let rev_pin_win_pct = 100 * $r_pin_w / $r_fwd_w
let rev_pin_cont_pct = 100 * qpin_c / qfwd_c
let rev_pct = rev_win_pct
if rev_cont_pct > rev_pct
  let rev_pct = rev_cont_pct
end
let q_fwd_win_pc = 1e12 * $r_fwd_w / 4
let q_rev_win_pc = 1e12 * $r_rev_w / 4
let q_fwd_cont_pc = 1e12 * qfwd_c / 8
let q_rev_cont_pc = 1e12 * qrev_c / 8
let gate_margin_mv = 1000 * $r_gm_w
if gm0_c < $r_gm_w
  let gate_margin_mv = 1000 * gm0_c
end
if 1000 * gm1_c < gate_margin_mv
  let gate_margin_mv = 1000 * gm1_c
end
let gate_over_top_mv = 1000 * $r_go_w
if go_c < $r_go_w
  let gate_over_top_mv = 1000 * go_c
end
let rail_drop_win_mv = 1000 * ($p_storage - $r_wm_w)
let rail_drop_cont_mv = 1000 * ($p_storage - well_min_c)
let f_cont_mhz = $r_f40 / 1e6
print rev_pct rev_win_pct rev_cont_pct rev_pin_win_pct rev_pin_cont_pct
print q_fwd_win_pc q_rev_win_pc q_fwd_cont_pc q_rev_cont_pc f_cont_mhz
print gate_margin_mv gate_over_top_mv rail_drop_win_mv rail_drop_cont_mv
.endc

.end
