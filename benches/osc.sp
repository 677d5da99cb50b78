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

VPD pd_in 0 pwl(0 {vstore} 12u {vstore} 12.01u 0)
XBPD pd pd_in vst 0 sg13g2_buf_1

* CODE INPUTS
VF5 f5_in 0 {b5*vstore}
VF4 f4_in 0 {b4*vstore}
VF3 f3_in 0 {b3*vstore}
VF2 f2_in 0 {b2*vstore}
VF1 f1_in 0 {b1*vstore}
VF0 f0_in 0 {b0*vstore}
XBF5 fc5 f5_in vst 0 sg13g2_buf_1
XBF4 fc4 f4_in vst 0 sg13g2_buf_1
XBF3 fc3 f3_in vst 0 sg13g2_buf_1
XBF2 fc2 f2_in vst 0 sg13g2_buf_1
XBF1 fc1 f1_in vst 0 sg13g2_buf_1
XBF0 fc0 f0_in vst 0 sg13g2_buf_1

* BLOCKS
XBIAS vst vin 0 0 ib 0 vctl hatch_bias
XOSC vctl 0 pd ib fc5 fc4 fc3 fc2 fc1 fc0 clk vsn vsp hatch_osc

* LOADS
* hatch_clkgen's inputs: about 10 fF of gates on CLK and 150 fF of starving
* gates on VSP, plus the wires; its power is measured in the phases bench
XLCLK clk 0 cparasitic c=15f
XLVSP vsp 0 cparasitic c=160f
XLVSN vsn 0 cparasitic c=10f

.save v(clk) v(vctl)

.control
* figures pass between runs as control variables: each tran starts a new plot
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
  * FC 63 runs 6 us past the release, a dozen periods at ss, 0 C; the later codes run about 12 periods,
  * sized from the FC 63 frequency at this corner and the code law's ratios;
  * FC 0 from the FC 32 one (ratio 15), so a leaky low code costs no more
  if k = 0
    tran 2n 18u
  end
  if k = 1
    let ts = 12u + 12 * 8 / $f63s
    let tstep = (ts - 12u) / 1500
    tran $&tstep $&ts
  end
  if k = 2
    let ts = 15u + 12 * 15 / $f32s
    let tstep = (ts - 12u) / 1500
    tran $&tstep $&ts
  end
  let vh = 0.5 * v(vctl)[length(v(vctl)) - 1]
  meas tran e1 when v(clk) = $&vh rise=1 from=12u
  let tf = (e1 - 12u) * 1e6
  set tf$&k = "$&tf"
  if k = 0
    meas tran a when v(clk) = $&vh rise=2 from=12u
    meas tran b when v(clk) = $&vh rise=12 from=12u
    let f63 = 10 / (b - a)
    set f63s = "$&f63"
    let f63_mhz = f63 / 1e6
    echo "f63_mhz = $&f63_mhz"
  end
  if k = 1
    meas tran a when v(clk) = $&vh rise=2 from=12u
    meas tran b when v(clk) = $&vh rise=10 from=12u
    let f32_mhz = 8 / (b - a) / 1e6
    let f32 = 8 / (b - a)
    set f32s = "$&f32"
    echo "f32_mhz = $&f32_mhz"
  end
  if k = 2
    meas tran a when v(clk) = $&vh rise=2 from=12u
    meas tran b when v(clk) = $&vh rise=4 from=12u
    let f0 = 2 / (b - a)
    let f0_mhz = f0 / 1e6
    echo "f0_mhz = $&f0_mhz"
    let range = $f63s / f0
    echo "range = $&range"
  end
  let k = k + 1
end
let t_first_us = max(max($tf0, $tf1), $tf2)
echo "t_first_us = $&t_first_us"
.endc
.end
