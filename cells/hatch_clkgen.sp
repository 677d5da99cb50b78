.subckt hatch_clkgen VDD VSTORE VSS PD ACQ CLK VSN VSP WC1 WC0 BA BB GA_N GB_N SCK SEN SCLK
* g = 5 % of T: a stage at twice the ring current reaches the next stage's
* threshold in half a ring stage delay, and T is ten ring stage delays.
* Only pull-ups are starved, so each pair of stages delays both edges of CLK by g.
* VSN is not used: the NMOS side is never starved.

* INPUT
XCKP clk_n CLK VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1                 ; one load on the oscillator output
XCKN clk_n CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1                 ; twice the minimum for its fan-out

* GUARD LINE
* c2k follows CLK k guards late; c1, c3, c5 are the inverted taps
XG1i G1_p CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1                  ; twice the minimum NMOS for about equal edges
XG1s c1 VSP G1_p VDD sg13_lv_pmos w=4.8u l=0.3u ng=4                    ; twice the ring stage current: half a stage delay
XG1n c1 CLK VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1                   ; minimum: one gate load
XG2i G2_p c1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1                   ; twice the minimum NMOS for about equal edges
XG2s c2 VSP G2_p VDD sg13_lv_pmos w=4.8u l=0.3u ng=4                    ; same as G1
XG2n c2 c1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1                    ; minimum: one gate load
XG3i G3_p c2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1                   ; twice the minimum NMOS for about equal edges
XG3s c3 VSP G3_p VDD sg13_lv_pmos w=4.8u l=0.3u ng=4                    ; same as G1
XG3n c3 c2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1                    ; minimum: one gate load
XG4i G4_p c3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1                   ; twice the minimum NMOS for about equal edges
XG4s c4 VSP G4_p VDD sg13_lv_pmos w=4.8u l=0.3u ng=4                    ; same as G1
XG4n c4 c3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1                    ; minimum: one gate load
XG5i G5_p c4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1                   ; twice the minimum NMOS for about equal edges
XG5s c5 VSP G5_p VDD sg13_lv_pmos w=4.8u l=0.3u ng=4                    ; same as G1
XG5n c5 c4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1                    ; minimum: one gate load
XG6i G6_p c5 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1                   ; twice the minimum NMOS for about equal edges
XG6s c6 VSP G6_p VDD sg13_lv_pmos w=4.8u l=0.3u ng=4                    ; same as G1
XG6n c6 c5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1                    ; minimum: one gate load
XG7i G7_p c6 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1                   ; twice the minimum NMOS for about equal edges
XG7s c7 VSP G7_p VDD sg13_lv_pmos w=4.8u l=0.3u ng=4                    ; same as G1
XG7n c7 c6 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1                    ; minimum: one gate load

* SNAP
* Each read tap gets an inverter and a starved feedback PMOS, which lifts the
* tap at twice its ramp once the inverter trips, so the gates behind it see a
* fast edge and the fight at the falling edge is bounded.
XQ1p y1 c1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1                     ; twice the minimum NMOS for about equal edges
XQ1n y1 c1 VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1                     ; long: the feedback PMOS overrides it
XQ1f c1 y1 q1_f VDD sg13_lv_pmos w=0.3u l=0.13u ng=1                    ; twice the minimum NMOS for about equal edges
XQ1g q1_f VSP VDD VDD sg13_lv_pmos w=4.8u l=0.3u ng=4                   ; own starving PMOS: a shared one would tie the high taps together
XQ3p y3 c3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1                     ; twice the minimum NMOS for about equal edges
XQ3n y3 c3 VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1                     ; long: the feedback PMOS overrides it
XQ3f c3 y3 q3_f VDD sg13_lv_pmos w=0.3u l=0.13u ng=1                    ; twice the minimum NMOS for about equal edges
XQ3g q3_f VSP VDD VDD sg13_lv_pmos w=4.8u l=0.3u ng=4                   ; own starving PMOS: a shared one would tie the high taps together
XQ5p y5 c5 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1                     ; twice the minimum NMOS for about equal edges
XQ5n y5 c5 VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1                     ; long: the feedback PMOS overrides it
XQ5f c5 y5 q5_f VDD sg13_lv_pmos w=0.3u l=0.13u ng=1                    ; twice the minimum NMOS for about equal edges
XQ5g q5_f VSP VDD VDD sg13_lv_pmos w=4.8u l=0.3u ng=4                   ; own starving PMOS: a shared one would tie the high taps together
XQ6p y6 c6 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1                     ; twice the minimum NMOS for about equal edges
XQ6n y6 c6 VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1                     ; long: the feedback PMOS overrides it
XQ6f c6 y6 q6_f VDD sg13_lv_pmos w=0.3u l=0.13u ng=1                    ; twice the minimum NMOS for about equal edges
XQ6g q6_f VSP VDD VDD sg13_lv_pmos w=4.8u l=0.3u ng=4                   ; own starving PMOS: a shared one would tie the high taps together

* PHASES
* BA from CLK + 2g to CLK fall + g; BB from CLK fall + 2g to CLK + g
XBA1 ba_m c1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1                   ; series pair, twice the width
XBA2 BA c5 ba_m VDD sg13_lv_pmos w=1.2u l=0.13u ng=1                    ; wide pass gate: the keepers are strong at ss, 0 C
XBA3 BA c1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1                     ; twice the minimum for its fan-out
XBA4 BA c5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1                     ; twice the minimum for its fan-out
XBBp BB y3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1                     ; drives the phase wire, about 20 fF
XBBn BB y3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1                     ; twice the minimum for its fan-out

* WINDOW CELLS
* WC sets the charging current of the window node: 01 twice the ring stage
* current (d = 5 %), 10 once (10 %), 11 half (20 %), 00 none (continuous).
* The cells start charging 3g after a CLK edge and are idle around each CLK
* rise, where the code changes, so a change never cuts a window.
XWIp wc1_n WC1 VSTORE VSTORE sg13_lv_pmos w=0.3u l=0.13u ng=1           ; static, on the code's own supply
XWIn wc1_n WC1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1                ; minimum: one gate load
XWJp wc0_n WC0 VSTORE VSTORE sg13_lv_pmos w=0.3u l=0.13u ng=1           ; twice the minimum NMOS for about equal edges
XWJn wc0_n WC0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1                ; minimum: one gate load
* a VSTORE-level gate turns the code PMOS fully off; the starving PMOS sit
* next to the window node, so no precharged node dumps onto it
* window A ramps from c7 falling
XWAp ua c7 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1                     ; twice the minimum for its fan-out
XWAn wa c7 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1                    ; minimum: one gate load
XWA5a ua5a WC1 ua VDD sg13_lv_pmos w=0.3u l=0.13u ng=1                  ; twice the minimum NMOS for about equal edges
XWA5b ua5b wc0_n ua5a VDD sg13_lv_pmos w=0.3u l=0.13u ng=1              ; twice the minimum NMOS for about equal edges
XWA5s wa VSP ua5b VDD sg13_lv_pmos w=4.8u l=0.3u ng=4                   ; 01: twice the stage current
XWA10a ua10a wc1_n ua VDD sg13_lv_pmos w=0.3u l=0.13u ng=1              ; twice the minimum NMOS for about equal edges
XWA10b ua10b WC0 ua10a VDD sg13_lv_pmos w=0.3u l=0.13u ng=1             ; twice the minimum NMOS for about equal edges
XWA10s wa VSP ua10b VDD sg13_lv_pmos w=2.4u l=0.3u ng=2                 ; 10: the stage current
XWA20a ua20a wc1_n ua VDD sg13_lv_pmos w=0.3u l=0.13u ng=1              ; twice the minimum NMOS for about equal edges
XWA20b ua20b wc0_n ua20a VDD sg13_lv_pmos w=0.3u l=0.13u ng=1           ; twice the minimum NMOS for about equal edges
XWA20s wa VSP ua20b VDD sg13_lv_pmos w=1.2u l=0.3u ng=1                 ; 11: half the stage current
* window B ramps from c6 falling
XWBp ub c6 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1                     ; twice the minimum for its fan-out
XWBn wb c6 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1                    ; minimum: one gate load
XWB5a ub5a WC1 ub VDD sg13_lv_pmos w=0.3u l=0.13u ng=1                  ; twice the minimum NMOS for about equal edges
XWB5b ub5b wc0_n ub5a VDD sg13_lv_pmos w=0.3u l=0.13u ng=1              ; twice the minimum NMOS for about equal edges
XWB5s wb VSP ub5b VDD sg13_lv_pmos w=4.8u l=0.3u ng=4                   ; 01: twice the stage current
XWB10a ub10a wc1_n ub VDD sg13_lv_pmos w=0.3u l=0.13u ng=1              ; twice the minimum NMOS for about equal edges
XWB10b ub10b WC0 ub10a VDD sg13_lv_pmos w=0.3u l=0.13u ng=1             ; twice the minimum NMOS for about equal edges
XWB10s wb VSP ub10b VDD sg13_lv_pmos w=2.4u l=0.3u ng=2                 ; 10: the stage current
XWB20a ub20a wc1_n ub VDD sg13_lv_pmos w=0.3u l=0.13u ng=1              ; twice the minimum NMOS for about equal edges
XWB20b ub20b wc0_n ub20a VDD sg13_lv_pmos w=0.3u l=0.13u ng=1           ; twice the minimum NMOS for about equal edges
XWB20s wb VSP ub20b VDD sg13_lv_pmos w=1.2u l=0.3u ng=1                 ; 11: half the stage current
XQWAp ya wa VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1                    ; twice the minimum NMOS for about equal edges
XQWAn ya wa VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1                    ; long: the feedback PMOS overrides it
XQWAf wa ya qwa_f VDD sg13_lv_pmos w=0.3u l=0.13u ng=1                  ; twice the minimum NMOS for about equal edges
XQWAg qwa_f VSP VDD VDD sg13_lv_pmos w=4.8u l=0.3u ng=4                 ; own starving PMOS: a shared one would tie the high taps together
XQWBp yb wb VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1                    ; twice the minimum NMOS for about equal edges
XQWBn yb wb VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1                    ; long: the feedback PMOS overrides it
XQWBf wb yb qwb_f VDD sg13_lv_pmos w=0.3u l=0.13u ng=1                  ; twice the minimum NMOS for about equal edges
XQWBg qwb_f VSP VDD VDD sg13_lv_pmos w=4.8u l=0.3u ng=4                 ; own starving PMOS: a shared one would tie the high taps together

* OUTPUT SWITCH WINDOWS
* GA_N low while CLK, c6 and not wa; GB_N low while not CLK, c5 and not wb
XGAp1 GA_N CLK VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1                 ; drives the window wire, about 25 fF
XGAp2 GA_N c6 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1                  ; twice the minimum for its fan-out
XGAp3 GA_N ya VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1                  ; twice the minimum for its fan-out
XGAn1 GA_N CLK ga_m1 VSS sg13_lv_nmos w=0.45u l=0.13u ng=1              ; three in series
XGAn2 ga_m1 c6 ga_m2 VSS sg13_lv_nmos w=0.45u l=0.13u ng=1              ; 1.5 times the pull-up for the three-high stack
XGAn3 ga_m2 ya VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1                ; 1.5 times the pull-up for the three-high stack
XGBp1 GB_N clk_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1               ; drives the window wire, about 25 fF
XGBp2 GB_N c5 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1                  ; twice the minimum for its fan-out
XGBp3 GB_N yb VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1                  ; twice the minimum for its fan-out
XGBn1 GB_N clk_n gb_m1 VSS sg13_lv_nmos w=0.45u l=0.13u ng=1            ; three in series
XGBn2 gb_m1 c5 gb_m2 VSS sg13_lv_nmos w=0.45u l=0.13u ng=1              ; 1.5 times the pull-up for the three-high stack
XGBn3 gb_m2 yb VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1                ; 1.5 times the pull-up for the three-high stack

* PRESCALER
* Ripple toggles, static: pass gates into a latch each, keepers. The pass
* gates are wide: a long lv NMOS keeper is not weak at ss, 0 C (halo). The
* state steps on each CLK rise; SCK = state 11, SEN = 8 to 10, SCLK = 9.
* ACQ gates the clocks of q2 and q3 and holds them at 10, so the lower
* pair alone counts by 4 and the same decode serves both. ACQ changes only
* at an SCK rise, where q1 = 1 and q2 = 0, so neither gated clock moves.
XAIp acq_n ACQ VSTORE VSTORE sg13_lv_pmos w=0.3u l=0.13u ng=1           ; twice the minimum NMOS for about equal edges
XAIn acq_n ACQ VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1                ; minimum: one gate load
* clock of q2: not q1 and not ACQ
XK2p1 k2_m q1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1                  ; twice the minimum NMOS for about equal edges
XK2p2 k2 ACQ k2_m VDD sg13_lv_pmos w=0.3u l=0.13u ng=1                  ; twice the minimum NMOS for about equal edges
XK2n1 k2 q1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1                   ; minimum: one gate load
XK2n2 k2 ACQ VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1                  ; minimum: one gate load
XK2ip k2_n k2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1                  ; twice the minimum NMOS for about equal edges
XK2in k2_n k2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1                 ; minimum: one gate load
* clock of q3: not q2 or ACQ
XK3p1 k3 q2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1                    ; twice the minimum NMOS for about equal edges
XK3p2 k3 acq_n VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1                 ; twice the minimum NMOS for about equal edges
XK3n1 k3 q2 k3_m VSS sg13_lv_nmos w=0.15u l=0.13u ng=1                  ; minimum: one gate load
XK3n2 k3_m acq_n VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1              ; minimum: one gate load
XK3ip k3_n k3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1                  ; twice the minimum NMOS for about equal edges
XK3in k3_n k3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1                 ; minimum: one gate load
* q0: master open while CLK is low
XT0mn m0 clk_n q0 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1                  ; wide pass gate: the keepers are strong at ss, 0 C
XT0mp m0 CLK q0 VDD sg13_lv_pmos w=1.2u l=0.13u ng=1                    ; wide pass gate: the keepers are strong at ss, 0 C
XT0ip mb0 m0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1                   ; twice the minimum NMOS for about equal edges
XT0in mb0 m0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1                  ; minimum: one gate load
XT0kp m0 mb0 VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1                     ; weak keeper: the pass gate overrides it
XT0kn m0 mb0 VSS VSS sg13_lv_nmos w=0.15u l=8u ng=1                     ; weak keeper: the pass gate overrides it
XT0sn s0 CLK mb0 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1                   ; wide pass gate: the keepers are strong at ss, 0 C
XT0sp s0 clk_n mb0 VDD sg13_lv_pmos w=1.2u l=0.13u ng=1                 ; wide pass gate: the keepers are strong at ss, 0 C
XT0jp q0_n s0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1                  ; twice the minimum NMOS for about equal edges
XT0jn q0_n s0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1                 ; minimum: one gate load
XT0lp s0 q0_n VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1                    ; weak keeper: the pass gate overrides it
XT0ln s0 q0_n VSS VSS sg13_lv_nmos w=0.15u l=8u ng=1                    ; weak keeper: the pass gate overrides it
XT0op q0 q0_n VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1                  ; twice the minimum NMOS for about equal edges
XT0on q0 q0_n VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1                 ; minimum: one gate load
* q1: master open while q0_n is low
XT1mn m1 q0 q1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1                     ; wide pass gate: the keepers are strong at ss, 0 C
XT1mp m1 q0_n q1 VDD sg13_lv_pmos w=1.2u l=0.13u ng=1                   ; wide pass gate: the keepers are strong at ss, 0 C
XT1ip mb1 m1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1                   ; twice the minimum NMOS for about equal edges
XT1in mb1 m1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1                  ; minimum: one gate load
XT1kp m1 mb1 VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1                     ; weak keeper: the pass gate overrides it
XT1kn m1 mb1 VSS VSS sg13_lv_nmos w=0.15u l=8u ng=1                     ; weak keeper: the pass gate overrides it
XT1sn s1 q0_n mb1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1                  ; wide pass gate: the keepers are strong at ss, 0 C
XT1sp s1 q0 mb1 VDD sg13_lv_pmos w=1.2u l=0.13u ng=1                    ; wide pass gate: the keepers are strong at ss, 0 C
XT1jp q1_n s1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1                  ; twice the minimum NMOS for about equal edges
XT1jn q1_n s1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1                 ; minimum: one gate load
XT1lp s1 q1_n VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1                    ; weak keeper: the pass gate overrides it
XT1ln s1 q1_n VSS VSS sg13_lv_nmos w=0.15u l=8u ng=1                    ; weak keeper: the pass gate overrides it
XT1op q1 q1_n VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1                  ; twice the minimum NMOS for about equal edges
XT1on q1 q1_n VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1                 ; minimum: one gate load
* q2: master open while k2 is low
XT2mn m2 k2_n q2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1                   ; wide pass gate: the keepers are strong at ss, 0 C
XT2mp m2 k2 q2 VDD sg13_lv_pmos w=1.2u l=0.13u ng=1                     ; wide pass gate: the keepers are strong at ss, 0 C
XT2ip mb2 m2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1                   ; twice the minimum NMOS for about equal edges
XT2in mb2 m2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1                  ; minimum: one gate load
XT2kp m2 mb2 VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1                     ; weak keeper: the pass gate overrides it
XT2kn m2 mb2 VSS VSS sg13_lv_nmos w=0.15u l=8u ng=1                     ; weak keeper: the pass gate overrides it
XT2sn s2 k2 mb2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1                    ; wide pass gate: the keepers are strong at ss, 0 C
XT2sp s2 k2_n mb2 VDD sg13_lv_pmos w=1.2u l=0.13u ng=1                  ; wide pass gate: the keepers are strong at ss, 0 C
XT2jp q2_n s2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1                  ; twice the minimum NMOS for about equal edges
XT2jn q2_n s2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1                 ; minimum: one gate load
XT2lp s2 q2_n VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1                    ; weak keeper: the pass gate overrides it
XT2ln s2 q2_n VSS VSS sg13_lv_nmos w=0.15u l=8u ng=1                    ; weak keeper: the pass gate overrides it
XT2op q2 q2_n VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1                  ; twice the minimum NMOS for about equal edges
XT2on q2 q2_n VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1                 ; minimum: one gate load
* q3: master open while k3 is low
XT3mn m3 k3_n q3 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1                   ; wide pass gate: the keepers are strong at ss, 0 C
XT3mp m3 k3 q3 VDD sg13_lv_pmos w=1.2u l=0.13u ng=1                     ; wide pass gate: the keepers are strong at ss, 0 C
XT3ip mb3 m3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1                   ; twice the minimum NMOS for about equal edges
XT3in mb3 m3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1                  ; minimum: one gate load
XT3kp m3 mb3 VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1                     ; weak keeper: the pass gate overrides it
XT3kn m3 mb3 VSS VSS sg13_lv_nmos w=0.15u l=8u ng=1                     ; weak keeper: the pass gate overrides it
XT3sn s3 k3 mb3 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1                    ; wide pass gate: the keepers are strong at ss, 0 C
XT3sp s3 k3_n mb3 VDD sg13_lv_pmos w=1.2u l=0.13u ng=1                  ; wide pass gate: the keepers are strong at ss, 0 C
XT3jp q3_n s3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1                  ; twice the minimum NMOS for about equal edges
XT3jn q3_n s3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1                 ; minimum: one gate load
XT3lp s3 q3_n VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1                    ; weak keeper: the pass gate overrides it
XT3ln s3 q3_n VSS VSS sg13_lv_nmos w=0.15u l=8u ng=1                    ; weak keeper: the pass gate overrides it
XT3op q3 q3_n VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1                  ; twice the minimum NMOS for about equal edges
XT3on q3 q3_n VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1                 ; minimum: one gate load
* hold at 10 while acquiring: q2 slave low, q3 master low (its slave is open)
XH2 s2 ACQ VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1                     ; twice the minimum for its fan-out
XH3 m3 ACQ VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1                     ; twice the minimum for its fan-out

* DECODE
XGp1 g_n q3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1                    ; twice the minimum NMOS for about equal edges
XGp2 g_n q2_n VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1                  ; twice the minimum NMOS for about equal edges
XGn1 g_n q3 g_m VSS sg13_lv_nmos w=0.15u l=0.13u ng=1                   ; minimum: one gate load
XGn2 g_m q2_n VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1                 ; minimum: one gate load
XGip g g_n VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1                     ; twice the minimum NMOS for about equal edges
XGin g g_n VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1                    ; minimum: one gate load
* sck_n = not (g and q1 and q0)
XCp1 sck_n g VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1                   ; twice the minimum NMOS for about equal edges
XCp2 sck_n q1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1                  ; twice the minimum NMOS for about equal edges
XCp3 sck_n q0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1                  ; twice the minimum NMOS for about equal edges
XCn1 sck_n g sc_m1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1                 ; twice the minimum for its fan-out
XCn2 sc_m1 q1 sc_m2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1                ; twice the minimum for its fan-out
XCn3 sc_m2 q0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1                  ; twice the minimum for its fan-out
XCip sck_v sck_n VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1               ; twice the minimum NMOS for about equal edges
XCin sck_v sck_n VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1              ; minimum: one gate load
* SCLK = g and not q1 and q0
XLp1 sclk_n g VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1                  ; twice the minimum NMOS for about equal edges
XLp2 sclk_n q1_n VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1               ; twice the minimum NMOS for about equal edges
XLp3 sclk_n q0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1                 ; twice the minimum NMOS for about equal edges
XLn1 sclk_n g sl_m1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1                ; twice the minimum for its fan-out
XLn2 sl_m1 q1_n sl_m2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1              ; twice the minimum for its fan-out
XLn3 sl_m2 q0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1                  ; twice the minimum for its fan-out
XLip SCLK sclk_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1               ; twice the minimum for its fan-out
XLin SCLK sclk_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1               ; twice the minimum for its fan-out
* SEN = g and not (q1 and q0)
XEp1 sen_n g VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1                   ; twice the minimum NMOS for about equal edges
XEp2 se_m q1_n VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1                 ; twice the minimum NMOS for about equal edges
XEp3 sen_n q0_n se_m VDD sg13_lv_pmos w=0.3u l=0.13u ng=1               ; twice the minimum NMOS for about equal edges
XEn1 sen_n g se_n1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1                 ; twice the minimum for its fan-out
XEn2 se_n1 q1_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1                ; twice the minimum for its fan-out
XEn3 se_n1 q0_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1                ; twice the minimum for its fan-out
XEip SEN sen_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1                 ; twice the minimum for its fan-out
XEin SEN sen_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1                 ; twice the minimum for its fan-out

* SCK LEVEL SHIFTER
* With VCTL at 0 both inputs are off and PD holds SCK low; while VCTL rises
* sck_n rises with it, as the decode inputs start low, and keeps SCK low.
XSXp sck_x SCK VSTORE VSTORE sg13_lv_pmos w=0.15u l=1u ng=1             ; long: the VCTL-level NMOS wins at ss, 0 C
XSYp SCK sck_x VSTORE VSTORE sg13_lv_pmos w=0.15u l=1u ng=1             ; long: the VCTL-level NMOS wins at ss, 0 C
XSXn sck_x sck_v VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1               ; wide pass gate: the keepers are strong at ss, 0 C
XSYn SCK sck_n VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1                 ; wide pass gate: the keepers are strong at ss, 0 C
XSPD SCK PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1                    ; SCK low in power-down
.ends
