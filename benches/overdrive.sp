hatch_pwr overdrive: VIN-side gate drive, recharge shortfall and current drive

* OPERATING POINT
* drive = 1.5 offers 1.5x the power at the level's top useful frequency; the
* stage then holds VIN only if it can draw 1.5x the current that P needs.
.param p_avail=10u freq=2e6 window=0.2 cont=0 seg1=0 seg0=1 drive=1
.param period={1/freq} guard={0.04/freq}
.param on_width={cont > 0.5 ? 0.5/freq-3*guard : window/freq}
.param rsrc={vdd*vdd/(drive*p_avail)}
.param rload={vstore*vstore/(0.85*drive*p_avail)}

* PHASES (VCTL) AND CODES (VSTORE)
* VCTL runs at VIN; the code and power-down buffers have their own storage-level
* supply, so the stage's meters see the stage alone.
Vctl vctl 0 {vdd}
Vlogic vlogic 0 {vstore}
Vba ba_src 0 pulse(0 {vdd} {guard} 1n 1n {period/2-guard-1n} {period})
Vbb bb_src 0 pulse(0 {vdd} {period/2+guard} 1n 1n {period/2-guard-1n} {period})
Vga ga_src 0 pulse({vdd} 0 {2*guard} 1n 1n {on_width-1n} {period})
Vgb gb_src 0 pulse({vdd} 0 {period/2+2*guard} 1n 1n {on_width-1n} {period})
Vs1 seg1_src 0 {seg1*vstore}
Vs0 seg0_src 0 {seg0*vstore}
Xbba ba ba_src vctl 0 sg13g2_buf_1
Xbbb bb bb_src vctl 0 sg13g2_buf_1
Xbga ga_n ga_src vctl 0 sg13g2_buf_1
Xbgb gb_n gb_src vctl 0 sg13g2_buf_1
Xbs1 seg1 seg1_src vlogic 0 sg13g2_buf_1
Xbs0 seg0 seg0_src vlogic 0 sg13g2_buf_1
* Power-down at the operating point, released before the first phase edge
Vpd pd_src 0 pwl(0 {vstore} 10n {vstore} 12n 0)
Xbpd pd pd_src vlogic 0 sg13g2_buf_1

* SOURCE AND STORAGE
Vvoc voc 0 {2*vdd}
Rsrc voc vin {rsrc}
Xcin vin 0 cap_cmim w=816.5u l=816.5u
Vmi vin vin_dut 0
Xcst vst 0 cap_cmim w=1155u l=1155u
Rload vst 0 {rload}
* Cold start: the stage starts parked in power-down, boost nodes at VSS, and
* builds up after release; only the source and storage banks start at the pair.
.ic v(vin)={vdd} v(vst)={vstore}
.csparam pair={vdd} half={vstore/2} storage={vstore}

* DEVICE
Xdut vin_dut vst 0 pd ba bb ga_n gb_n seg1 seg0 hatch_pwr

.control
* steps capped at 0.5 ns: at fast, longer steps stall inside the kit buffer that drives BA
save v(vin) v(vst) vmi#branch v(ba) v(bb) v(xdut.ta) v(xdut.tb) v(xdut.pa) v(xdut.pb) v(xdut.boost_a) v(xdut.boost_b) v(xdut.pus_a) v(xdut.pus_b) v(xdut.pul_a) v(xdut.pul_b)
set p_pair = $&pair
set p_half = $&half
set p_storage = $&storage

* 10 UW LEVEL, 2 MHZ
* Gate drive is read from T/8 after the other phase's pin rises to the end of
* the conduction phase, after the boost edge.
let f = 2e6
let period = 1/f
let guard = 0.04/f
let tstop = 20*period
let tstep = period/100
tran $&tstep $&tstop 0 0.5n
let t0 = tstop - period
let ta = tstop - 4*period
let half_swing = $p_pair / 2
meas tran ba_rise when v(ba)=$&half_swing rise=last
meas tran bb_rise when v(bb)=$&half_swing rise=last
let tbh = ba_rise + period/8
let tbe = t0 + period/2
let tah = bb_rise + period/8
let tae = tstop - 0.2n
let vgs_ina = v(xdut.boost_b) - v(xdut.ta)
let vgs_inb = v(xdut.boost_a) - v(xdut.tb)
let vsg_pua = v(vin) - v(xdut.pus_a)
let vsg_pub = v(vin) - v(xdut.pus_b)
meas tran g10a min vgs_ina from=$&tah to=$&tae
meas tran g10b min vgs_inb from=$&tbh to=$&tbe
meas tran u10a min vsg_pua from=$&tbh to=$&tbe
meas tran u10b min vsg_pub from=$&tah to=$&tae
let short_ta = v(vin) - v(xdut.ta)
let short_tb = v(vin) - v(xdut.tb)
let short_pa = v(vin) - v(xdut.pa)
let short_pb = v(vin) - v(xdut.pb)
meas tran ta10 find short_ta at=$&tae
meas tran tb10 find short_tb at=$&tbe
meas tran pa10 find short_pa at=$&tbe
meas tran pb10 find short_pb at=$&tae
meas tran vin10 avg v(vin) from=$&ta to=$&tstop
meas tran iin10 avg vmi#branch from=$&ta to=$&tstop
meas tran vst10a find v(vst) at=$&ta
meas tran vst10b find v(vst) at=$&tae
set r_g10a = $&g10a
set r_g10b = $&g10b
set r_u10a = $&u10a
set r_u10b = $&u10b
set r_ta10 = $&ta10
set r_tb10 = $&tb10
set r_pa10 = $&pa10
set r_pb10 = $&pb10
set r_vin10 = $&vin10
set r_iin10 = $&iin10
let drift10 = vst10b - vst10a
set r_drift10 = $&drift10

* 10 UW LEVEL, 3.5 MHZ AT 1.5X POWER
alterparam freq=3.5e6
alterparam drive=1.5
reset
let f = 3.5e6
let period = 1/f
let tstop = 24*period
let tstep = period/100
tran $&tstep $&tstop 0 0.5n
let ta = tstop - 4*period
meas tran vind10 avg v(vin) from=$&ta to=$&tstop
meas tran iind10 avg vmi#branch from=$&ta to=$&tstop
set r_vind10 = $&vind10
set r_iind10 = $&iind10

* 40 UW LEVEL, HOLD FREQUENCY, CONTINUOUS, FULL SWITCH
let f = 40e-6 / pair / (2 * 50e-12 * (2 * pair - storage))
set r_f40 = $&f
alterparam freq=$r_f40
alterparam drive=1
alterparam p_avail=40u
alterparam cont=1
alterparam seg1=1
reset
let f = $r_f40
let period = 1/f
let guard = 0.04/f
let tstop = 40*period
let tstep = period/100
tran $&tstep $&tstop 0 0.5n
let t0 = tstop - period
let ta = tstop - 8*period
let half_swing = $p_pair / 2
meas tran ba_rise when v(ba)=$&half_swing rise=last
meas tran bb_rise when v(bb)=$&half_swing rise=last
let tbh = ba_rise + period/8
let tbe = t0 + period/2
let tah = bb_rise + period/8
let tae = tstop - 0.5n
let vgs_ina = v(xdut.boost_b) - v(xdut.ta)
let vgs_inb = v(xdut.boost_a) - v(xdut.tb)
let vsg_pua = v(vin) - v(xdut.pul_a)
let vsg_pub = v(vin) - v(xdut.pul_b)
meas tran g40a min vgs_ina from=$&tah to=$&tae
meas tran g40b min vgs_inb from=$&tbh to=$&tbe
meas tran u40a min vsg_pua from=$&tbh to=$&tbe
meas tran u40b min vsg_pub from=$&tah to=$&tae
let short_ta = v(vin) - v(xdut.ta)
let short_tb = v(vin) - v(xdut.tb)
let short_pa = v(vin) - v(xdut.pa)
let short_pb = v(vin) - v(xdut.pb)
meas tran ta40 find short_ta at=$&tae
meas tran tb40 find short_tb at=$&tbe
meas tran pa40 find short_pa at=$&tbe
meas tran pb40 find short_pb at=$&tae
meas tran vin40 avg v(vin) from=$&ta to=$&tstop
meas tran iin40 avg vmi#branch from=$&ta to=$&tstop
set r_g40a = $&g40a
set r_g40b = $&g40b
set r_u40a = $&u40a
set r_u40b = $&u40b
set r_ta40 = $&ta40
set r_tb40 = $&tb40
set r_pa40 = $&pa40
set r_pb40 = $&pb40
set r_vin40 = $&vin40
set r_iin40 = $&iin40

* 40 UW LEVEL, 10 MHZ AT 1.5X POWER
alterparam freq=10e6
alterparam drive=1.5
reset
let f = 10e6
let period = 1/f
let tstop = 40*period
let tstep = period/100
tran $&tstep $&tstop 0 0.5n
let ta = tstop - 8*period
meas tran vind40 avg v(vin) from=$&ta to=$&tstop
meas tran iind40 avg vmi#branch from=$&ta to=$&tstop
set r_vind40 = $&vind40
set r_iind40 = $&iind40

* FIGURES
* Drive ratio: current at the pair over the current P needs at the pair. The
* draw is scaled to the pair by the doubler's headroom law I ~ (VIN - VSTORE/2).
let pair = $p_pair
let half = $p_half
let drive10_ratio = $r_iind10 / (10e-6 / pair) * (pair - half) / ($r_vind10 - half)
let drive40_ratio = $r_iind40 / (40e-6 / pair) * (pair - half) / ($r_vind40 - half)
let drive_ratio = drive10_ratio
if drive40_ratio < drive_ratio
  let drive_ratio = drive40_ratio
end
* Least of each group; compose is not used, since it reads a list with
* negative values as one expression.
let gate = vector(4)
let gate[0] = $r_g10a
let gate[1] = $r_g10b
let gate[2] = $r_g40a
let gate[3] = $r_g40b
let pullup = vector(4)
let pullup[0] = $r_u10a
let pullup[1] = $r_u10b
let pullup[2] = $r_u40a
let pullup[3] = $r_u40b
let top10 = vector(2)
let top10[0] = $r_ta10
let top10[1] = $r_tb10
let bottom10 = vector(2)
let bottom10[0] = $r_pa10
let bottom10[1] = $r_pb10
let top40 = vector(2)
let top40[0] = $r_ta40
let top40[1] = $r_tb40
let bottom40 = vector(2)
let bottom40[0] = $r_pa40
let bottom40[1] = $r_pb40
let vgs_min_mv = 1000 * vecmin(gate)
let vsg_pullup_min_mv = 1000 * vecmin(pullup)
let top_short10_mv = 1000 * vecmax(top10)
let bottom_short10_mv = 1000 * vecmax(bottom10)
let top_short40_mv = 1000 * vecmax(top40)
let bottom_short40_mv = 1000 * vecmax(bottom40)
let shorts = vector(4)
let shorts[0] = top_short10_mv
let shorts[1] = bottom_short10_mv
let shorts[2] = top_short40_mv
let shorts[3] = bottom_short40_mv
let shortfall_mv = vecmax(shorts)
let vin10_mv = 1000 * $r_vin10
let vin40_mv = 1000 * $r_vin40
let vin_drive10_mv = 1000 * $r_vind10
let vin_drive40_mv = 1000 * $r_vind40
let iin10_ua = 1e6 * $r_iin10
let iin40_ua = 1e6 * $r_iin40
let f40_mhz = $r_f40 / 1e6
let storage_drift10_mv = 1000 * $r_drift10
print vgs_min_mv vsg_pullup_min_mv shortfall_mv
print top_short10_mv bottom_short10_mv top_short40_mv bottom_short40_mv
print drive_ratio drive10_ratio drive40_ratio
print vin10_mv vin40_mv vin_drive10_mv vin_drive40_mv iin10_ua iin40_ua f40_mhz storage_drift10_mv
.endc

.end
