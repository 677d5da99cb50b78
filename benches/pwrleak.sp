hatch_pwr pwrleak: power-down input current with VIN at open circuit, then the storage current at release

* POWER-DOWN STATE
* VCTL is cut, so every phase input reads 0; the controller holds the top
* level (SEG 11) on VSTORE. PD falls at t_release with the phases still 0,
* while VCTL rises through a header from VIN.
.param t_release=2.5u
Vpd pd_src 0 pwl(0 {vstore} {t_release} {vstore} {t_release+2n} 0)
Vs1 seg1_src 0 {vstore}
Vs0 seg0_src 0 {vstore}
Xbpd pd pd_src vst 0 sg13g2_buf_1
Xbs1 seg1 seg1_src vst 0 sg13g2_buf_1
Xbs0 seg0 seg0_src vst 0 sg13g2_buf_1

* VCTL HEADER AND PHASES
Vhg hg_src 0 pwl(0 {2*vdd} {t_release} {2*vdd} {t_release+20n} 0)
Rhg hg_src hg 20k
Xhdr vctl hg vin vin sg13_lv_pmos w=20u l=0.13u ng=4
Xclamp vctl pd 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
Xcctl vctl 0 cparasitic c=500f
Vzero zero 0 0
Xbba ba zero vctl 0 sg13g2_buf_1
Xbbb bb zero vctl 0 sg13g2_buf_1
Xbga ga_n zero vctl 0 sg13g2_buf_1
Xbgb gb_n zero vctl 0 sg13g2_buf_1

* SOURCE AND STORAGE
* 10 uW source resistance; Cin starts at Voc.
Vvoc voc 0 {2*vdd}
Rsrc voc vin {vdd*vdd/10u}
Xcin vin 0 cap_cmim w=816.5u l=816.5u
Vmi vin vin_dut 0
Xcst vst 0 cap_cmim w=1155u l=1155u
Vms vst vst_dut 0
.ic v(vin)={2*vdd} v(vst)={vstore}
.csparam t_rel={t_release}

* DEVICE
Xdut vin_dut vst_dut 0 pd ba bb ga_n gb_n seg1 seg0 hatch_pwr

.control
save v(vin) v(vst) vmi#branch vms#branch v(xdut.ta) v(xdut.tb) v(xdut.pa) v(xdut.boost_a) v(xdut.well_a) v(xdut.gate_a1) v(vctl) v(pd)
* Floating plate nodes start from the leakage balance of the operating point,
* which is where they settle.
set t_rel = $&t_rel
tran 1n 2.8u 0 1n
meas tran iin avg vmi#branch from=1u to=2u
meas tran istore avg vms#branch from=1u to=2u
meas tran vta find v(xdut.ta) at=2u
meas tran vpa find v(xdut.pa) at=2u
meas tran vboost find v(xdut.boost_a) at=2u
meas tran vwell find v(xdut.well_a) at=2u
meas tran vgate find v(xdut.gate_a1) at=2u
meas tran vin_end find v(vin) at=2u

* STORAGE CURRENT AT RELEASE
* Peak of the current between storage and the stage, either way, over the
* first 200 ns after PD falls.
let t_end = $t_rel + 200n
let istage = abs(vms#branch)
meas tran irel max istage from=$t_rel to=$&t_end
meas tran qrel integ vms#branch from=$t_rel to=$&t_end
meas tran vctl_end find v(vctl) at=$&t_end

let iin_na = abs(iin)*1e9
let istore_na = istore*1e9
let top_mv = vta*1000
let bottom_mv = vpa*1000
let boost_mv = vboost*1000
let well_mv = vwell*1000
let gate_mv = vgate*1000
let vin_mv = vin_end*1000
let i_release_ua = irel*1e6
let q_release_pc = qrel*1e12
let vctl_release_mv = vctl_end*1000
print iin_na istore_na vin_mv top_mv bottom_mv boost_mv well_mv gate_mv
print i_release_ua q_release_pc vctl_release_mv
.endc

.end
