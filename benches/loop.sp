HATCH closed loop at 10 uW from power-down release, input capacitor at its operating point
.include cells/hatch_core.sp
.include cells/hatch.sp
.model hatch_ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/hatch_ctrl_cin470.vvp"]

* Whole-circuit runs: our regenerative cells stop with 'timestep too small' at the default
* charge tolerance, so chgtol=1e-16. Trapezoidal integration keeps the flying capacitors'
* charge that gear's damping loses. ngspice cuts the truncation tolerance to 1 for XSPICE
* devices; the analog default (xtrtol=7) made these runs stop at the oscillator's edges.
.option chgtol=1e-16 klu method=trap

.param power=10u
.param rsource={vdd * vdd / power}
.param rload={vstore * vstore / (0.75 * power)}

* HARVESTER AND INPUT CAPACITOR AT THE PAIR
* 470 pF gives VIN a time constant of 2.5 clock periods, so the controller is built with
* decisions 8 periods apart while acquiring (build/hatch_ctrl_cin470.vvp).
Vsource voc 0 {2 * vdd}
Rsource voc input {rsource}
Xcin input 0 cap_cmim w=559u l=559u ic={vdd}
Vin_meter input vin 0

* STORAGE BANK, 2 nF, AND LOAD
Vout_meter vstore_pin vstore 0
Xbank vstore 0 cap_cmim w=1155u l=1155u ic={vstore}
Rload vstore 0 {rload}

* POWER-DOWN, RELEASED AT 50 NS
* No operating point: the run starts from the capacitors' initial conditions. PD rises within
* the first nanoseconds (the controller's reset edge) and falls at 50 ns. The bias, VCTL and
* the oscillator's bias lines start at their running values at the release level, as after a
* power-down of a few microseconds, so no clock period goes to the bias start-up. The sensor's
* tap starts where its capacitive divider holds it.
Vpd_drive pd_drive 0 pwl(0 {vstore} 50n {vstore} 60n 0)
Xpd_buffer pd pd_drive vstore 0 sg13g2_buf_1

Xdut vin vstore_pin 0 pd 0 0 0 0 0 0 0 hatch
.ic v(input)={vdd} v(vstore)={vstore} v(xdut.vctl)={vdd}
+ v(xdut.xtop.xcore.xbias.n1)=0.155 v(xdut.xtop.xcore.xbias.n2)={vstore - 0.30}
+ v(xdut.xtop.xcore.xbias.st)={vstore} v(xdut.xtop.xcore.vsn)=0.25 v(xdut.xtop.xcore.vsp)={vdd - 0.24}
+ v(xdut.xtop.xcore.xsense.tap)={6 / 11 * vstore}

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(vin) i(vin_meter) v(vstore) i(vout_meter) v(pd) v(xdut.xtop.sck) v(xdut.xtop.acq) v(xdut.xtop.xcore.clk) v(xdut.xtop.fc5) v(xdut.xtop.fc4) v(xdut.xtop.fc3) v(xdut.xtop.fc2) v(xdut.xtop.fc1) v(xdut.xtop.fc0)
tran 20n 80u uic
wrdata loop.txt v(vin) i(vin_meter) v(vstore) i(vout_meter) v(pd) v(xdut.xtop.sck) v(xdut.xtop.acq) v(xdut.xtop.xcore.clk) v(xdut.xtop.fc5) v(xdut.xtop.fc4) v(xdut.xtop.fc3) v(xdut.xtop.fc2) v(xdut.xtop.fc1) v(xdut.xtop.fc0)
rusage all
.endc
.end
