HATCH wake from the open-circuit voltage with acquisition at 10 uW
.include cells/hatch_core.sp
.include cells/hatch.sp
.model hatch_ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/hatch_ctrl.vvp"]

* Whole-circuit runs: our regenerative cells stop with 'timestep too small' at the default
* charge tolerance, so chgtol=1e-16. Trapezoidal integration keeps the flying capacitors'
* charge that gear's damping loses. ngspice cuts the truncation tolerance to 1 for XSPICE
* devices; the analog default (xtrtol=7) made these runs stop at the oscillator's edges.
.option chgtol=1e-16 klu method=trap

.param power=10u
.param rsource={vdd * vdd / power}
.param rload={vstore * vstore / (0.75 * power)}

* HARVESTER AND INPUT CAPACITOR AT VOC
Vsource voc 0 {2 * vdd}
Rsource voc input {rsource}
Xcin input 0 cap_cmim w=816u l=816u ic={2 * vdd}
Vin_meter input vin 0

* STORAGE BANK, 2 nF, AND LOAD
Vout_meter vstore_pin vstore 0
Xbank vstore 0 cap_cmim w=1155u l=1155u ic={vstore}
Rload vstore 0 {rload}

* POWER-DOWN, RELEASED AT 2 US
* No operating point: with VIN at Voc above VSTORE at slow it fails and leaves the storage bank
* near 0 V. The run starts from the capacitors' initial conditions with every other node at 0,
* PD rises within the first nanoseconds (the controller's reset edge), and the blocks park in
* power-down before release. The bias starts from zero, as after a long power-down.
Vpd_drive pd_drive 0 pwl(0 {vstore} 2u {vstore} 2.01u 0)
Xpd_buffer pd pd_drive vstore 0 sg13g2_buf_1

Xdut vin vstore_pin 0 pd 0 0 0 0 0 0 0 hatch
.ic v(input)={2 * vdd} v(vstore)={vstore}

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(vin) i(vin_meter) v(vstore) i(vout_meter) v(pd) v(xdut.xtop.sck) v(xdut.xtop.acq) v(xdut.xtop.xcore.clk) v(xdut.xtop.fc5) v(xdut.xtop.fc4) v(xdut.xtop.fc3) v(xdut.xtop.fc2) v(xdut.xtop.fc1) v(xdut.xtop.fc0)
tran 20n 130u uic
wrdata loop.txt v(vin) i(vin_meter) v(vstore) i(vout_meter) v(pd) v(xdut.xtop.sck) v(xdut.xtop.acq) v(xdut.xtop.xcore.clk) v(xdut.xtop.fc5) v(xdut.xtop.fc4) v(xdut.xtop.fc3) v(xdut.xtop.fc2) v(xdut.xtop.fc1) v(xdut.xtop.fc0)
rusage all
.endc
.end
