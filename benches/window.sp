hatch_clkgen window fraction at FC 63, 32 and 0, clocked by hatch_osc

* NUMERICS
.option chgtol=1e-16

* CODE
.param b5=1 b4=1 b3=1 b2=1 b1=1 b0=1

* SUPPLIES
VIN vin 0 {vdd}
VST vst 0 {vstore}

* BIAS RUNNING FROM THE START (ITS PD TIED LOW), CLOCK PATH RELEASED AT 12 US

VPD pd_in 0 pwl(0 {vstore} 12u {vstore} 12.01u 0)
XBPD pd pd_in vst 0 sg13g2_buf_1
XPDN pd_n pd vst 0 sg13g2_inv_1

* FREQUENCY CODE AND ACQUISITION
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
XBACQ acq vst vst 0 sg13g2_buf_1

* WINDOW CODE
* Steps on each SCK rise, as the controller does: 01, 10, 11 after the first three.
* Each code is measured in the clock period after the one in which it changed.
XW0 wc0 wc0_n sck wc0_n pd_n vst 0 sg13g2_dfrbp_1
XW1 wc1 wc1_n wc0_n wc1_n pd_n vst 0 sg13g2_dfrbp_1

* BLOCKS
XBIAS vst vin 0 0 ib 0 vctl hatch_bias
XOSC vctl 0 pd ib fc5 fc4 fc3 fc2 fc1 fc0 clk vsn vsp hatch_osc
XDUT vctl vst 0 pd acq clk vsn vsp wc1 wc0 ba bb ga_n gb_n sck sen sclk hatch_clkgen

* LOADS
* hatch_pwr phase inputs (two gates each) and the core's wires; the sensor on SEN, SCLK
XLBA ba 0 cparasitic c=18f
XLBB bb 0 cparasitic c=18f
XLGA ga_n 0 cparasitic c=20f
XLGB gb_n 0 cparasitic c=20f
XLSEN sen 0 cparasitic c=8f
XLSCLK sclk 0 cparasitic c=8f
XLCLK clk 0 cparasitic c=5f
XLVSP vsp 0 cparasitic c=10f

.save v(clk) v(ga_n) v(gb_n) v(sck) v(vctl) v(vst)

.control
set worst = 0
* FC 63 runs 3 us past the release; the later codes run about 15 periods,
* sized from the FC 63 frequency at this corner and the code law's ratios.
* Figures pass between runs as control variables: each tran starts a new plot.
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
    let ts = 12u + 15 * 8 / $fm63s
    let tstep = (ts - 12u) / 1500
    tran $&tstep $&ts
  end
  if k = 2
    let ts = 12u + 15 * 300 / $fm63s
    let tstep = (ts - 12u) / 1500
    tran $&tstep $&ts
  end
  let vh = 0.5 * v(vctl)[length(v(vctl)) - 1]
  let vsh = 0.5 * v(vst)[0]
  let cw = 63 * (k eq 0) + 32 * (k eq 1)
  let w = 0
  while w < 3
    let n = w + 1
    meas tran ts_w when v(sck) = $&vsh rise=$&n from=12u
    meas tran c1 when v(clk) = $&vh rise=1 from=$&ts_w
    meas tran c2 when v(clk) = $&vh rise=2 from=$&ts_w
    meas tran gaf when v(ga_n) = $&vh fall=1 from=$&c1
    meas tran gar when v(ga_n) = $&vh rise=1 from=$&gaf
    meas tran gbf when v(gb_n) = $&vh fall=1 from=$&c1
    meas tran gbr when v(gb_n) = $&vh rise=1 from=$&gbf
    let per = c2 - c1
    let da = 100 * (gar - gaf) / per
    let db = 100 * (gbr - gbf) / per
    let nomw = 5 * (1 + w + w * (w - 1) / 2)
    let ea = 100 * (da / nomw - 1)
    let eb = 100 * (db / nomw - 1)
    let wv = $worst
    if abs(ea) > abs(wv)
      set worst = "$&ea"
      let wv = ea
    end
    if abs(eb) > abs(wv)
      set worst = "$&eb"
    end
    echo "da_fc{$&cw}_wc{$&n} = $&da"
    echo "db_fc{$&cw}_wc{$&n} = $&db"
    let w = w + 1
  end
  let fm = 1e-6 / per
  echo "f_mhz_fc{$&cw} = $&fm"
  if k = 0
    let fm63 = fm * 1e6
    set fm63s = "$&fm63"
  end
  let k = k + 1
end
echo "d_err_pct = $worst"
.endc
.end
