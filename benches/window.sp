hatch_clkgen window fraction at FC 63, 32 and 0, clocked by hatch_osc

* NUMERICS
.option chgtol=1e-16 rshunt=1e12

* CODE
.param b5=1 b4=1 b3=1 b2=1 b1=1 b0=1

* SUPPLIES
VIN vin 0 {vdd}
VST vst 0 {vstore}

* BIAS RUNNING (ITS PD TIED LOW), CLOCK PATH RELEASED AT 0.2 US
* PD, the frequency code and ACQ come from VSTORE-level sources with 10 ns edges behind
* 10 kohm; ACQ = 1, so SCK = CLK/4
VPD pd_in 0 pwl(0 {vstore} 0.2u {vstore} 0.21u 0)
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
VAQ acq 0 {vstore}

* WINDOW CODE
* WC0 = SCK and WC1 toggles on each SCK rise, so the code steps 11, 10, 01, 00 at SCK
* edges, two periods each, as the controller changes it
XWT wc1 wc1_n sck wc1_n vst vst 0 sg13g2_dfrbp_1
RW0 sck wc0 10k

* BLOCKS
XBIAS vst vin 0 0 ib 0 vctl hatch_bias
XOSC vctl 0 pd ib fc5 fc4 fc3 fc2 fc1 fc0 clk vsn vsp hatch_osc
XDUT vctl vst 0 pd acq clk vsn vsp wc1 wc0 ba bb ga_n gb_n sck sen sclk hatch_clkgen

* LOADS
* hatch_pwr phase inputs and the core's wires; the sensor on SEN, SCLK
XLBA ba 0 cparasitic c=25f
XLBB bb 0 cparasitic c=25f
XLGA ga_n 0 cparasitic c=25f
XLGB gb_n 0 cparasitic c=25f
XLSEN sen 0 cparasitic c=13f
XLSCLK sclk 0 cparasitic c=13f
XLCLK clk 0 cparasitic c=5f
* the controller's wires on PD, the codes and ACQ
XLPD pd 0 cparasitic c=10f
XLF5 fc5 0 cparasitic c=5f
XLF4 fc4 0 cparasitic c=5f
XLF3 fc3 0 cparasitic c=5f
XLF2 fc2 0 cparasitic c=5f
XLF1 fc1 0 cparasitic c=5f
XLF0 fc0 0 cparasitic c=5f
XLW1 wc1 0 cparasitic c=5f
XLW0 wc0 0 cparasitic c=5f

.save v(clk) v(ga_n) v(gb_n) v(wc1) v(wc0) v(vctl) v(vst)

.control
* Each code runs 13 periods after the release: 4 to settle, then the windows of periods
* 5 to 12, two of each code. Run lengths come from the code above at this corner and a
* bound on the law's ratio (FC 32 above 1/14 of FC 63, FC 0 above 1/25 of FC 32).
set worst = 0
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
    tran 1n 2.6u
  end
  if k = 1
    let ts = 0.2u + 14 * 14 / $fs
    let tstep = ts / 2000
    tran $&tstep $&ts
  end
  if k = 2
    let ts = 0.2u + 14 * 25 / $fs
    let tstep = ts / 2000
    tran $&tstep $&ts
  end
  let vh = 0.5 * v(vctl)[length(v(vctl)) - 1]
  let vsh = 0.5 * v(vst)[0]
  let cw = 63 * (k eq 0) + 32 * (k eq 1)
  let c5 = -1
  let c13 = -1
  meas tran c5 when v(clk) = $&vh rise=5 from=0.2u
  meas tran c13 when v(clk) = $&vh rise=13 from=0.2u
  if (c5 < 0) | (c13 < 0)
    set ok = 0
    echo "too few periods at FC $&cw"
    let c13 = c5 + 8e-6
  end
  let per = (c13 - c5) / 8
  let fk = 1 / per
  set fs = "$&fk"
  let fm = fk / 1e6
  echo "f_mhz_fc$&cw = $&fm"
  let n = 5
  let seen = 0
  while n < 13
    let ta = c5 + (n - 5) * per
    let tb = ta + per
    let tq = ta + 0.1 * per
    meas tran w1 find v(wc1) at=$&tq
    meas tran w0 find v(wc0) at=$&tq
    let code = 2 * (w1 gt vsh) + (w0 gt vsh)
    let gaf = -1
    let gar = -1
    let gbf = -1
    let gbr = -1
    meas tran gaf when v(ga_n) = $&vh fall=1 from=$&ta
    meas tran gar when v(ga_n) = $&vh rise=1 from=$&gaf
    meas tran gbf when v(gb_n) = $&vh fall=1 from=$&ta
    meas tran gbr when v(gb_n) = $&vh rise=1 from=$&gbf
    * a window shuts within the guard after its phase's CLK edge: B's continuous window
    * closes just after the next rise
    if (gaf < ta) | (gar < gaf) | (gbf < ta) | (gbr < gbf) | (gbr > tb + 0.05 * per)
      set ok = 0
      echo "window edges missing at FC $&cw, period $&n"
    end
    if code > 0
      let da = 100 * (gar - gaf) / per
      let db = 100 * (gbr - gbf) / per
      let nomw = 5 * (code eq 1) + 10 * (code eq 2) + 20 * (code eq 3)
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
      echo "d_fc$&cw code $&code: A $&da B $&db"
      let seen = seen + 1
    end
    let n = n + 1
  end
  if seen < 6
    set ok = 0
  end
  let k = k + 1
end
if $ok = 1
  echo "d_err_pct = $worst"
else
  echo "a window measure failed: no figure"
end
rusage totcputime
.endc
.end
