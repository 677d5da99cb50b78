HATCH wake from power-down at 10 uW, input at Voc
.include cells/hatch_core.sp
.include cells/hatch.sp
.model hatch_ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/hatch_ctrl.vvp"]

* Whole-circuit runs: our regenerative cells stop with 'timestep too small' at the default
* charge tolerance, so chgtol=1e-16. At VIN = Voc the clock runs near 70 MHz at the top level,
* about 480 s of CPU a microsecond, so the run ends 0.45 us after release: the bias starts within
* 0.1 us and the first packet follows within about 0.3 us at typical.
.option chgtol=1e-16 klu method=trap

.param power=10u
.param rsource={vdd * vdd / power}
.param designed=20n

* HARVESTER AND INPUT CAPACITOR AT VOC
Vsource voc 0 {2 * vdd}
Rsource voc vin {rsource}
Xcin vin 0 cap_cmim w=816u l=816u ic={2 * vdd}

* STORAGE BANK AND LOAD
Vout_meter vstore_pin vstore 0
Xbank vstore 0 cap_cmim w=1155u l=1155u ic={vstore}
Rload vstore 0 {vstore * vstore / (0.75 * power)}

* BIAS REPLICA
* Copy of the bias's mirror diode at 90 % of the designed current: the bias has started
* when its own diode's gate passes this one's.
Ireplica vstore replica {0.9 * designed}
Xreplica replica replica 0 0 sg13_lv_nmos w=1u l=2u ng=1

* POWER-DOWN, RELEASED AT 2 US
* No operating point: with VIN at Voc above VSTORE at slow it fails and leaves the storage bank
* near 0 V. The run starts from the capacitors' initial conditions with every other node at 0,
* PD rises within the first nanoseconds (the controller's reset edge), and the blocks park in
* power-down before release.
Vpd_drive pd_drive 0 pwl(0 {vstore} 2u {vstore} 2.01u 0)
Xpd_buffer pd pd_drive vstore 0 sg13g2_buf_1

Xdut vin vstore_pin 0 pd 0 0 0 0 0 0 0 hatch
.ic v(vin)={2 * vdd} v(vstore)={vstore}

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(pd) v(xdut.xtop.xcore.xbias.n1) v(replica) i(vout_meter) v(xdut.xtop.xcore.ga_n) v(xdut.xtop.xcore.gb_n)
tran 5n 2.45u uic
wrdata wake.txt v(pd) v(xdut.xtop.xcore.xbias.n1) v(replica) i(vout_meter) v(xdut.xtop.xcore.ga_n) v(xdut.xtop.xcore.gb_n)
.endc
.end
