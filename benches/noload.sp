hatch_pwr noload: plate and gate energy per clock cycle with no net transfer

* OPERATING POINT
* VIN = VSTORE/2 exactly, so the phases move no net charge and all the energy
* drawn is the plate and gate term: the 10 uW level (WC 20 %, SEG 01, 2 MHz)
* and the 40 uW level (continuous, SEG 11, at its hold frequency).
.param freq=2e6 window=0.2 cont=0 seg1=0 gopen=1
.param period={1/freq} guard={0.04/freq}
.param on_width={cont > 0.5 ? 0.5/freq-3*guard : window/freq}

* PHASES (VCTL) AND CODES (VSTORE)
* VCTL runs at VIN, here VSTORE/2; the code and power-down buffers have their own storage-level
* supply, so the stage's meters see the stage alone.
Vctl vctl 0 {vstore/2}
Vlogic vlogic 0 {vstore}
Vba ba_src 0 pulse(0 {vstore/2} {guard} 1n 1n {period/2-guard-1n} {period})
Vbb bb_src 0 pulse(0 {vstore/2} {period/2+guard} 1n 1n {period/2-guard-1n} {period})
Vga ga_src 0 pulse({vstore/2} {vstore/2*(1-gopen)} {2*guard} 1n 1n {on_width-1n} {period})
Vgb gb_src 0 pulse({vstore/2} {vstore/2*(1-gopen)} {period/2+2*guard} 1n 1n {on_width-1n} {period})
Vs1 seg1_src 0 {seg1*vstore}
Vs0 seg0_src 0 {vstore}
Xbba ba ba_src vctl 0 sg13g2_buf_1
Xbbb bb bb_src vctl 0 sg13g2_buf_1
Xbga ga_n ga_src vctl 0 sg13g2_buf_1
Xbgb gb_n gb_src vctl 0 sg13g2_buf_1
Xbs1 seg1 seg1_src vlogic 0 sg13g2_buf_1
Xbs0 seg0 seg0_src vlogic 0 sg13g2_buf_1
Vpd pd_src 0 0
Xbpd pd pd_src vlogic 0 sg13g2_buf_1

* SOURCE AND STORAGE
Vsrc src 0 {vstore/2}
Rsrc src vin 10
Xcin vin 0 cap_cmim w=816.5u l=816.5u
Vmi vin vin_dut 0
Xcst vst 0 cap_cmim w=1155u l=1155u
Vms vst vst_dut 0
* Plates, boost nodes and wells start near their periodic values, so the
* operating point of the floating nodes converges.
.csparam pair={vdd} storage={vstore}
.ic v(vin)={vstore/2} v(vst)={vstore} v(xdut.ta)={vstore/2} v(xdut.tb)={vstore/2} v(xdut.boost_a)={vstore/2}
+ v(xdut.boost_b)={vstore/2} v(xdut.well_a)={vstore} v(xdut.well_b)={vstore}

* DEVICE
Xref vst 0 cap_cmim w=64.5u l=64.5u
Xdut vin_dut vst_dut 0 pd ba bb ga_n gb_n seg1 seg0 hatch_pwr

.control
* steps capped at 0.5 ns: at fast, longer steps stall inside the kit buffer that drives BA
save v(vin) v(vst) vmi#branch vms#branch v(xdut.ta) v(xdut.pa)
let f = 2e6
let period = 1/f
let guard = 0.04/f
let tstop = 10*period
let tstep = period/200
tran $&tstep $&tstop 0 0.5n

* ENERGY OVER THE LAST 4 PERIODS
let ta = tstop - 4*period
let p_vin = v(vin)*vmi#branch
let p_vst = v(vst)*vms#branch
meas tran e_vin integ p_vin from=$&ta to=$&tstop
meas tran e_vst integ p_vst from=$&ta to=$&tstop
let e_cycle_pj = (e_vin + e_vst)/4*1e12
let e_vin_pj = e_vin/4*1e12
let e_vstore_pj = e_vst/4*1e12

* FLYING CAPACITANCE
* From a reference unit across the storage bank, so the figure reads the same on every view.
let cfly = 4*@c.xref.c1[capacitance]
let cfly_pf = cfly*1e12
set r_e10 = $&e_cycle_pj
set r_ev10 = $&e_vin_pj
set r_es10 = $&e_vstore_pj
set r_cfly = $&cfly_pf

* TOP PLATE BY CHARGE SHARING
* Windows held shut, so with both switches of phase A off the push edge moves
* TA by dPA x C_fly/(C_fly + C_top). Read once both plates have settled, just
* before BA falls, whatever the drivers' delay at the corner.
alterparam gopen=0
reset
save v(xdut.ta) v(xdut.pa)
let tstop = 4*period
tran $&tstep $&tstop 0 0.5n
let t0 = tstop - period
let tpre = t0 + guard - 1n
let tpost = t0 + period/2 - 1n
meas tran pa_pre find v(xdut.pa) at=$&tpre
meas tran pa_post find v(xdut.pa) at=$&tpost
meas tran ta_pre find v(xdut.ta) at=$&tpre
meas tran ta_post find v(xdut.ta) at=$&tpost
let top_pct = 100*((pa_post - pa_pre)/(ta_post - ta_pre) - 1)
set r_top = $&top_pct
alterparam gopen=1

* CONTINUOUS, FULL SEGMENT, AT THE 40 UW HOLD FREQUENCY
let f40 = 40e-6 / $&pair / (2 * 50e-12 * (2 * $&pair - $&storage))
set r_f40 = $&f40
alterparam freq=$r_f40
alterparam cont=1
alterparam seg1=1
reset
let period = 1/$r_f40
let tstop = 16*period
let tstep = period/200
tran $&tstep $&tstop 0 0.5n
let ta = tstop - 8*period
let p_vin = v(vin)*vmi#branch
let p_vst = v(vst)*vms#branch
meas tran e_vin integ p_vin from=$&ta to=$&tstop
meas tran e_vst integ p_vst from=$&ta to=$&tstop
let e_cycle_full_pj = (e_vin + e_vst)/8*1e12
let f40 = $r_f40
let p_40u_nw = e_cycle_full_pj*1e-12*f40*1e9
let f40_mhz = f40/1e6

let e_cycle_pj = $r_e10
let e_vin_pj = $r_ev10
let e_vstore_pj = $r_es10
let top_pct = $r_top
let cfly_pf = $r_cfly
let p_2mhz_nw = e_cycle_pj*1e-12*2e6*1e9
print e_cycle_pj e_vin_pj e_vstore_pj p_2mhz_nw
print e_cycle_full_pj f40_mhz p_40u_nw
print top_pct cfly_pf
.endc

.end
