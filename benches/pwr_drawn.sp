hatch_pwr drawn: plate and gate energy per clock cycle with no net transfer

* OPERATING POINT
* VIN = VSTORE/2, where no net charge moves, so the energy drawn is the plate
* and gate term alone: the 10 uW level (WC 20 %, SEG 01) at 2 MHz. Its wiring
* capacitance comes from the layout, so the figure moves with the drawing.
.param freq=2e6 window=0.2
.param period={1/freq} guard={0.04/freq}

* PHASES (VCTL) AND CODES (VSTORE) THROUGH KIT BUFFERS
Vctl vctl 0 {vstore/2}
Vlogic vlogic 0 {vstore}
Vba ba_src 0 pulse(0 {vstore/2} {guard} 1n 1n {period/2-guard-1n} {period})
Vbb bb_src 0 pulse(0 {vstore/2} {period/2+guard} 1n 1n {period/2-guard-1n} {period})
Vga ga_src 0 pulse({vstore/2} 0 {2*guard} 1n 1n {window/freq-1n} {period})
Vgb gb_src 0 pulse({vstore/2} 0 {period/2+2*guard} 1n 1n {window/freq-1n} {period})
Vs1 seg1_src 0 0
Vs0 seg0_src 0 {vstore}
Vpd pd_src 0 0
Xbba ba ba_src vctl 0 sg13g2_buf_1
Xbbb bb bb_src vctl 0 sg13g2_buf_1
Xbga ga_n ga_src vctl 0 sg13g2_buf_1
Xbgb gb_n gb_src vctl 0 sg13g2_buf_1
Xbs1 seg1 seg1_src vlogic 0 sg13g2_buf_1
Xbs0 seg0 seg0_src vlogic 0 sg13g2_buf_1
Xbpd pd pd_src vlogic 0 sg13g2_buf_1

* SOURCE AND STORAGE
Vsrc src 0 {vstore/2}
Rsrc src vin 10
Xcin vin 0 cap_cmim w=816.5u l=816.5u
Vmi vin vin_dut 0
Xcst vst 0 cap_cmim w=1155u l=1155u
Vms vst vst_dut 0
* Top plates, boost nodes and wells start near their periodic values
.ic v(vin)={vstore/2} v(vst)={vstore} v(xdut.ta)={vstore/2} v(xdut.tb)={vstore/2}
+ v(xdut.boost_a)={vstore/2} v(xdut.boost_b)={vstore/2} v(xdut.well_a)={vstore} v(xdut.well_b)={vstore}

* DEVICE
Xdut vin_dut vst_dut 0 pd ba bb ga_n gb_n seg1 seg0 hatch_pwr

.control
save v(vin) v(vst) vmi#branch vms#branch
let period = 1/2e6
let tstop = 10*period
let tstep = period/200
* Steps of at most 0.5 ns: longer ones stalled on a buffer's inner node at
* slow, and moved the figure by half a percent where they ran
let tmax = 0.5e-9
tran $&tstep $&tstop 0 $&tmax

* ENERGY OVER THE LAST 4 PERIODS
* A run that stops short prints no figure.
let tend = time[length(time)-1]
if tend < tstop*0.9999
  echo "transient stopped at $&tend s of $&tstop s: no figures"
else
  let ta = tstop - 4*period
  let p_vin = v(vin)*vmi#branch
  let p_vst = v(vst)*vms#branch
  meas tran e_vin integ p_vin from=$&ta to=$&tstop
  meas tran e_vst integ p_vst from=$&ta to=$&tstop
  let e_cycle_pj = (e_vin + e_vst)/4*1e12
  let e_vin_pj = e_vin/4*1e12
  let e_vstore_pj = e_vst/4*1e12
  let p_2mhz_nw = e_cycle_pj*1e-12*2e6*1e9
  print e_cycle_pj e_vin_pj e_vstore_pj p_2mhz_nw
end
.endc

.end
