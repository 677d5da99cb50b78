hatch_clkgen phase truth table at the power stage's switch terminals, power-down state and control power

* NUMERICS
.option chgtol=1e-16 rshunt=1e12

* SUPPLIES
* The oscillator and clock generator run from their own VCTL source at {vdd}, and
* the clock generator's VSTORE pin from its own source, so the control path's
* power reads alone; the bias block's header is left unloaded.
VIN vin 0 {vdd}
VST vst 0 {vstore}
VCTL vctl 0 {vdd}
VSTC vstc 0 {vstore}

* SEQUENCE
* VSTORE-level sources with 10 ns edges behind 10 kohm, as the controller's drivers:
* released at 0.5 us, continuous on both segments to 2 us, window 11 on the small
* segment to 3.5 us, then power-down to the end at 4.5 us. The bias runs throughout
* (its PD tied low), as it has started before the oscillator is released.
VPD pd_in 0 pwl(0 {vstore} 0.5u {vstore} 0.51u 0 3.5u 0 3.51u {vstore})
RPD pd_in pd 10k
VWC wc_in 0 pwl(0 0 2u 0 2.01u {vstore})
RWC1 wc_in wc1 10k
RWC0 wc_in wc0 10k
VSG seg_in 0 pwl(0 {vstore} 2u {vstore} 2.01u 0)
RSG seg_in seg1 10k
VHI fhi 0 {vstore}
VLO flo 0 0

* CODES
* FC 32, about 2 MHz at typical; tracking, so SCK = CLK/16

* BLOCKS
XBIAS vst vin 0 0 ib 0 vhead hatch_bias
XOSC vctl 0 pd ib fhi flo flo flo flo flo clk vsn vsp hatch_osc
XDUT vctl vstc 0 pd flo clk vsn vsp wc1 wc0 ba bb ga_n gb_n sck sen sclk hatch_clkgen
XPWR vin vst 0 pd ba bb ga_n gb_n seg1 fhi hatch_pwr

* LOADS
* wires to the power stage, which sits beside the clock generator; the sensor on SEN, SCLK
XLBA ba 0 cparasitic c=15f
XLBB bb 0 cparasitic c=15f
XLGA ga_n 0 cparasitic c=15f
XLGB gb_n 0 cparasitic c=15f
XLSEN sen 0 cparasitic c=13f
XLSCLK sclk 0 cparasitic c=13f
XLSCK sck 0 cparasitic c=5f
XLCLK clk 0 cparasitic c=5f
XLVSP vsp 0 cparasitic c=10f
* the controller's wires on PD and the codes
XLPD pd 0 cparasitic c=10f
XLW1 wc1 0 cparasitic c=5f
XLW0 wc0 0 cparasitic c=5f
XLSG seg1 0 cparasitic c=5f

* power stage from its parked state: plates and boost nodes at VIN; prescaler latches defined
.ic v(xpwr.ta)={vdd} v(xpwr.tb)={vdd} v(xpwr.boost_a)={vdd} v(xpwr.boost_b)={vdd}
+ v(xdut.m0)=0 v(xdut.s0)=0 v(xdut.m1)=0 v(xdut.s1)=0 v(xdut.m2)=0 v(xdut.s2)=0 v(xdut.m3)=0 v(xdut.s3)=0

.save v(clk) v(sck) v(pd) v(vin) v(vst) v(vctl) v(xpwr.pa) v(xpwr.pb) i(VCTL) i(VSTC)
+ v(xpwr.gate_a0) v(xpwr.gate_a1) v(xpwr.gate_b0) v(xpwr.gate_b1)

.control
tran 10n 4.5u
let vi = 0.5 * v(vin)[0]
let vs = 0.5 * v(vst)[0]

* TRUTH TABLE AT THE TERMINALS
* a window is open while any output-switch gate of its phase is below VSTORE/2;
* it must lie inside its own plate's high time. Samples in power-down are left out, and
* the first 200 ns after release, while the power stage leaves its park state (both
* plates at VIN, every window shut).
let run = (v(pd) lt vs) * (time gt 0.7u)
let pa = v(xpwr.pa) gt vi
let pb = v(xpwr.pb) gt vi
let wa = (v(xpwr.gate_a0) lt vs) + (v(xpwr.gate_a1) lt vs)
let wb = (v(xpwr.gate_b0) lt vs) + (v(xpwr.gate_b1) lt vs)
let bad = (pa * pb + (wa gt 0) * (1 - pa) + (wb gt 0) * (1 - pb)) * run
let bad = bad gt 0
let npts = length(bad)
let starts = bad[1,npts-1] * (1 - bad[0,npts-2])
let violations = mean(starts) * length(starts) + bad[0]

* WINDOWS SEEN
* both phases must have opened windows in the run, or the count above proves nothing
let na = vecmax((wa gt 0) * run)
let nb = vecmax((wb gt 0) * run)
let windows_seen = (na gt 0) * (nb gt 0)

* CONTROL POWER
* oscillator and clock generator over the whole periods from the second CLK rise to the
* last one before power-down (continuous then window 11, FC 32), both supplies
let t_first = -1
let t_last = -1
let t_pd = -1
meas tran t_pd when v(pd) = $&vs rise=1 from=1u
let t_pd1 = t_pd - 2n
meas tran t_last when v(clk) = $&vi rise=last from=1u to=$&t_pd1
meas tran t_first when v(clk) = $&vi rise=2 from=0.5u
let ok = (t_first gt 0) * (t_last gt t_first) * (t_pd gt 0)
if ok > 0
  meas tran qc integ i(VCTL) from=$&t_first to=$&t_last
  meas tran qs integ i(VSTC) from=$&t_first to=$&t_last
  let clkhi = v(clk) gt vi
  let np = length(clkhi)
  let rises = clkhi[1,np-1] * (1 - clkhi[0,np-2])
  let tt = time[1,np-1]
  let inwin = (tt gt (t_first + 1n)) * (tt lt (t_last + 1n))
  let nper = mean(rises * inwin) * length(rises)
  let e_fj = -(qc * v(vctl)[0] + qs * v(vst)[0]) / nper * 1e15
  let f_mhz = nper / (t_last - t_first) / 1e6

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
  echo "violations = $&violations"
  echo "windows_seen = $&windows_seen"
  echo "f_mhz = $&f_mhz"
  echo "p_nw_per_mhz = $&e_fj"
  echo "pd_state_ok = $&pd_state_ok"
else
  echo "clock or power-down edges missing: no figure"
end
rusage totcputime
.endc
.end
