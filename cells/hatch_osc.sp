.subckt hatch_osc VDD VSS PD IB FC5 FC4 FC3 FC2 FC1 FC0 CLK VSN VSP
* f = Iring / (6 C Vtrip), Iring = k (4 + FC[3:0]) x IB / w(FC[5:4]), w = 147, 27, 5, 1
* The range divides IB at the input diode and the mantissa sums its copies, so every
* current path holds one NMOS diode (VSN) and one PMOS diode (VSP) and nothing
* code-dependent reaches the ring. Range steps of 5 to 5.4 against a mantissa of 19/4
* keep the law monotonic (6 to 14 % at each range boundary) with 700:1 in current,
* about 10 % a code; the ring's f follows about the 0.8th power of its current.
* FC 0 keeps the current well above the off leakage of the ring's input devices at
* ff, 70 C, where the bias is 3.8 times its slow-corner value.

* RANGE
* switched input diode: 1 unit always, 4 unless FC5 and FC4, 22 unless FC5, 120 at FC5 = FC4 = 0
XD0 IB IB VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1                   ; unit: Vsg below 0.4 V at ss, 0 C, FC 63
XD1 IB IB d1 VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 m=4
XD2 IB IB d2 VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 m=22
XD3 IB IB d3 VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 m=120
* source switches: a VSTORE-level high turns them fully off
XS1a d1 FC5 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XS1b d1 FC4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XS2 d2 FC5 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XS3a d3 FC5 d3m VDD sg13_lv_pmos w=0.6u l=0.13u ng=1                    ; carries 120/147 of IB at FC 0
XS3b d3m FC4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1

* MANTISSA
* copies at 1.2 times the diode unit, summed into VSN
XM5 VSN IB VDD VDD sg13_lv_pmos w=0.6u l=0.8u ng=1 m=4                  ; four units: the mantissa never falls below 4/19
XM0 m0 IB VDD VDD sg13_lv_pmos w=0.6u l=0.8u ng=1 m=1
XM1 m1 IB VDD VDD sg13_lv_pmos w=0.6u l=0.8u ng=1 m=2
XM2 m2 IB VDD VDD sg13_lv_pmos w=0.6u l=0.8u ng=1 m=4
XM3 m3 IB VDD VDD sg13_lv_pmos w=0.6u l=0.8u ng=1 m=8
* drain switches: gates at VSTORE level, VSN below 0.45 V, so on is hard on
XW0 VSN FC0 m0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XW1 VSN FC1 m1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XW2 VSN FC2 m2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XW3 VSN FC3 m3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* STARVING BIASES
* short NMOS: a long lv NMOS runs its diode at a few tens of mV at ff, 70 C
XNB VSN VSN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=2                ; diode, two units
XNC VSP VSN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=2                ; same current into the PMOS diode
XPB VSP VSP VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=2                ; diode, two units

* RING
* Three stages starved on both edges by equal currents, so CLK has a 50 % duty (52 % at
* typical, the VSP copy running a little below VSN) and a stage delay is T/6 by
* construction. Long input devices keep the stage's gain where the starving current is
* lowest: a short one carries the whole starving current from a tenth of the rail at
* ff, 70 C, so both sides of a stage conduct at once and the swing collapses. The starving devices sit next to the output:
* at the rail their drains would charge while off and dump onto the output.
* Stage 1 is a NOR with PD, which holds r1 low, r2 high and r3 low; the output
* holds CLK low, so CLK rises at release and the ring runs on from a defined state.
XP1d p1d PD VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1                    ; VSTORE-level PD turns it fully off
XP1i p1 r3 p1d VDD sg13_lv_pmos w=0.5u l=0.6u ng=1                      ; long: weaker than the starver at mid-rail at ff, 70 C, FC 0, so the stage keeps its gain
XP1s r1 VSP p1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=2                 ; starving PMOS, copy of the VSP diode
XN1s r1 VSN n1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=2                 ; starving NMOS, copy of the VSN diode
XN1i n1 r3 VSS VSS sg13_lv_nmos w=0.3u l=0.6u ng=1
XN1d r1 PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XP2i p2 r1 VDD VDD sg13_lv_pmos w=0.5u l=0.6u ng=1
XP2s r2 VSP p2 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=2
XN2s r2 VSN n2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=2
XN2i n2 r1 VSS VSS sg13_lv_nmos w=0.3u l=0.6u ng=1
XP3i p3 r2 VDD VDD sg13_lv_pmos w=0.5u l=0.6u ng=1
XP3s r3 VSP p3 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=2
XN3s r3 VSN n3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=2
XN3i n3 r2 VSS VSS sg13_lv_nmos w=0.3u l=0.6u ng=1

* OUTPUT
* x = not r3 and not PD, read near the middle of the ring's swing, then squared into CLK
XOP1 co PD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1                       ; VSTORE-level PD turns it fully off; wide, so r3 sets the threshold
XOP2 cx r3 co VDD sg13_lv_pmos w=1u l=0.13u ng=1                       ; trips near 0.4 V: at ff, 70 C, FC 0 the ring swings 0.25 to 0.55 V
XON1 cx r3 VSS VSS sg13_lv_nmos w=0.3u l=0.3u ng=1
XON2 cx PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XOIp cy cx VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XOIn cy cx VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XOQp CLK cy VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1                      ; drives the clock generator and its wire, about 25 fF
XOQn CLK cy VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends
