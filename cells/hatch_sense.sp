.subckt hatch_sense VDD VSTORE VSS VIN SEN SCLK CMP

* SAMPLE WINDOW
* The divider conducts from SEN's rise until SCLK rises or a 0.5 us timer runs out,
* whichever comes first. DONE_N falls at either and is set again while SEN is low, so the
* tap floats through the decision and gets its kick charge back at precharge. SEN rises
* several periods ahead of SCLK, so at high levels the window spans most of a sense
* period and the chain's own capacitance settles before it is cut, while at low levels
* the timer bounds the divider's energy.
XDONEP DONE DONE_N VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1          ; DONE follows DONE_N fast
XDONEN DONE DONE_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XKEEPP DONE_N DONE VDD VDD sg13_lv_pmos w=0.15u l=2u ng=1            ; weak keeper, overdriven by set and clear
XKEEPN DONE_N DONE VSS VSS sg13_lv_nmos w=0.15u l=4u ng=1            ; the clear is a PMOS at Vsg 0.55 V, ss 0 C
XSET DONE_N SCLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1            ; SCLK ends the window
XCLEAR DONE_N SEN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1             ; rearms while SEN is low
XSETT DONE_N TIMER VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1          ; the timer ends the window

* TIMER
XSENNP SEN_N SEN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XSENNN SEN_N SEN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XRTIME SEN TIMER VSS rhigh w=0.5u l=136u b=6                         ; 7 segments, 3.1 Mohm
XCTIME TIMER VSS cap_cmim w=6.8u l=6.8u                              ; 69 fF: crosses XSETT's threshold after 0.6 us, 25 fJ a decision
XRTIMEN TIMER SEN_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1         ; empties the timer while SEN is low

* WINDOW SHIFTER
* NAND on VSTORE of two VCTL-level inputs: with VCTL cut every input reads 0, so the
* divider is off in power-down. A VCTL-level high leaves its pull-ups at Vsg = VSTORE - VCTL
* while the window is open; thick-oxide devices carry 1 nA there at typical, lv ones 50.
XNANDP1 OPEN_N SEN VSTORE VSTORE sg13_hv_pmos w=0.3u l=2u ng=1       ; 0.3 uA at Vsg 1.0 V, slow
XNANDP2 OPEN_N DONE_N VSTORE VSTORE sg13_hv_pmos w=0.3u l=2u ng=1
XNANDN1 OPEN_N SEN STACK VSS sg13_lv_nmos w=0.5u l=0.13u ng=1        ; Vgs = VCTL, 0.55 V at slow
XNANDN2 STACK DONE_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XOPENP OPEN OPEN_N VSTORE VSTORE sg13_lv_pmos w=0.15u l=0.5u ng=1    ; weak, bounds crowbar on the slow closing edge
XOPENN OPEN OPEN_N VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1

* DIVIDER
* Rhigh serpentines of equal 136 um segments: 5 above the tap, 5 below, 1 below the bottom
* switch, ratio 6/11. The switches cut the chain so that the floating part is symmetric
* about the tap: its own capacitance then collapses to the tap voltage, not to VSTORE/2.
XSWTOP TOP OPEN_N VSTORE VSTORE sg13_lv_pmos w=0.3u l=0.5u ng=1      ; 25 kohm at slow, 80 pA off at fast; small for its channel charge
XRUP TOP TAP VSS rhigh w=0.5u l=136u b=4                             ; 5 segments, 2.2 Mohm, 4.8 Mohm chain
XRDOWN TAP LOW VSS rhigh w=0.5u l=136u b=4                           ; 5 segments
XSWBOT LOW OPEN LOWEND VSS sg13_hv_nmos w=1u l=0.45u ng=1            ; thick oxide: 4 pA off at fast, lv leaks 2 nA
XRBOTTOM LOWEND VSS VSS rhigh w=0.5u l=136.54u                       ; one segment plus the others' bend share

* HOLD CAPACITOR
* Eleven equal units, six to VSTORE and five to VSS: the capacitors alone divide VSTORE by
* the resistors' ratio, so the tap is at its value from power-up and follows storage ripple
* between decisions. The divider only corrects their mismatch and leakage.
XCTAP1 TAP VSTORE cap_cmim w=7.8u l=7.8u                             ; 91 fF a unit, 1 pF in all, kick 15 mV common mode
XCTAP2 TAP VSTORE cap_cmim w=7.8u l=7.8u
XCTAP3 TAP VSTORE cap_cmim w=7.8u l=7.8u
XCTAP4 TAP VSTORE cap_cmim w=7.8u l=7.8u
XCTAP5 TAP VSTORE cap_cmim w=7.8u l=7.8u
XCTAP6 TAP VSTORE cap_cmim w=7.8u l=7.8u
XCTAP7 TAP VSS cap_cmim w=7.8u l=7.8u
XCTAP8 TAP VSS cap_cmim w=7.8u l=7.8u
XCTAP9 TAP VSS cap_cmim w=7.8u l=7.8u
XCTAP10 TAP VSS cap_cmim w=7.8u l=7.8u
XCTAP11 TAP VSS cap_cmim w=7.8u l=7.8u

* INPUT
* The VIN side copies the tap's capacitance and floats with it from SCLK's rise to the
* precharge, so the gate-charge kick is common mode and both get it back. The filter can
* then be short against the decision spacing without letting the input recover alone.
XRIN VIN INR VSS rhigh w=0.5u l=136u                                 ; 0.44 Mohm, 0.44 us: a fifth of 8 periods at 10 uW
* The switch's well sits on VIN, not VCTL: in power-down VCTL is clamped to VSS while the input
* rests at Voc, and a well on VCTL forward-biases the drain (1.6 uA at fast).
XINSW INP SCLK INR VIN sg13_lv_pmos w=0.15u l=0.13u ng=1             ; Vsg = VIN while SCLK is low; 0.1 fC of channel charge
XCINP INP VSS cap_cmim w=26u l=26u

* STRONGARM
XTAIL TAIL SCLK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1               ; switch, Vgs = VCTL
XIN1 X1 INP TAIL VSS sg13_lv_nmos w=4u l=1u ng=2                     ; 4 um2 for matching; 15 fC of channel charge
XIN2 X2 TAP TAIL VSS sg13_lv_nmos w=4u l=1u ng=2
XLN1 OUTA OUTB X1 VSS sg13_lv_nmos w=1u l=0.5u ng=1                  ; latch offset divided by pair gain
XLN2 OUTB OUTA X2 VSS sg13_lv_nmos w=1u l=0.5u ng=1
XLP1 OUTA OUTB VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1
XLP2 OUTB OUTA VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1
* The precharge devices are long: at l = 0.13 um their mismatched current at Vsg = 0
* against the weak-inversion evaluation gave 20 mV of offset sigma, at l = 2 um 3.5 mV.
XPRA OUTA SCLK VDD VDD sg13_lv_pmos w=0.5u l=2u ng=1                 ; precharges in 45 ns at slow
XPRB OUTB SCLK VDD VDD sg13_lv_pmos w=0.5u l=2u ng=1
XPR1 X1 SCLK VDD VDD sg13_lv_pmos w=0.5u l=2u ng=1                   ; clears the pair's memory
XPR2 X2 SCLK VDD VDD sg13_lv_pmos w=0.5u l=2u ng=1

* DECISION PULSES
* OUTA falls when VIN is above the tap.
XUPP UP OUTA VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XUPN UP OUTA VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XDOWNP DOWN OUTB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1             ; equal load on OUTB
XDOWNN DOWN OUTB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* RESULT LATCH AND SHIFTER
* Ratioed latch on VSTORE: a VCTL-level pulse (0.55 V at slow) overdrives its long pull-ups.
* It changes only when the result does, and holds through power-down.
XSETCMP CMP_N UP VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1              ; 3 uA at Vgs 0.55 V, ss 0 C
XRESETCMP CMP DOWN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XCMPP CMP CMP_N VSTORE VSTORE sg13_lv_pmos w=0.15u l=8u ng=1          ; 0.4 uA at Vsg 1.0 V, an eighth of the set
XCMPN CMP CMP_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XCMPNP CMP_N CMP VSTORE VSTORE sg13_lv_pmos w=0.15u l=8u ng=1
XCMPNN CMP_N CMP VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends hatch_sense
