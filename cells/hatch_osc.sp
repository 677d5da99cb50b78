.subckt hatch_osc VDD VSS PD IB FC5 FC4 FC3 FC2 FC1 FC0 CLK VSN VSP
* f = Iring / (10 C Vtrip), Iring = (6 + FC[3:0]) / 16 x w(FC[5:4]) / 6 x IB, w = 1, 4, 15, 56
* Only the pull-ups are starved. An NMOS starver would have to span FC 0 at ff, 70 C (2 nA,
* where the low-threshold NMOS sits in leakage) and FC 63 at ss, 0 C (150 nA below 0.45 V);
* the PMOS can. The NMOS range mirror still runs near 50 mV at ff, 70 C, so the low codes
* run fast there.

* IB INPUT
* mirror units repeated with m: one geometry for every ratio
XMB IB IB VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1 m=16                    ; 16 units: Vsg below 0.45 V at ss, 0 C

* MANTISSA
XMU6 VSN IB VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1 m=6                   ; six units: the mantissa never falls below 6/21
XMU0 m0 IB VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1 m=1
XMU1 m1 IB VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1 m=2
XMU2 m2 IB VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1 m=4
XMU3 m3 IB VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1 m=8
* steering switches: gates at VSTORE level, VSN below 0.3 V, so on is hard on
XMS0 VSN FC0 m0 VSS sg13_lv_nmos w=0.3u l=0.5u ng=1
XMS1 VSN FC1 m1 VSS sg13_lv_nmos w=0.3u l=0.5u ng=1
XMS2 VSN FC2 m2 VSS sg13_lv_nmos w=0.3u l=0.5u ng=1
XMS3 VSN FC3 m3 VSS sg13_lv_nmos w=0.3u l=0.5u ng=1

* RANGE
XMD VSN VSN VSS VSS sg13_lv_nmos w=0.15u l=1.5u ng=1 m=6              ; 6 units of 0.15/1.5
XMR0 VSP VSN VSS VSS sg13_lv_nmos w=0.15u l=1.5u ng=1 m=1              ; one unit, always on
XMR1 VSP VSN q1 VSS sg13_lv_nmos w=0.15u l=1.5u ng=1 m=3               ; 3 units: 4 with FC4 or FC5
XMR2 VSP VSN q2 VSS sg13_lv_nmos w=0.15u l=1.5u ng=1 m=11              ; 11 units: 15 with FC5
XMR3 VSP VSN q3 VSS sg13_lv_nmos w=0.15u l=1.5u ng=1 m=41              ; 41 units: 56 with both
* Range switches on the sources: an off leg lifts its own source, which turns
* its units off below their gate, so it leaks far less than an off drain switch.
XMT1a q1 FC4 VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1
XMT1b q1 FC5 VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1
XMT2 q2 FC5 VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1
XMT3a q3 FC4 q3s VSS sg13_lv_nmos w=0.6u l=0.5u ng=1                   ; carries three quarters of the top code
XMT3b q3s FC5 VSS VSS sg13_lv_nmos w=0.6u l=0.5u ng=1

* STARVING GATE
XMSP VSP VSP VDD VDD sg13_lv_pmos w=2.4u l=0.3u ng=2                   ; W/L 8: Vsg below 0.45 V at ss, 0 C, FC 63

* RING
* Five PMOS-starved stages, the starving PMOS next to the output: above the
* switch its drain would charge to VDD while off and dump onto the output.
* Stage 1 is a NOR with PD, which holds the ring
* with r5 low, so the bias keeps its operating point and the first edge comes
* one stage after release.
XP1d p1d PD VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1                   ; VSTORE-level PD turns it fully off
XP1i p1 r5 p1d VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XP1s r1 VSP p1 VDD sg13_lv_pmos w=2.4u l=0.3u ng=2                     ; starving PMOS, copy of the VSP diode
XN1i r1 r5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XN1d r1 PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XP2i p2 r1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XP2s r2 VSP p2 VDD sg13_lv_pmos w=2.4u l=0.3u ng=2                    ; starving PMOS, copy of the VSP diode
XN2i r2 r1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XP3i p3 r2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XP3s r3 VSP p3 VDD sg13_lv_pmos w=2.4u l=0.3u ng=2                    ; starving PMOS, copy of the VSP diode
XN3i r3 r2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XP4i p4 r3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XP4s r4 VSP p4 VDD sg13_lv_pmos w=2.4u l=0.3u ng=2                    ; starving PMOS, copy of the VSP diode
XN4i r4 r3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XP5i p5 r4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XP5s r5 VSP p5 VDD sg13_lv_pmos w=2.4u l=0.3u ng=2                    ; starving PMOS, copy of the VSP diode
XN5i r5 r4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* SQUARER
* r5 rises on a starved ramp; once y5 starts to fall, a starved feedback
* PMOS lifts r5 at three times the ramp rate
XQP y5 r5 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XQN y5 r5 VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1                     ; long: little current while r5 ramps
XQF r5 y5 qf VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XQFS qf VSP VDD VDD sg13_lv_pmos w=4.8u l=0.3u ng=4                    ; twice the stage current: bounds the fight when r4 pulls r5 down
XQIP y5n y5 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XQIN y5n y5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* DIVIDE BY TWO
* The ring's duty is not 50 % with one-sided starving, so CLK toggles on every
* fall of r5. Master open while y5 is low, slave while y5 is high.
XTMN m y5n CLK VSS sg13_lv_nmos w=0.6u l=0.13u ng=1                     ; beats the keeper at ss, 0 C
XTMP m y5 CLK VDD sg13_lv_pmos w=1.2u l=0.13u ng=1                      ; beats the keeper at ss, 0 C
XIMP mb m VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1                      ; drives the slave's pass gate
XIMN mb m VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XKMP m mb VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1                       ; weak keeper, the pass gate overrides it
XKMN m mb VSS VSS sg13_lv_nmos w=0.15u l=8u ng=1                       ; keeper: long lv NMOS still strong at ss, 0 C
XTSN s y5 mb VSS sg13_lv_nmos w=0.6u l=0.13u ng=1                       ; beats the keeper at ss, 0 C
XTSP s y5n mb VDD sg13_lv_pmos w=1.2u l=0.13u ng=1                      ; beats the keeper at ss, 0 C
XISP sb s VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XISN sb s VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XKSP s sb VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1                       ; weak keeper, the pass gate overrides it
XKSN s sb VSS VSS sg13_lv_nmos w=0.15u l=8u ng=1                       ; keeper: long lv NMOS still strong at ss, 0 C
XRST s PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1                     ; CLK low in power-down

* OUTPUT
XOP CLK sb VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=2                      ; drives the clock generator, about 30 fF
XON CLK sb VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
.ends
