.subckt hatch_osc VDD VSS PD IB FC5 FC4 FC3 FC2 FC1 FC0 CLK VSN VSP
* f = Iring / (6 C Vtrip), Iring = k (3 + FC[3:0]) x IB / w(FC[5:4]), k = 5/3, w = 304, 44, 7, 1
* The range divides IB at the input diode and the mantissa sums its copies, so every
* current path holds one NMOS diode (VSN) and one PMOS diode (VSP) and nothing
* code-dependent reaches the ring. Range steps of 6.3 to 7 against a mantissa of 18/3
* keep the law monotonic (5 to 17 % at each range boundary) with 1800:1 in current.
* The ring's f follows the current sublinearly: at ss, 0 C, 0.55 V the top code is held
* by the VSN diode's headroom, and at ff, 70 C, FC 0 by leakage, so the current range
* is three times the wanted 33:1 in f.

* RANGE
* switched input diode: 1 unit always, 6 unless FC5 and FC4, 37 unless FC5, 260 at FC5 = FC4 = 0
XD0 IB IB VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1                   ; unit: Vsg below 0.4 V at ss, 0 C, FC 63
XD1 IB IB d1 VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 m=6
XD2 IB IB d2 VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 m=37
XD3 IB IB d3 VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 m=260
* source switches: a VSTORE-level high turns them fully off
XS1a d1 FC5 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XS1b d1 FC4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XS2 d2 FC5 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XS3a d3 FC5 d3m VDD sg13_lv_pmos w=0.6u l=0.13u ng=1                    ; carries 260/304 of IB at FC 0
XS3b d3m FC4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1

* MANTISSA
* copies at 5/3 of the diode unit's W/L, summed into VSN
XM5 VSN IB VDD VDD sg13_lv_pmos w=0.8u l=0.8u ng=1 m=3                  ; three units: the mantissa spans 18/3, the range step
XM0 m0 IB VDD VDD sg13_lv_pmos w=0.8u l=0.8u ng=1 m=1
XM1 m1 IB VDD VDD sg13_lv_pmos w=0.8u l=0.8u ng=1 m=2
XM2 m2 IB VDD VDD sg13_lv_pmos w=0.8u l=0.8u ng=1 m=4
XM3 m3 IB VDD VDD sg13_lv_pmos w=0.8u l=0.8u ng=1 m=8
* drain switches: gates at VSTORE level, VSN below 0.48 V, so on is hard on
XW0 VSN FC0 m0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1                     ; short: a long lv NMOS leaks more when off
XW1 VSN FC1 m1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XW2 VSN FC2 m2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XW3 VSN FC3 m3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* STARVING BIASES
* short NMOS: a long lv NMOS runs its diode at a few tens of mV at ff, 70 C
XNB VSN VSN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=2                ; diode, two units
XNC VSP VSN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=2                ; same current into the PMOS diode
XPB VSP VSP VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=2                ; diode, two units

* RING
* Three stages starved on both edges by equal currents, so CLK has about a 50 % duty and
* a stage delay is T/6. The starvers sit at the rails and the input devices at the
* output: each input device then works as a cascode on its starver, so a stage keeps a
* gain of gm ro while both sides conduct. With the inputs at the rails they sat in deep
* triode at mid-rail, the gain fell below 2 at ff, 70 C and the ring settled at mid-rail.
* PD pulls r1 low against the starved pull-up, which holds r2 high and r3 low.
XP1s p1 VSP VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=2                ; starving PMOS, copy of the VSP diode
XP1i r1 r3 p1 VDD sg13_lv_pmos w=0.5u l=0.45u ng=1                      ; 0.45 um: less gate load than 0.6 for the top code at slow, less leakage than 0.3 at FC 0, fast
XN1i r1 r3 n1 VSS sg13_lv_nmos w=0.3u l=0.45u ng=1                      ; as XP1i
XN1s n1 VSN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=2                ; starving NMOS, copy of the VSN diode
XN1d r1 PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1                    ; VSTORE-level PD beats the starved pull-up
XP2s p2 VSP VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=2
XP2i r2 r1 p2 VDD sg13_lv_pmos w=0.5u l=0.45u ng=1
XN2i r2 r1 n2 VSS sg13_lv_nmos w=0.3u l=0.45u ng=1
XN2s n2 VSN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=2
XP3s p3 VSP VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=2
XP3i r3 r2 p3 VDD sg13_lv_pmos w=0.5u l=0.45u ng=1
XN3i r3 r2 n3 VSS sg13_lv_nmos w=0.3u l=0.45u ng=1
XN3s n3 VSN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=2

* OUTPUT
* cx = not r3 and not PD, squared into CLK. r3 is low in power-down, so CLK rises at
* release and the ring's first period follows at once.
XOP1 co PD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1                       ; VSTORE-level PD turns it fully off; wide, so r3 sets the threshold
XOP2 cx r3 co VDD sg13_lv_pmos w=0.5u l=0.13u ng=1                      ; reader: r3 carries little more gate than r1 and r2
XON1 cx r3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XON2 cx PD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XOIp cy cx VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XOIn cy cx VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XOQp CLK cy VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1                      ; drives the clock generator and its wire, about 25 fF
XOQn CLK cy VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends
