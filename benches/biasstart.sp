hatch_bias start-up from power-down release and from a supply ramp, control-supply header

* DESIGN
.param ib_design = 20n
* Three copies: a reference released early, one released from power-down at 30 us, one
* whose storage supply ramps from 0 at 30 us with PD low. The reference gives the settled
* current; a copy stuck at zero then reads no value. The released copy's input sits at Voc
* through power-down and falls to the pair in 5 us, as the pump loads it after release.
.param t_release = 30u
.param t_ramp = 10u

* SUPPLIES
VDD vdd 0 {vstore}
VRAMP vramp 0 pwl(0 0 {t_release} 0 {t_release+t_ramp} {vstore})
VINREF vinref 0 {vdd}
VINPD vinpd 0 pwl(0 {2*vdd} {t_release} {2*vdd} {t_release+5u} {vdd})
VINRAMP vinramp 0 {vdd}

* POWER-DOWN DRIVE
VPDREF pdref_in 0 pwl(0 {vstore} 1u {vstore} 1.01u 0)
XBREF pdref pdref_in vdd 0 sg13g2_buf_1
VPD pd_in 0 pwl(0 {vstore} {t_release} {vstore} {t_release+10n} 0)
XBPD pd pd_in vdd 0 sg13g2_buf_1
XBRAMP pdramp 0 vramp 0 sg13g2_buf_1

* BIAS COPIES
XREF vdd vinref 0 pdref iref 0 vctlref hatch_bias
XPD vdd vinpd 0 pd ipd 0 vctlpd hatch_bias
XRAMP vramp vinramp 0 pdramp iramp 0 vctlramp hatch_bias

* OSCILLATOR IB DIODE ON VCTL AS LOAD
* Sixteen units of 0.5 um / 1 um, as the oscillator's input.
VMREF vctlref dref 0
VMPD vctlpd dpd 0
VMRAMP vctlramp dramp 0
XDREF iref iref dref dref sg13_lv_pmos w=8u l=1u ng=16
XDPD ipd ipd dpd dpd sg13_lv_pmos w=8u l=1u ng=16
XDRAMP iramp iramp dramp dramp sg13_lv_pmos w=8u l=1u ng=16

* CONTROL BLOCKS ON THE REFERENCE'S VCTL
* Their average current, 0.5 uA, and one 30 uA edge of 2 ns each 500 ns.
ICTL vctlref 0 0.5u
IEDGE vctlref 0 pulse(0 30u 40u 0.2n 0.2n 1.8n 500n)

.save i(VMREF) i(VMPD) i(VMRAMP) i(VINPD) v(vinref) v(vctlref) v(vctlpd) v(pd) v(vramp)
.tran 20n 80u

.control
run
let iref = i(VMREF)
let ipd = i(VMPD)
let iramp = i(VMRAMP)
meas tran ib_settled find iref at=28u
meas tran ib_before find iref at=22u
let ib_na = ib_settled * 1e9
let drift_pct = 100 * abs(ib_settled - ib_before) / ib_settled
let ib_design_na = 20
echo "ib_na = $&ib_na"
echo "ib_design_na = $&ib_design_na"
echo "ib_drift_pct = $&drift_pct"

* HEADER
* Input current in power-down with VIN at Voc, and the drop and edge dip in operation.
meas tran iin_pd avg i(VINPD) from=20u to=28u
let iin_pd_na = -iin_pd * 1e9
echo "iin_pd_na = $&iin_pd_na"
let headdrop = v(vinref) - v(vctlref)
meas tran drop_avg avg headdrop from=20u to=38u
meas tran drop_peak max headdrop from=40u to=79u
let drop_mv = drop_avg * 1e3
let dip_mv = drop_peak * 1e3
echo "drop_mv = $&drop_mv"
echo "dip_mv = $&dip_mv"

* START-UP
* Settled once the current stays inside 90 to 110 % of the reference.
let t0 = 30u
let out_pd = (ipd lt 0.9 * ib_settled) + (ipd gt 1.1 * ib_settled)
let out_ramp = (iramp lt 0.9 * ib_settled) + (iramp gt 1.1 * ib_settled)
let t_pd_us = (vecmax((out_pd gt 0) * time) - t0) * 1e6
let t_ramp_us = (vecmax((out_ramp gt 0) * time) - t0) * 1e6
let t_end = vecmax(time) - 1u
if (ib_na >= 10) & (ib_na <= 50) & (drift_pct < 2) & (t_pd_us < (t_end - t0) * 1e6) & (t_ramp_us < (t_end - t0) * 1e6)
  echo "t_pd_us = $&t_pd_us"
  echo "t_ramp_us = $&t_ramp_us"
  let t_start_us = max(t_pd_us, t_ramp_us)
  echo "t_start_us = $&t_start_us"
end
.endc
.end
