* HATCH top: core and tracking controller
* The controller runs in ngspice's d_cosim. The deck supplies its model, for example
*   .model hatch_ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/hatch_ctrl.vvp"]
* with the .vvp built from rtl/hatch_ctrl.sv by make. Its outputs reach the core through kit
* inverters on VSTORE, so the analog blocks see real edges; the bridge inverts each bit, so the
* inverter restores it with half a buffer's devices.

.subckt hatch_split VIN VSTORE VSTC VCTL_HEAD VCTL VSS PD FORCE LVL5 LVL4 LVL3 LVL2 LVL1 LVL0
Xcore VIN VSTORE VSTC VCTL_HEAD VCTL VSS PD acq fc5 fc4 fc3 fc2 fc1 fc0 wc1 wc0 seg1 seg0 sck cmp
+ hatch_core

* CONTROLLER
Asample [sck PD cmp FORCE LVL5 LVL4 LVL3 LVL2 LVL1 LVL0]
+ [d_sck d_pd d_cmp d_force d_lvl5 d_lvl4 d_lvl3 d_lvl2 d_lvl1 d_lvl0] hatch_adc
Actrl [d_sck d_pd d_cmp d_force d_lvl5 d_lvl4 d_lvl3 d_lvl2 d_lvl1 d_lvl0]
+ [d_fc5 d_fc4 d_fc3 d_fc2 d_fc1 d_fc0 d_wc1 d_wc0 d_seg1 d_seg0 d_acq] hatch_ctrl_cosim
Adrive [d_fc5 d_fc4 d_fc3 d_fc2 d_fc1 d_fc0 d_wc1 d_wc0 d_seg1 d_seg0 d_acq]
+ [q_fc5 q_fc4 q_fc3 q_fc2 q_fc1 q_fc0 q_wc1 q_wc0 q_seg1 q_seg0 q_acq] hatch_dac

* OUTPUT DRIVERS
Xinv_fc5 fc5 q_fc5 VSTORE VSS sg13g2_inv_1
Xinv_fc4 fc4 q_fc4 VSTORE VSS sg13g2_inv_1
Xinv_fc3 fc3 q_fc3 VSTORE VSS sg13g2_inv_1
Xinv_fc2 fc2 q_fc2 VSTORE VSS sg13g2_inv_1
Xinv_fc1 fc1 q_fc1 VSTORE VSS sg13g2_inv_1
Xinv_fc0 fc0 q_fc0 VSTORE VSS sg13g2_inv_1
Xinv_wc1 wc1 q_wc1 VSTORE VSS sg13g2_inv_1
Xinv_wc0 wc0 q_wc0 VSTORE VSS sg13g2_inv_1
Xinv_seg1 seg1 q_seg1 VSTORE VSS sg13g2_inv_1
Xinv_seg0 seg0 q_seg0 VSTORE VSS sg13g2_inv_1
Xinv_acq acq q_acq VSTORE VSS sg13g2_inv_1

* controller inputs see a kit gate's input, about 3 fF
Xload_sck sck VSS cparasitic c=3f
Xload_cmp cmp VSS cparasitic c=3f

* One threshold: an unknown band between two would pass each slow SCK rise as 0, x, 1, which the
* controller counts as two rising edges.
.model hatch_adc adc_bridge(in_low={0.5 * vstore} in_high={0.5 * vstore}
+ rise_delay=1e-10 fall_delay=1e-10)
.model hatch_dac dac_bridge(out_low={vstore} out_high=0 out_undef={0.5 * vstore}
+ t_rise=2e-10 t_fall=2e-10)
.ends hatch_split

.subckt hatch VIN VSTORE VSS PD FORCE LVL5 LVL4 LVL3 LVL2 LVL1 LVL0
Xtop VIN VSTORE VSTORE vctl vctl VSS PD FORCE LVL5 LVL4 LVL3 LVL2 LVL1 LVL0 hatch_split
.ends hatch
