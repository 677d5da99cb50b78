.subckt hatch_bias VDD VIN VSS PD IB_OSC IB_DLY VCTL

* BETA MULTIPLIER
* Weak inversion: I = n Vt ln(K) / R with K = 8, 20 nA at 27 C into the oscillator's diode
* on VCTL. The sinks see 0.4 V there, not the 0.7 V they had below VSTORE, and DIBL then
* takes a quarter of the current, so R is 4.3 Mohm.
XM1 n1 n1 VSS VSS sg13_lv_nmos w=1u l=2u ng=1                ; unit, long for matching and low lambda
XM2 n2 n1 s2 VSS sg13_lv_nmos w=8u l=2u ng=8                 ; K = 8 fingers of the unit
XM3 n2 n2 VDD VDD sg13_lv_pmos w=1u l=2u ng=1                ; mirror diode
XM4 n1 n2 VDD VDD sg13_lv_pmos w=1u l=2u ng=1                ; 1:1 into the unit
XR1 s2 VSS VSS rhigh w=0.5u l=133u b=9                       ; 10 segments, 11 to 44 nA over the corners

* START-UP
* While st is low the kick device feeds the unit; the running current then charges st and
* ends the kick, so st sits at VDD with no current in MS or MK.
XMPD k1 PD VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1          ; blocks the kick in power-down
XMK n1 st k1 VDD sg13_lv_pmos w=0.15u l=20u ng=1             ; long to bound the overshoot
XMS st n2 VDD VDD sg13_lv_pmos w=2u l=2u ng=2                ; twice the running current
XCST st VSS cap_cmim w=6u l=6u                               ; 55 fF, holds st low during a supply ramp

* POWER-DOWN
XMRS st PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1         ; rearms the start-up
XMCL n1 PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1          ; clamps the loop off

* OUTPUTS
XMO1 IB_OSC n1 VSS VSS sg13_lv_nmos w=1u l=2u ng=1           ; 1:1 sink for the oscillator
XMO2 IB_DLY n1 VSS VSS sg13_lv_nmos w=1u l=2u ng=1           ; 1:1 sink, spare

* CONTROL SUPPLY
* Header from VIN. Its gate rises to VIN in power-down from an inverter on VIN, because a
* VSTORE-level gate leaves it at Vsg = +0.1 V when VIN sits at Voc (1.3 V at fast).
XPDNP pd_n PD VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XPDNN pd_n PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XGATEP hg pd_n VIN VIN sg13_lv_pmos w=0.3u l=0.13u ng=1      ; off at Vsg = VIN - VSTORE in operation
XGATEN hg pd_n VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1      ; thick oxide: 3 pA at 1.3 V, an lv one 3 nA
XHEAD VCTL hg VIN VIN sg13_lv_pmos w=8u l=0.5u ng=4          ; 5 kohm at ss 0 C, 0.55 V; 1.2 nA off at ff 70 C, 1.3 V
XCLAMP VCTL PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1      ; VCTL at VSS in power-down
XDECAP VCTL VSS cap_cmim w=45u l=45u                         ; 3 pF: a 60 fC edge dips VCTL 20 mV
.ends hatch_bias
