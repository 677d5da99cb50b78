HATCH wake from power-down at 10 uW, input at Voc
.include cells/hatch_core.sp
.include cells/hatch.sp
.model hatch_ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/hatch_ctrl.vvp"]

* Whole-circuit runs: our regenerative cells stop with 'timestep too small' at the default
* charge tolerance, so chgtol=1e-16. The controller releases at its release level, near the
* 10 uW level, so the run lasts 10 us after release, past the 5 us that the bias takes
* to start at typical; at slow it takes 10 us.
.option chgtol=1e-16 klu method=trap

.param power=10u
.param rsource={vdd * vdd / power}

* HARVESTER AND INPUT CAPACITOR AT VOC
Vsource voc 0 {2 * vdd}
Rsource voc vin {rsource}
Xcin vin 0 cap_cmim w=816u l=816u ic={2 * vdd}

* STORAGE BANK AND LOAD
Vout_meter vstore_pin vstore 0
Xbank vstore 0 cap_cmim w=1155u l=1155u ic={vstore}
Rload vstore 0 {vstore * vstore / (0.75 * power)}

* BIAS REFERENCE
* A copy of hatch_bias released at the start, on its own supplies at the pair and loaded
* by the oscillator's input diode as in biasstart, gives the settled current. Each bias's
* current is read from its mirror gate through a copy of its output sink, so the started
* bias is judged in current, within 10 % of the reference.
Vref_store ref_store 0 {vstore}
Vref_in ref_in 0 {vdd}
Xref ref_store ref_in 0 0 ref_ib 0 ref_ctl hatch_bias
Xref_diode ref_ib ref_ib ref_ctl ref_ctl sg13_lv_pmos w=8u l=1u ng=16
Vprobe_drain probe_drain 0 0.3
Eref_gate ref_gate 0 xref.n1 0 1
Edut_gate dut_gate 0 xdut.xtop.xcore.xbias.n1 0 1
Vref_meter probe_drain ref_sink 0
Vdut_meter probe_drain dut_sink 0
Xref_sink ref_sink ref_gate 0 0 sg13_lv_nmos w=1u l=2u ng=1
Xdut_sink dut_sink dut_gate 0 0 sg13_lv_nmos w=1u l=2u ng=1

* POWER-DOWN, RELEASED AT 2 US
* No operating point: with VIN at Voc above VSTORE at slow it fails and leaves the storage bank
* near 0 V. The run starts from the capacitors' initial conditions with every other node at 0,
* PD rises within the first nanoseconds (the controller's reset edge), and the blocks park in
* power-down.
Vpd_drive pd_drive 0 pwl(0 {vstore} 2u {vstore} 2.01u 0)
Xpd_buffer pd pd_drive vstore 0 sg13g2_buf_1

Xdut vin vstore_pin 0 pd 0 0 0 0 0 0 0 hatch
.ic v(vin)={2 * vdd} v(vstore)={vstore}

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(pd) i(vref_meter) i(vdut_meter) i(vout_meter) v(xdut.xtop.xcore.ga_n) v(xdut.xtop.xcore.gb_n)
tran 5n 12u uic
wrdata wake.txt v(pd) i(vref_meter) i(vdut_meter) i(vout_meter) v(xdut.xtop.xcore.ga_n) v(xdut.xtop.xcore.gb_n)
rusage all
.endc
.end
