hatch_osc frequency at FC 63, 32 and 0 and first edge, loaded as by hatch_clkgen

* NUMERICS
.option chgtol=1e-16

* CODE
.param b5=1 b4=1 b3=1 b2=1 b1=1 b0=1

* SUPPLIES
* VIN feeds VCTL through the bias block's header
VIN vin 0 {vdd}
VST vst 0 {vstore}

* BIAS RUNNING FROM THE START (ITS PD TIED LOW), OSCILLATOR RELEASED AT 12 US
* PD and the code come from VSTORE-level sources with 10 ns edges behind 10 kohm
VPD pd_in 0 pwl(0 {vstore} 12u {vstore} 12.01u 0)
RPD pd_in pd 10k
VF5 f5_in 0 {b5*vstore}
VF4 f4_in 0 {b4*vstore}
VF3 f3_in 0 {b3*vstore}
VF2 f2_in 0 {b2*vstore}
VF1 f1_in 0 {b1*vstore}
VF0 f0_in 0 {b0*vstore}
RF5 f5_in fc5 10k
RF4 f4_in fc4 10k
RF3 f3_in fc3 10k
RF2 f2_in fc2 10k
RF1 f1_in fc1 10k
RF0 f0_in fc0 10k

* BLOCKS
XBIAS vst vin 0 0 ib 0 vctl hatch_bias
XOSC vctl 0 pd ib fc5 fc4 fc3 fc2 fc1 fc0 clk vsn vsp hatch_osc

* LOADS
* hatch_clkgen's inputs: about 10 fF of gates on CLK and 30 fF of starving gates
* on each of VSP and VSN, plus the wires
XLCLK clk 0 cparasitic c=15f
XLVSP vsp 0 cparasitic c=40f
XLVSN vsn 0 cparasitic c=35f
* the controller's wires on PD and the code
XLPD pd 0 cparasitic c=10f
XLF5 fc5 0 cparasitic c=5f
XLF4 fc4 0 cparasitic c=5f
XLF3 fc3 0 cparasitic c=5f
XLF2 fc2 0 cparasitic c=5f
XLF1 fc1 0 cparasitic c=5f
XLF0 fc0 0 cparasitic c=5f

.save v(clk) v(vctl)

.control
* Each code runs about 8 to 12 periods after the release, sized from the code above it at
* this corner and a bound on the law's ratio (FC 32 above 1/14 of FC 63, FC 0 above 1/30
* of FC 32).
* Figures pass between runs as control variables: each tran starts a new plot.
set ok = 1
let k = 0
while k < 3
  if k = 1
    alterparam b4=0
    alterparam b3=0
    alterparam b2=0
    alterparam b1=0
    alterparam b0=0
    reset
  end
  if k = 2
    alterparam b5=0
    reset
  end
  if k = 0
    tran 2n 15u
  end
  if k = 1
    let ts = 12u + 14 * 14 / $f63s
    let tstep = (ts - 12u) / 2000
    tran $&tstep $&ts
  end
  if k = 2
    let ts = 12u + 9 * 30 / $f32s
    let tstep = (ts - 12u) / 2000
    tran $&tstep $&ts
  end
  let vh = 0.5 * v(vctl)[length(v(vctl)) - 1]
  let e1 = -1
  let a = -1
  let b = -1
  meas tran e1 when v(clk) = $&vh rise=1 from=12u
  meas tran a when v(clk) = $&vh rise=2 from=12u
  if k = 0
    meas tran b when v(clk) = $&vh rise=12 from=12u
    let nper = 10
  else
    meas tran b when v(clk) = $&vh rise=8 from=12u
    let nper = 6
  end
  if (e1 < 0) | (a < 0) | (b < 0)
    set ok = 0
    echo "measure failed at run $&k"
    let b = a + 1
  end
  let tf = (e1 - 12u) * 1e6
  set tf$&k = "$&tf"
  let fk = nper / (b - a)
  set f$&k = "$&fk"
  if k = 0
    set f63s = "$&fk"
  end
  if k = 1
    set f32s = "$&fk"
  end
  let k = k + 1
end
if $ok = 1
  let f63_mhz = $f0 / 1e6
  let f32_mhz = $f1 / 1e6
  let f0_mhz = $f2 / 1e6
  let range = $f0 / $f2
  echo "f63_mhz = $&f63_mhz"
  echo "f32_mhz = $&f32_mhz"
  echo "f0_mhz = $&f0_mhz"
  echo "range = $&range"
  let t_first_us = max(max($tf0, $tf1), $tf2)
  echo "t_first_us = $&t_first_us"
end
.endc
.end
