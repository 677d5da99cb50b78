HATCH stress: worst voltage across any two terminals of the power stage's devices at wake from Voc

* The power stage wakes with its own clock path (bias, oscillator, clock generator and
* sensor as wired in the core) at the controller's release level 22 (FC 26, WC 11, SEG 01),
* which the controller holds for its first wait. Every other block runs between VSS and
* VCTL or VSTORE, both at most Voc, so only the power stage's devices can see more than
* the kit's 1.5 V.
.option chgtol=1e-16 klu method=trap

.param power=10u
.param rsource={vdd * vdd / power}

* HARVESTER AND INPUT CAPACITOR AT VOC
Vsource voc 0 {2 * vdd}
Rsource voc vin {rsource}
Xcin vin 0 cap_cmim w=816u l=816u ic={2 * vdd}

* STORAGE BANK AND LOAD
Xbank vstore 0 cap_cmim w=2580u l=2580u ic={vstore}
Rload vstore 0 {vstore * vstore / (0.75 * power)}

* POWER-DOWN, RELEASED AT 0.5 US
* No operating point, as in the wake bench: the run starts from the capacitors' initial
* conditions and the blocks park in power-down before release.
Vpd_drive pd_drive 0 pwl(0 {vstore} 0.5u {vstore} 0.51u 0)
Xpd_buffer pd pd_drive vstore 0 sg13g2_buf_1

* CODES OF THE RELEASE LEVEL, FROM STORAGE THROUGH 10 KOHM
Vhigh high 0 {vstore}
Rfc5 0 fc5 10k
Rfc4 high fc4 10k
Rfc3 high fc3 10k
Rfc2 0 fc2 10k
Rfc1 high fc1 10k
Rfc0 0 fc0 10k
Rwc1 high wc1 10k
Rwc0 high wc0 10k
Rseg1 0 seg1 10k
Rseg0 high seg0 10k
Racq high acq 10k

* CLOCK PATH AND SENSOR, WIRED AS IN THE CORE
Xbias vstore vin 0 pd ib_osc 0 vctl hatch_bias
Xosc vctl 0 pd ib_osc fc5 fc4 fc3 fc2 fc1 fc0 clk vsn vsp hatch_osc
Xclkgen vctl vstore 0 pd acq clk vsn vsp wc1 wc0 ba bb ga_n gb_n sck sen sclk hatch_clkgen
Xsense vctl vstore 0 vin sen sclk cmp hatch_sense
Xw_ib ib_osc 0 cparasitic c=3f
Xw_clk clk 0 cparasitic c=5f
Xw_vsn vsn 0 cparasitic c=10f
Xw_vsp vsp 0 cparasitic c=10f
Xw_ba ba 0 cparasitic c=15f
Xw_bb bb 0 cparasitic c=15f
Xw_ga ga_n 0 cparasitic c=15f
Xw_gb gb_n 0 cparasitic c=15f
Xw_sen sen 0 cparasitic c=5f
Xw_sclk sclk 0 cparasitic c=5f
Xw_cmp cmp 0 cparasitic c=5f
Xw_sck sck 0 cparasitic c=5f
Xw_vctl vctl 0 cparasitic c=30f

* DEVICE
Xdut vin vstore 0 pd ba bb ga_n gb_n seg1 seg0 hatch_pwr
.ic v(vin)={2 * vdd} v(vstore)={vstore}

.control
* every node of the power stage, with their full time points: the pushes last tens of ns
save v(vin) v(vstore) v(pd) v(ba) v(bb) v(ga_n) v(gb_n) v(seg1) v(seg0) v(xdut.aux_a) v(xdut.aux_b) v(xdut.ba_n) v(xdut.bb_n) v(xdut.boost_a) v(xdut.boost_b) v(xdut.foot) v(xdut.gate_a0) v(xdut.gate_a1) v(xdut.gate_b0) v(xdut.gate_b1) v(xdut.gon_a) v(xdut.gon_b) v(xdut.gsa_mid) v(xdut.gsb_mid) v(xdut.head) v(xdut.headp) v(xdut.launch_a) v(xdut.launch_am) v(xdut.launch_b) v(xdut.launch_bm) v(xdut.lsa_m) v(xdut.lsb_m) v(xdut.pa) v(xdut.pb) v(xdut.pd_n) v(xdut.pdg_a) v(xdut.pdg_am) v(xdut.pdg_b) v(xdut.pdg_bm) v(xdut.pdv) v(xdut.pul_a) v(xdut.pul_b) v(xdut.pus_a) v(xdut.pus_b) v(xdut.seg1_n) v(xdut.ta) v(xdut.tb) v(xdut.ua_a) v(xdut.ua_b) v(xdut.ub_a) v(xdut.ub_ab) v(xdut.ub_an) v(xdut.ub_b) v(xdut.ub_bb) v(xdut.ub_bn) v(xdut.wc_a) v(xdut.wc_b) v(xdut.well_a) v(xdut.well_b) v(xdut.wide_a) v(xdut.wide_am) v(xdut.wide_b) v(xdut.wide_bm) v(xdut.win_a) v(xdut.win_b) v(xdut.winl_a) v(xdut.winl_am) v(xdut.winl_b) v(xdut.winl_bm) v(xdut.wn_a) v(xdut.wn_b) v(xdut.wo_a) v(xdut.wo_b) v(xdut.x_a) v(xdut.x_b)
tran 2n 6.5u uic
set filetype=ascii
write wake.raw all
meas tran vin_end find v(vin) at=6.5u
meas tran vstore_end find v(vstore) at=6.5u
let vin_end_mv = 1000 * vin_end
let vstore_end_mv = 1000 * vstore_end
print vin_end_mv vstore_end_mv
.endc
.end
