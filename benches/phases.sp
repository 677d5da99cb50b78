hatch_clkgen phase truth table at the power stage's switch terminals, power-down state and control power

* NUMERICS
.option chgtol=1e-16

* SUPPLIES
* The oscillator and clock generator run from their own VCTL source at {vdd}, and
* the clock generator's VSTORE pin from its own source, so the control path's
* power reads alone; the bias block's header is left unloaded.
VIN vin 0 {vdd}
VST vst 0 {vstore}
VCTL vctl 0 {vdd}
VSTC vstc 0 {vstore}

* SEQUENCE
* Released at 0.5 us. Counts SCK rises as the controller does, with the prescaler
* at /4: continuous on the full segment, then window 11 on the small segment,
* continuous again, then power-down, four clock periods each.
VPD pd_in 0 pwl(0 {vstore} 0.5u {vstore} 0.51u 0)
XBPD pd0 pd_in vst 0 sg13g2_buf_1
XPD0N pd0_n pd0 vst 0 sg13g2_inv_1
XS0 c0 c0_n sck c0_n pd0_n vst 0 sg13g2_dfrbp_1
XS1 c1 c1_n c0_n c1_n pd0_n vst 0 sg13g2_dfrbp_1
XWC wc c1 c0 vst 0 sg13g2_nor2b_1
XSEG seg1 wc vst 0 sg13g2_inv_1
XLAST last c0 c1 vst 0 sg13g2_and2_1
XPDOR pd pd0 last vst 0 sg13g2_or2_1

* CODES
* FC 32, about 2 MHz at typical; small segment always on, large one when continuous
XHI fhi vst 0 sg13g2_tiehi
XLO flo vst 0 sg13g2_tielo

* BLOCKS
XBIAS vst vin 0 pd ib 0 vhead hatch_bias
XOSC vctl 0 pd ib fhi flo flo flo flo flo clk vsn vsp hatch_osc
XDUT vctl vstc 0 pd fhi clk vsn vsp wc wc ba bb ga_n gb_n sck sen sclk hatch_clkgen
XPWR vin vst 0 pd ba bb ga_n gb_n seg1 fhi hatch_pwr

* LOADS
* wires to the power stage, which sits beside the clock generator; the sensor on SEN, SCLK
XLBA ba 0 cparasitic c=15f
XLBB bb 0 cparasitic c=15f
XLGA ga_n 0 cparasitic c=15f
XLGB gb_n 0 cparasitic c=15f
XLSEN sen 0 cparasitic c=8f
XLSCLK sclk 0 cparasitic c=8f
XLSCK sck 0 cparasitic c=5f
XLCLK clk 0 cparasitic c=5f
XLVSP vsp 0 cparasitic c=10f

* power stage from its parked state: plates and boost nodes at VIN
.ic v(xpwr.ta)={vdd} v(xpwr.tb)={vdd} v(xpwr.boost_a)={vdd} v(xpwr.boost_b)={vdd}

.save v(clk) v(sck) v(pd) v(vin) v(vst) v(vctl) v(xpwr.pa) v(xpwr.pb) i(VCTL) i(VSTC)
+ v(xpwr.gate_a0) v(xpwr.gate_a1) v(xpwr.gate_b0) v(xpwr.gate_b1)

.control
* release, bias start, 12 periods down to 1 MHz at the slow corner, then 4 us parked
tran 5n 36u
let vi = 0.5 * v(vin)[0]
let vs = 0.5 * v(vst)[0]

* TRUTH TABLE AT THE TERMINALS
* a window is open while any output-switch gate of its phase is below VSTORE/2;
* it must lie inside its own plate's high time. Samples in power-down are left out.
let run = v(pd) lt vs
let pa = v(xpwr.pa) gt vi
let pb = v(xpwr.pb) gt vi
let wa = (v(xpwr.gate_a0) lt vs) + (v(xpwr.gate_a1) lt vs)
let wb = (v(xpwr.gate_b0) lt vs) + (v(xpwr.gate_b1) lt vs)
let bad = (pa * pb + (wa gt 0) * (1 - pa) + (wb gt 0) * (1 - pb)) * run
let bad = bad gt 0
let npts = length(bad)
let starts = bad[1,npts-1] * (1 - bad[0,npts-2])
let violations = mean(starts) * length(starts) + bad[0]
echo "violations = $&violations"

* WINDOWS SEEN
* both phases must have opened windows in the run, or the count above proves nothing
let na = vecmax((wa gt 0) * run)
let nb = vecmax((wb gt 0) * run)
let windows_seen = (na gt 0) * (nb gt 0)
echo "windows_seen = $&windows_seen"

* CONTROL POWER
* oscillator and clock generator over the eight whole periods before power-down
* (continuous then window 11, FC 32), both supplies, the wire loads included
meas tran t_pd when v(pd) = $&vs rise=1 from=1u
let t_pd1 = t_pd - 2n
meas tran t_last when v(clk) = $&vi rise=last from=1u to=$&t_pd1
meas tran t_first when v(clk) = $&vi rise=3 from=1u
meas tran qc integ i(VCTL) from=$&t_first to=$&t_last
meas tran qs integ i(VSTC) from=$&t_first to=$&t_last
* count the rises in between
let clkhi = v(clk) gt vi
let np = length(clkhi)
let rises = clkhi[1,np-1] * (1 - clkhi[0,np-2])
let tt = time[1,np-1]
let inwin = (tt gt (t_first + 1n)) * (tt lt (t_last + 1n))
let seen = rises * inwin
let nper = mean(seen) * length(seen)
let e_fj = -(qc * v(vctl)[0] + qs * v(vst)[0]) / nper * 1e15
let f_mhz = nper / (t_last - t_first) / 1e6
echo "f_mhz = $&f_mhz"
echo "p_nw_per_mhz = $&e_fj"

* POWER-DOWN STATE
* both plates at VIN, every window shut, CLK and SCK low, at the end of the run
let tl = vecmax(time)
meas tran pa_pd find v(xpwr.pa) at=$&tl
meas tran pb_pd find v(xpwr.pb) at=$&tl
meas tran ga0_pd find v(xpwr.gate_a0) at=$&tl
meas tran ga1_pd find v(xpwr.gate_a1) at=$&tl
meas tran gb0_pd find v(xpwr.gate_b0) at=$&tl
meas tran gb1_pd find v(xpwr.gate_b1) at=$&tl
meas tran sck_pd find v(sck) at=$&tl
meas tran clk_pd find v(clk) at=$&tl
let vin_hi = 0.9 * v(vin)[0]
let pd_state_ok = (pa_pd gt vin_hi) * (pb_pd gt vin_hi) * (ga0_pd gt vs) * (ga1_pd gt vs) * (gb0_pd gt vs) * (gb1_pd gt vs) * (sck_pd lt vs) * (clk_pd lt vi) * windows_seen
echo "pd_state_ok = $&pd_state_ok"
.endc
.end
