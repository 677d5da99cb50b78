.subckt hatch_clkgen VDD VSTORE VSS PD ACQ CLK VSN VSP WC1 WC0 BA BB GA_N GB_N SCK SEN SCLK
* Timing in g = T/20 after each CLK edge: the other phase falls at 1 g, this phase rises
* at 2 g, its window opens at 3 g and closes at 3 g + d, or at the phase's CLK edge when
* continuous. Each delay is a copy of a hatch_osc ring stage (T/6 at the ring current,
* same switches, same load) at 7 times its current, or for the window at a
* code-selected current, followed by a reader like the ring's next stage, so g and d
* track T and every gate downstream sees a square edge. A ring stage starts while its
* input is still ramping, so a copy driven by a square edge takes about twice as long at
* the same current; the line and window currents include that factor.

* BIAS RESERVOIRS
* Each delay stage's starvers sit at the rails, so only their drain overlap couples a
* stage's swing into VSN and VSP. The reservoirs hang on the opposite rails: as VCTL
* rises at release they lift VSN and pull VSP down, past their working points, and the
* diodes bring them back at full current, so the clock settles in about a microsecond
* instead of charging 0.2 pF from the starving current.
XRN VSN VDD cap_cmim w=8u l=8u                                          ; 0.1 pF: a 0.4 fC kick moves VSN 4 mV
XRP VSP VSS cap_cmim w=8u l=8u                                          ; as XRN

* INPUT
XCIp clk_n CLK VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1                  ; one gate load on CLK
XCIn clk_n CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1                  ; half its PMOS

* GUARD LINE
* a1, a2, a3 follow CLK by 1, 2 and 3 g; starving devices at 7 times the ring
* stage current (14 fingers against its 2)
XL1p x1 CLK l1p VDD sg13_lv_pmos w=1u l=0.3u ng=1                       ; input device next to the output, as in the ring
XL1ps l1p VSP VDD VDD sg13_lv_pmos w=4.2u l=0.13u ng=14 ; seven ring starvers: a stage driven by a square edge takes twice a ring stage at equal current, so g = T/20
XL1ns l1n VSN VSS VSS sg13_lv_nmos w=4.2u l=0.13u ng=14                   ; seven ring starver fingers, as XL1ps
XL1n x1 CLK l1n VSS sg13_lv_nmos w=0.6u l=0.3u ng=1                     ; input device next to the output, as in the ring
XR1p a1 x1 VDD VDD sg13_lv_pmos w=0.5u l=0.45u ng=1                     ; the ring stage input: x1 sees a ring node load
XR1n a1 x1 VSS VSS sg13_lv_nmos w=0.3u l=0.45u ng=1                       ; reader, as the ring stage input
XL2p x2 a1 l2p VDD sg13_lv_pmos w=1u l=0.3u ng=1                        ; input device next to the output, as in the ring
XL2ps l2p VSP VDD VDD sg13_lv_pmos w=4.2u l=0.13u ng=14                   ; seven ring starver fingers, as XL1ps
XL2ns l2n VSN VSS VSS sg13_lv_nmos w=4.2u l=0.13u ng=14                   ; seven ring starver fingers, as XL1ps
XL2n x2 a1 l2n VSS sg13_lv_nmos w=0.6u l=0.3u ng=1                      ; input device next to the output, as in the ring
XR2p a2 x2 VDD VDD sg13_lv_pmos w=0.5u l=0.45u ng=1                       ; reader, as the ring stage input
XR2n a2 x2 VSS VSS sg13_lv_nmos w=0.3u l=0.45u ng=1                       ; reader, as the ring stage input
XL3p x3 a2 l3p VDD sg13_lv_pmos w=1u l=0.3u ng=1                        ; input device next to the output, as in the ring
XL3ps l3p VSP VDD VDD sg13_lv_pmos w=4.2u l=0.13u ng=14                   ; seven ring starver fingers, as XL1ps
XL3ns l3n VSN VSS VSS sg13_lv_nmos w=4.2u l=0.13u ng=14                   ; seven ring starver fingers, as XL1ps
XL3n x3 a2 l3n VSS sg13_lv_nmos w=0.6u l=0.3u ng=1                      ; input device next to the output, as in the ring
XR3p a3 x3 VDD VDD sg13_lv_pmos w=0.5u l=0.45u ng=1                       ; reader, as the ring stage input
XR3n a3 x3 VSS VSS sg13_lv_nmos w=0.3u l=0.45u ng=1                       ; reader, as the ring stage input

* PHASES
* BA = a1 and a2, from 2 g after CLK rises to 1 g after it falls; BB = not a1 and not a2
XBAp1 ba_n a1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1                   ; NAND of a1 and a2, minimum
XBAp2 ba_n a2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1                   ; NAND of a1 and a2, minimum
XBAn1 ba_n a1 ba_m VSS sg13_lv_nmos w=0.3u l=0.13u ng=1                  ; NAND of a1 and a2, minimum
XBAn2 ba_m a2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1                   ; NAND of a1 and a2, minimum
XBAip BA ba_n VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1                 ; drives the phase wire and hatch_pwr, about 25 fF
XBAin BA ba_n VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1                   ; half the phase wire pull-up
XBBp1 bb_m a1 VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1                 ; two in series drive the phase wire
XBBp2 BB a2 bb_m VDD sg13_lv_pmos w=1.6u l=0.13u ng=1                    ; as XBBp1
XBBn1 BB a1 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1                     ; NOR pull-down into the phase wire
XBBn2 BB a2 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1                     ; NOR pull-down into the phase wire

* WINDOW STAGE
* a4 follows a2 by g + d: started one guard before the window opens at a3, so the
* stage's own fixed delay (its leg drains charged by its own fingers, about g) drops out.
* NMOS legs in ring starver fingers: 1 always, 2 for WC0, 9 for WC 01, 5 for WC 10, so
* 12, 6 and 3 fingers are sized for d of 5, 10 and 20 % of T; the PMOS legs carry a third more
* (1, 3, 12, 7), as the VSP copy runs below VSN's current (its NMOS copy in hatch_osc
* sits at a low Vds). The input devices sit next to x4 and the legs behind them at the
* rails, each leg's code switch next to the common node. WC 00 leaves the stage out (CONTINUOUS).
XWIp wc0_n WC0 VSTORE VSTORE sg13_lv_pmos w=0.3u l=0.13u ng=1           ; static, on the code's own supply
XWIn wc0_n WC0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1                 ; static, on the code's own supply
XWJp wc1_n WC1 VSTORE VSTORE sg13_lv_pmos w=0.3u l=0.13u ng=1            ; static, on the code's own supply
XWJn wc1_n WC1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1                 ; static, on the code's own supply
XWSp x4 a2 wp VDD sg13_lv_pmos w=1u l=0.3u ng=1                        ; carries up to 6 ring stage currents
XWSn x4 a2 wn VSS sg13_lv_nmos w=0.6u l=0.3u ng=1                       ; window stage input, long as the ring's
XWPb wp VSP VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1                     ; fingers as in the ring starver
XWP1 wq1 VSP VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=3                     ; code leg: fingers set the window current
XWP1s wp wc0_n wq1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1                  ; code switch in series with its leg
XWP2 wq2 VSP VDD VDD sg13_lv_pmos w=3.6u l=0.13u ng=12                    ; code leg: fingers set the window current
XWP2a wq2a WC1 wq2 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1                  ; code switch in series with its leg
XWP2s wp wc0_n wq2a VDD sg13_lv_pmos w=0.6u l=0.13u ng=1                 ; code switch in series with its leg
XWP3 wq3 VSP VDD VDD sg13_lv_pmos w=2.1u l=0.13u ng=7                     ; code leg: fingers set the window current
XWP3a wq3a WC0 wq3 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1                  ; code switch in series with its leg
XWP3s wp wc1_n wq3a VDD sg13_lv_pmos w=0.3u l=0.13u ng=1                 ; code switch in series with its leg
XWNb wn VSN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1                      ; always-on leg, one finger
XWN1 wr1 VSN VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=2                     ; code leg: fingers set the window current
XWN1s wn WC0 wr1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1                    ; code switch in series with its leg
XWN2 wr2 VSN VSS VSS sg13_lv_nmos w=2.7u l=0.13u ng=9                     ; code leg: fingers set the window current
XWN2a wr2a wc1_n wr2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1                ; code switch in series with its leg
XWN2s wn WC0 wr2a VSS sg13_lv_nmos w=0.6u l=0.13u ng=1                   ; code switch in series with its leg
XWN3 wr3 VSN VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=5                     ; code leg: fingers set the window current
XWN3a wr3a wc0_n wr3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1                ; code switch in series with its leg
XWN3s wn WC1 wr3a VSS sg13_lv_nmos w=0.3u l=0.13u ng=1                   ; code switch in series with its leg
XR4p a4 x4 VDD VDD sg13_lv_pmos w=1u l=0.45u ng=1                        ; twice the ring's: trips at mid-rail both ways
XR4n a4 x4 VSS VSS sg13_lv_nmos w=0.3u l=0.45u ng=1                       ; reader, as the ring stage input

* CONTINUOUS
* cont = WC 00, static on VSTORE; it stands in for the window stage's term
XCNp1 cnm WC1 VSTORE VSTORE sg13_lv_pmos w=0.3u l=0.13u ng=1             ; WC = 00 detect, static
XCNp2 cont WC0 cnm VSTORE sg13_lv_pmos w=0.3u l=0.13u ng=1               ; WC = 00 detect, static
XCNn1 cont WC1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1                 ; WC = 00 detect, static
XCNn2 cont WC0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1                 ; WC = 00 detect, static

* OUTPUT SWITCH WINDOWS
* GA_N low while CLK, a3 and (not a4 or cont); GB_N low while not CLK, not a3 and (a4 or
* cont). A VSTORE-level cont turns its VCTL-source PMOS fully off.
XA3p a3_n a3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1                    ; minimum inverter
XA3n a3_n a3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1                   ; minimum inverter
XA4p a4_n a4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1                    ; minimum inverter
XA4n a4_n a4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1                   ; minimum inverter
XGAp1 GA_N CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1                  ; NAND3 pull-up into the window wire
XGAp2 GA_N a3 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1                   ; NAND3 pull-up into the window wire
XGAp3 GA_N a4_n gap VDD sg13_lv_pmos w=0.5u l=0.13u ng=1                 ; NAND3 pull-up into the window wire
XGAp4 gap cont VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1                  ; NAND3 pull-up into the window wire
XGAn1 GA_N CLK ga_m1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1               ; three in series drive the window wire, about 25 fF
XGAn2 ga_m1 a3 ga_m2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1                ; three in series, as XGAn1
XGAn3 ga_m2 a4_n VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1                ; three in series, as XGAn1
XGAn4 ga_m2 cont VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1                ; continuous-mode bypass of the window stage
XGBp1 GB_N clk_n VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1                ; NAND3 pull-up into the window wire
XGBp2 GB_N a3_n VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1                 ; NAND3 pull-up into the window wire
XGBp3 GB_N a4 gbp VDD sg13_lv_pmos w=0.5u l=0.13u ng=1                   ; NAND3 pull-up into the window wire
XGBp4 gbp cont VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1                  ; NAND3 pull-up into the window wire
XGBn1 GB_N clk_n gb_m1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1              ; three in series, as XGAn1
XGBn2 gb_m1 a3_n gb_m2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1              ; three in series, as XGAn1
XGBn3 gb_m2 a4 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1                  ; three in series, as XGAn1
XGBn4 gb_m2 cont VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1                ; continuous-mode bypass of the window stage

* PRESCALER
* Ripple toggles: s_k toggles as its clock rises and m_k follows it while the clock is
* low, so (s1, m1) step once a period and (s2, m3) once every four. Keepers are clocked
* inverters, off while their pass gate writes: a ratioed keeper that a pass gate beats at
* ss, 0 C is too weak at ff, 70 C, and the reverse, since long lv devices have low
* thresholds. Each slave node is driven while its master is open, so it feeds the master.

* RESET
* In power-down CLK is low, so s0 and the masters m1 to m3 hold and the other side of each
* toggle follows them: clearing those four nodes gives s0 = m1 = m2 = m3 = 0 and
* s1 = s2 = s3 = 1, a state that no pass gate contradicts. VCTL rises only after PD has
* fallen, so the reset is released through an RC of about 40 ns to hold the latches while
* VCTL comes up.
XRSTR PD rst VSS rhigh w=0.5u l=40u                                      ; 80 squares, about 130 kohm
XRSTC rst VSS cap_cmim w=14u l=14u                                       ; 0.3 pF: tau 40 ns, VCTL's rise is 15 ns at slow
XRST0 s0 rst VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1                  ; beats a clocked keeper, VSTORE-level gate
XRST1 m1 rst VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1                  ; as XRST0
XRST2 m2 rst VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1                  ; as XRST0
XRST3 m3 rst VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1                  ; as XRST0
* q0: toggles on every CLK rise
XT0mn m0 clk_n s0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1                   ; pass gate, beats the clocked keeper at ss, 0 C
XT0mp m0 CLK s0 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1                     ; pass gate, beats the clocked keeper at ss, 0 C
XT0ip mb0 m0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1                    ; latch inverter, minimum
XT0in mb0 m0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1                   ; latch inverter, minimum
XT0kp1 km0p mb0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1                 ; clocked keeper, off while its pass gate writes
XT0kp2 m0 clk_n km0p VDD sg13_lv_pmos w=0.3u l=0.13u ng=1                ; clocked keeper, off while its pass gate writes
XT0kn2 m0 CLK km0n VSS sg13_lv_nmos w=0.15u l=0.13u ng=1                 ; clocked keeper, off while its pass gate writes
XT0kn1 km0n mb0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1                ; clocked keeper, off while its pass gate writes
XT0sn s0 CLK mb0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1                    ; pass gate, beats the clocked keeper at ss, 0 C
XT0sp s0 clk_n mb0 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1                  ; pass gate, beats the clocked keeper at ss, 0 C
XT0jp sb0 s0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1                    ; latch inverter, minimum
XT0jn sb0 s0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1                   ; latch inverter, minimum
XT0lp1 ks0p sb0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1                 ; clocked keeper, off while its pass gate writes
XT0lp2 s0 CLK ks0p VDD sg13_lv_pmos w=0.3u l=0.13u ng=1                  ; clocked keeper, off while its pass gate writes
XT0ln2 s0 clk_n ks0n VSS sg13_lv_nmos w=0.15u l=0.13u ng=1               ; clocked keeper, off while its pass gate writes
XT0ln1 ks0n sb0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1                ; clocked keeper, off while its pass gate writes
* q1: toggles every second period; m1 follows one period later
XT1mn m1 s0 s1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1                      ; pass gate, beats the clocked keeper at ss, 0 C
XT1mp m1 sb0 s1 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1                     ; pass gate, beats the clocked keeper at ss, 0 C
XT1ip mb1 m1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1                    ; latch inverter, minimum
XT1in mb1 m1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1                   ; latch inverter, minimum
XT1kp1 km1p mb1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1                 ; clocked keeper, off while its pass gate writes
XT1kp2 m1 s0 km1p VDD sg13_lv_pmos w=0.3u l=0.13u ng=1                   ; clocked keeper, off while its pass gate writes
XT1kn2 m1 sb0 km1n VSS sg13_lv_nmos w=0.15u l=0.13u ng=1                 ; clocked keeper, off while its pass gate writes
XT1kn1 km1n mb1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1                ; clocked keeper, off while its pass gate writes
XT1sn s1 sb0 mb1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1                    ; pass gate, beats the clocked keeper at ss, 0 C
XT1sp s1 s0 mb1 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1                     ; pass gate, beats the clocked keeper at ss, 0 C
XT1jp sb1 s1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1                    ; latch inverter, minimum
XT1jn sb1 s1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1                   ; latch inverter, minimum
XT1lp1 ks1p sb1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1                 ; clocked keeper, off while its pass gate writes
XT1lp2 s1 sb0 ks1p VDD sg13_lv_pmos w=0.3u l=0.13u ng=1                  ; clocked keeper, off while its pass gate writes
XT1ln2 s1 s0 ks1n VSS sg13_lv_nmos w=0.15u l=0.13u ng=1                  ; clocked keeper, off while its pass gate writes
XT1ln1 ks1n sb1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1                ; clocked keeper, off while its pass gate writes
* clock of q2: s1 or ACQ. ACQ changes just after an SCK rise, when s1 is high, so
* freezing and releasing q2 and q3 make no edge. Frozen, they rest wherever power-up left
* them, so SCK leaves m3 out while acquiring.
XK2p1 k2m s1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1                    ; gated clock of the third toggle, minimum
XK2p2 k2_n ACQ k2m VDD sg13_lv_pmos w=0.3u l=0.13u ng=1                ; a VSTORE-level high turns it fully off
XK2n1 k2_n s1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1                  ; gated clock of the third toggle, minimum
XK2n2 k2_n ACQ VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1                 ; gated clock of the third toggle, minimum
XK2ip k2 k2_n VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1                   ; gated clock of the third toggle, minimum
XK2in k2 k2_n VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1                  ; gated clock of the third toggle, minimum
* q2: toggles every fourth period
XT2mn m2 k2_n s2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1                    ; pass gate, beats the clocked keeper at ss, 0 C
XT2mp m2 k2 s2 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1                      ; pass gate, beats the clocked keeper at ss, 0 C
XT2ip mb2 m2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1                    ; latch inverter, minimum
XT2in mb2 m2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1                   ; latch inverter, minimum
XT2kp1 km2p mb2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1                 ; clocked keeper, off while its pass gate writes
XT2kp2 m2 k2_n km2p VDD sg13_lv_pmos w=0.3u l=0.13u ng=1                 ; clocked keeper, off while its pass gate writes
XT2kn2 m2 k2 km2n VSS sg13_lv_nmos w=0.15u l=0.13u ng=1                  ; clocked keeper, off while its pass gate writes
XT2kn1 km2n mb2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1                ; clocked keeper, off while its pass gate writes
XT2sn s2 k2 mb2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1                     ; pass gate, beats the clocked keeper at ss, 0 C
XT2sp s2 k2_n mb2 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1                   ; pass gate, beats the clocked keeper at ss, 0 C
XT2jp sb2 s2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1                    ; latch inverter, minimum
XT2jn sb2 s2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1                   ; latch inverter, minimum
XT2lp1 ks2p sb2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1                 ; clocked keeper, off while its pass gate writes
XT2lp2 s2 k2 ks2p VDD sg13_lv_pmos w=0.3u l=0.13u ng=1                   ; clocked keeper, off while its pass gate writes
XT2ln2 s2 k2_n ks2n VSS sg13_lv_nmos w=0.15u l=0.13u ng=1                ; clocked keeper, off while its pass gate writes
XT2ln1 ks2n sb2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1                ; clocked keeper, off while its pass gate writes
* q3: toggles every eighth period; m3 follows four periods later
XT3mn m3 sb2 s3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1                     ; pass gate, beats the clocked keeper at ss, 0 C
XT3mp m3 s2 s3 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1                      ; pass gate, beats the clocked keeper at ss, 0 C
XT3ip mb3 m3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1                    ; latch inverter, minimum
XT3in mb3 m3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1                   ; latch inverter, minimum
XT3kp1 km3p mb3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1                 ; clocked keeper, off while its pass gate writes
XT3kp2 m3 sb2 km3p VDD sg13_lv_pmos w=0.3u l=0.13u ng=1                  ; clocked keeper, off while its pass gate writes
XT3kn2 m3 s2 km3n VSS sg13_lv_nmos w=0.15u l=0.13u ng=1                  ; clocked keeper, off while its pass gate writes
XT3kn1 km3n mb3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1                ; clocked keeper, off while its pass gate writes
XT3sn s3 s2 mb3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1                     ; pass gate, beats the clocked keeper at ss, 0 C
XT3sp s3 sb2 mb3 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1                    ; pass gate, beats the clocked keeper at ss, 0 C
XT3jp sb3 s3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1                    ; latch inverter, minimum
XT3jn sb3 s3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1                   ; latch inverter, minimum
XT3lp1 ks3p sb3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1                 ; clocked keeper, off while its pass gate writes
XT3lp2 s3 s2 ks3p VDD sg13_lv_pmos w=0.3u l=0.13u ng=1                   ; clocked keeper, off while its pass gate writes
XT3ln2 s3 sb2 ks3n VSS sg13_lv_nmos w=0.15u l=0.13u ng=1                 ; clocked keeper, off while its pass gate writes
XT3ln1 ks3n sb3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1                ; clocked keeper, off while its pass gate writes

* DECODE
* Four-period slots j = 0 to 3 carry (s2, m3) = 10, 01, 11, 00. act is slot 2 or ACQ;
* in an active slot SCLK = not s1 and m1 (period 2).
* SCK rises with m3 falling at the end of slot 2, or with s1 while acquiring.
XDAp1 dam s2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1                    ; decode of the sense slot, minimum
XDAp2 dam m3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1                    ; decode of the sense slot, minimum
XDAp3 act_n ACQ dam VDD sg13_lv_pmos w=0.3u l=0.13u ng=1                 ; decode of the sense slot, minimum
XDAn1 act_n s2 dan VSS sg13_lv_nmos w=0.15u l=0.13u ng=1                 ; decode of the sense slot, minimum
XDAn2 dan m3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1                   ; decode of the sense slot, minimum
XDAn3 act_n ACQ VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1                ; decode of the sense slot, minimum
* SEN = not ((ACQ and s1 and mb1) or (not ACQ and not s2 and not m3)). While tracking SEN
* spans slots 0 to 2, so the sensor's divider window can open ten periods ahead of SCLK;
* while acquiring it spans periods 1 to 3 of every slot.
XDEp1 dem ACQ VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1                  ; two in series drive SEN, about 13 fF; a VSTORE-level high turns it fully off
XDEp2 dem s1 VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1                   ; as XDEp1
XDEp3 dem mb1 VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1                  ; as XDEp1
XDEp4 SEN acq_n dem VDD sg13_lv_pmos w=0.8u l=0.13u ng=1                ; as XDEp1
XDEp5 SEN sb2 dem VDD sg13_lv_pmos w=0.8u l=0.13u ng=1                  ; as XDEp1
XDEp6 SEN mb3 dem VDD sg13_lv_pmos w=0.8u l=0.13u ng=1                  ; as XDEp1
XDEn1 SEN ACQ den1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1                 ; SEN pull-down, static most of the time
XDEn2 den1 s1 den2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1                 ; SEN pull-down, static most of the time
XDEn3 den2 mb1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1                 ; SEN pull-down, static most of the time
XDEn4 SEN acq_n den3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1               ; SEN pull-down, static most of the time
XDEn5 den3 sb2 den4 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1                ; SEN pull-down, static most of the time
XDEn6 den4 mb3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1                 ; SEN pull-down, static most of the time
* SCLK = not (act_n or s1 or mb1)
XDLp1 dlm1 act_n VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1                 ; three in series drive SCLK, about 13 fF
XDLp2 dlm2 s1 dlm1 VDD sg13_lv_pmos w=1u l=0.13u ng=1                    ; as XDLp1
XDLp3 SCLK mb1 dlm2 VDD sg13_lv_pmos w=1u l=0.13u ng=1                   ; as XDLp1
XDLn1 SCLK act_n VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1               ; SCLK pull-down, static most of the time
XDLn2 SCLK s1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1                  ; SCLK pull-down, static most of the time
XDLn3 SCLK mb1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1                 ; SCLK pull-down, static most of the time
* sck_v = not ((m3 and not ACQ) or (sb1 and ACQ))
XAIp acq_n ACQ VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1                  ; static; a VSTORE-level high turns it fully off
XAIn acq_n ACQ VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1                 ; static
XDKp1 dkm m3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1                    ; SCK decode, minimum
XDKp4 dkm acq_n VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1                 ; SCK decode, minimum
XDKp2 sck_v sb1 dkm VDD sg13_lv_pmos w=0.3u l=0.13u ng=1                 ; SCK decode, minimum
XDKp3 sck_v ACQ dkm VDD sg13_lv_pmos w=0.3u l=0.13u ng=1                 ; SCK decode, minimum
XDKn1 sck_v m3 dkq VSS sg13_lv_nmos w=0.15u l=0.13u ng=1                 ; SCK decode, minimum
XDKn4 dkq acq_n VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1                ; SCK decode, minimum
XDKn2 sck_v sb1 dkn VSS sg13_lv_nmos w=0.15u l=0.13u ng=1                ; SCK decode, minimum
XDKn3 dkn ACQ VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1                  ; SCK decode, minimum
XDKip sck_n sck_v VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1               ; SCK decode, minimum
XDKin sck_n sck_v VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1              ; SCK decode, minimum

* SCK LEVEL SHIFTER
* With VCTL at 0 both inputs are off and PD holds SCK low.
XSXp sck_x SCK VSTORE VSTORE sg13_lv_pmos w=0.15u l=3u ng=1             ; long: the VCTL-level NMOS wins at ss, 0 C, where a 1 um one held both nodes mid-rail
XSYp SCK sck_x VSTORE VSTORE sg13_lv_pmos w=0.15u l=3u ng=1              ; as XSXp
XSXn sck_x sck_v VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1                ; Vgs = VCTL only
XSYn SCK sck_n VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1                  ; as XSXn
XSPD SCK PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1                    ; SCK low in power-down
.ends
