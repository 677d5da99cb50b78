hatch_sense trip point, kickback, decision time and power at 2 MHz

* At the default charge tolerance the slow corner stops with 'timestep too small' on the
* 1 nF input node at a decision.
.option chgtol=1e-16

* SUPPLIES
* VCTL is the corner's input voltage; the drivers and the load have their own sources so
* that the sensor's power is its own.
VCTL VCTL 0 {vdd}
VSTORE VSTORE 0 {vstore}
VDRIVE VDRIVE 0 {vdd}
VLOAD VLOAD 0 {vstore}

* HARVESTER FIXTURE
* Source resistance of the 10 uW level into Cin. The source leads by slope x R x Cin, so VIN
* itself ramps at the set slope from the first step; the trip is read on VIN.
.param rsource={vdd*vdd/10u} rc={vdd*vdd/10u*1n}
.param vstart={vdd-0.04} slope=1e3 tstart=8u tend=88u
VOC VOC 0 PWL(0 {vstart} {tstart} {vstart} {tstart+1n} {vstart+slope*rc} {tend} {vstart+slope*(tend-tstart+rc)})
RSOURCE VOC VIN {rsource}
XCIN VIN 0 cap_cmim w=816u l=816u

* SENSE TIMING
* CLK 2 MHz, SCK = CLK/16, as the clock generator decodes it while tracking: SEN over
* counts 1 to 12, SCLK over count 11.
.param tclk=500n tedge=1n
VSEN SENSOURCE 0 PULSE(0 {vdd} {tclk} {tedge} {tedge} {12*tclk-tedge} {16*tclk})
VSCLK SCLKSOURCE 0 PULSE(0 {vdd} {11*tclk} {tedge} {tedge} {tclk-tedge} {16*tclk})
XBSEN SEN SENSOURCE VDRIVE 0 sg13g2_buf_1
XBSCLK SCLK SCLKSOURCE VDRIVE 0 sg13g2_buf_1

* DEVICE
XDUT VCTL VSTORE 0 VIN SEN SCLK CMP hatch_sense
XLOAD CMPBUF CMP VLOAD 0 sg13g2_buf_1
.ic v(VIN)={vstart} v(XDUT.INP)={vstart} v(XDUT.TAP)={6/11*vstore} v(CMP)=0 v(XDUT.CMP_N)={vstore}
.csparam pair={vdd} storage={vstore}

.control
save v(VIN) v(CMP) v(SCLK) v(XDUT.UP) v(XDUT.TAP) v(XDUT.INP) vctl#branch vstore#branch
set p_pair = $&pair
set p_storage = $&storage
let half = storage/2
let halfctl = pair/2
set p_half = $&half
set p_halfctl = $&halfctl

* COARSE TRIP
* 8 mV a decision from 40 mV below the pair.
tran 10n 88u
meas tran vcoarse find v(VIN) when v(CMP)=$p_half rise=1
let vfine = vcoarse - 0.022
set p_vfine = $&vfine

* FINE TRIP
* 1 mV a decision from 22 mV below the coarse trip, which reads up to 8 mV a step and 5 mV
* of input filter lag high. The input filter still lags 0.6 mV at this slope. A flip within
* the first five decisions means the pass started above the trip, and voids the figure.
alterparam vstart = $p_vfine
alterparam slope = 125
alterparam tend = 200u
reset
tran 10n 200u
meas tran vtrip find v(VIN) when v(CMP)=$p_half rise=1
meas tran tflip when v(CMP)=$p_half rise=1
let step = 125*16*500n
let trip_err_mv = 1000*(vtrip - step/2 - $p_pair)

* KICKBACK AND DECISION AT THE TRIP
let tsearch = tflip - 400n
meas tran tsclk when v(SCLK)=$p_halfctl rise=1 td=$&tsearch
meas tran tup when v(XDUT.UP)=$p_halfctl rise=1 td=$&tsearch
let tpre = tsclk - 2n
let twindow = tsclk + 500n
let diff = v(XDUT.TAP) - v(XDUT.INP)
meas tran tap_pre find v(XDUT.TAP) at=$&tpre
meas tran tap_lo min v(XDUT.TAP) from=$&tsclk to=$&twindow
meas tran diff_pre find diff at=$&tpre
meas tran diff_hi max diff from=$&tsclk to=$&twindow
meas tran diff_lo min diff from=$&tsclk to=$&twindow
compose kick_diff values diff_hi-diff_pre diff_pre-diff_lo
let kick_diff_mv = 1000*vecmax(kick_diff)
let kick_tap_mv = 1000*(tap_pre - tap_lo)
let t_decide_ns = 1e9*(tup - tsclk)
let tap_ratio = tap_pre/$p_storage
set r_err = $&trip_err_mv
set r_kdiff = $&kick_diff_mv
set r_ktap = $&kick_tap_mv
set r_tdec = $&t_decide_ns
set r_ratio = $&tap_ratio
set r_tflip = $&tflip

* POWER AT THE PAIR
* Input held at the pair; two whole decision periods after the first, both supplies.
alterparam vstart = $p_pair
alterparam slope = 0
alterparam tend = 24.5u
reset
tran 10n 24.5u
meas tran ictl avg vctl#branch from=8.25u to=24.25u
meas tran istore avg vstore#branch from=8.25u to=24.25u
let p_nw = -1e9*(ictl*$p_pair + istore*$p_storage)
set r_pnw = $&p_nw

* HELD TAP AT THE TOP LEVEL
* FC 63, 48 MHz at typical, tracking: the divider is open from SEN's rise to SCLK's, ten
* clock periods. The tap starts at its value and is read just before the last decision,
* after 15 us, where it has drifted within a few percent of its steady state.
alterparam tclk = 20.7n
alterparam tend = 15u
reset
tran 2n 15u
let periods = floor((15u - 11*20.7n)/(16*20.7n))
let tread = 11*20.7n + periods*16*20.7n - 1n
meas tran tap_held find v(XDUT.TAP) at=$&tread
let tap_err_mv = 1000*(tap_held - 6/11*$p_storage)
set r_tap = $&tap_err_mv

let trip_err_mv = $r_err
let kick_diff_mv = $r_kdiff
let kick_tap_mv = $r_ktap
let t_decide_ns = $r_tdec
let tap_ratio = $r_ratio
let tflip_us = 1e6*$r_tflip
let tap_err_mv = $r_tap
let p_nw = $r_pnw
print kick_diff_mv kick_tap_mv t_decide_ns tap_ratio p_nw tflip_us tap_err_mv
if $r_tflip > 40e-6
  print trip_err_mv
else
  echo "fine pass started above the trip: no trip figure"
end
.endc

.end
