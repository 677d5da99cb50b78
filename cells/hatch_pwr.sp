.subckt hatch_pwr VIN VSTORE VSS PD BA BB GA_N GB_N SEG1 SEG0

* POWER-DOWN CONTROL
* In power-down VIN sits at Voc, 0.1 V above VSTORE, and every off device in
* the VIN domain would see the full 1.3 V. Off NMOS return through the footer,
* off PMOS hang from the header, so each leaks in a stack of two. The footer
* also carries the plate pull-downs, the largest off devices in power-down.
Xpdn_p pd_n PD VSTORE VSTORE sg13_lv_pmos w=0.15u l=1u ng=1            ; weak: wakes the footer and shifters over 20 ns, not in a spike
Xpdn_n pd_n PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1                ; static
Xpdv_p pdv pd_n VIN VIN sg13_lv_pmos w=0.5u l=0.13u ng=1               ; static; VIN-level power-down
Xpdv_n pdv pd_n foot VSS sg13_lv_nmos w=0.3u l=0.13u ng=1              ; static
Xhead head pdv VIN VIN sg13_lv_pmos w=48u l=0.25u ng=8                 ; L = 0.25 um: same current at slow, a sixth of the leak at fast
Xhpc headp pdv VIN VIN sg13_lv_pmos w=2u l=0.25u ng=1                  ; precharges only: its leak into the clamped boost nodes is a 24th of the main header's
Xs1n_p seg1_n SEG1 VSTORE VSTORE sg13_lv_pmos w=0.5u l=0.13u ng=1      ; static
Xs1n_n seg1_n SEG1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1            ; static
Xfoot foot pd_n VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4                ; Vgs = VSTORE, 130 ohm at slow in series with a pull-down

* PHASE A: SHIFTER TO VSTORE
* The latch's NMOS act at once and its weak PMOS a few ns later, so ua
* leads on the rising phase and ub on the falling one. The pull-downs follow
* ua and the pull-ups ub, so a pull-down is always off before its pull-up is
* on, and the other way. Power-down leaves the latch at phase low.
Xia_p ba_n BA VIN VIN sg13_lv_pmos w=3u l=0.13u ng=1                   ; 1 ns into the latch NMOS gate at slow
Xia_n ba_n BA foot VSS sg13_lv_nmos w=1u l=0.13u ng=1                  ; Vgs = VIN
Xsa_1 ua_a BA VSS VSS sg13_lv_nmos w=4.5u l=0.13u ng=1                 ; 1.9x the latch PMOS at slow, Vgs = VIN
Xsa_2 ub_a ba_n VSS VSS sg13_lv_nmos w=4.5u l=0.13u ng=1               ; 1.9x the latch PMOS at slow, Vgs = VIN
Xsa_3 ua_a ub_a VSTORE VSTORE sg13_lv_pmos w=0.15u l=0.5u ng=1         ; 5.6 uA at slow: the drawn latch nodes doubled the weak side's 9 ns
Xsa_4 ub_a ua_a VSTORE VSTORE sg13_lv_pmos w=0.15u l=0.5u ng=1         ; 5.6 uA at slow
Xxa_p x_a ua_a VSTORE VSTORE sg13_lv_pmos w=0.5u l=0.13u ng=1          ; minimum load on the latch
Xxa_n x_a ua_a VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1                ; minimum load on the latch
Xda_p1 pdg_am x_a VSTORE VSTORE sg13_lv_pmos w=1u l=0.5u ng=1          ; long: pull-down on 2 ns after the pull-ups are off
Xda_p2 pdg_a PD pdg_am VSTORE sg13_lv_pmos w=1u l=0.5u ng=1            ; long: pull-down on 2 ns after the pull-ups are off
Xda_n1 pdg_a x_a VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1                ; pull-down off in 0.3 ns
Xda_n2 pdg_a PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1               ; static
Xua_p1 ub_an ub_a VSTORE VSTORE sg13_lv_pmos w=0.5u l=0.13u ng=1       ; minimum load on the latch
Xua_n1 ub_an ub_a VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1             ; minimum load on the latch
Xua_p2 ub_ab ub_an VSTORE VSTORE sg13_lv_pmos w=3u l=0.13u ng=1        ; 0.5 ns into the 40 um of predriver gates
Xua_n2 ub_ab ub_an VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1            ; half its PMOS

* BOTTOM-PLATE DRIVER A (VIN)
* Pull-up gates swing 0 to VIN from VSTORE-level inputs: the NMOS are strong,
* the PMOS off hard, and only the off edge runs at Vsg = VIN.
Xpsa_p pus_a ub_ab VIN VIN sg13_lv_pmos w=12u l=0.13u ng=2             ; 2 ns off edge into the 48 um gate at slow
Xpsa_n pus_a ub_ab foot VSS sg13_lv_nmos w=1.5u l=0.13u ng=1           ; Vgs = VSTORE: 1 ns on edge
Xwoa_p1 wide_am seg1_n VSTORE VSTORE sg13_lv_pmos w=3u l=0.13u ng=1    ; wide predriver toggles only on continuous levels
Xwoa_p2 wide_a ub_an wide_am VSTORE sg13_lv_pmos w=3u l=0.13u ng=1     ; 0.5 ns into the wide predriver at slow
Xwoa_n1 wide_a seg1_n VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1           ; static
Xwoa_n2 wide_a ub_an VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1            ; pull-up off edge
Xpla_p pul_a wide_a VIN VIN sg13_lv_pmos w=24u l=0.13u ng=4            ; 3 ns off edge into the 162 um gate at slow
Xpla_n pul_a wide_a foot VSS sg13_lv_nmos w=3u l=0.13u ng=1            ; Vgs = VSTORE: 2 ns on edge
Xpua_s PA pus_a VIN VIN sg13_lv_pmos w=48u l=0.13u ng=8                ; sized at ss 0C 0.55V for tau 37 ns with the small output segment
Xpua_l PA pul_a VIN VIN sg13_lv_pmos w=162u l=0.13u ng=27              ; enabled by SEG1 on continuous levels; 1.5x drive at ss 0C at 40 uW
Xpda PA pdg_a foot VSS sg13_lv_nmos w=6u l=0.13u ng=2                  ; 190 ohm at slow; stacked on the footer in power-down
Xkpa PA pd_n VIN VIN sg13_lv_pmos w=0.5u l=0.13u ng=1                  ; parks the plate at VIN in power-down

* PHASE B: SHIFTER TO VSTORE
Xib_p bb_n BB VIN VIN sg13_lv_pmos w=3u l=0.13u ng=1                   ; same as phase A
Xib_n bb_n BB foot VSS sg13_lv_nmos w=1u l=0.13u ng=1                  ; same as phase A
Xsb_1 ua_b BB VSS VSS sg13_lv_nmos w=4.5u l=0.13u ng=1                 ; same as phase A
Xsb_2 ub_b bb_n VSS VSS sg13_lv_nmos w=4.5u l=0.13u ng=1               ; same as phase A
Xsb_3 ua_b ub_b VSTORE VSTORE sg13_lv_pmos w=0.15u l=0.5u ng=1         ; same as phase A
Xsb_4 ub_b ua_b VSTORE VSTORE sg13_lv_pmos w=0.15u l=0.5u ng=1         ; same as phase A
Xxb_p x_b ua_b VSTORE VSTORE sg13_lv_pmos w=0.5u l=0.13u ng=1          ; same as phase A
Xxb_n x_b ua_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1                ; same as phase A
Xdb_p1 pdg_bm x_b VSTORE VSTORE sg13_lv_pmos w=1u l=0.5u ng=1          ; same as phase A
Xdb_p2 pdg_b PD pdg_bm VSTORE sg13_lv_pmos w=1u l=0.5u ng=1            ; same as phase A
Xdb_n1 pdg_b x_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1                ; same as phase A
Xdb_n2 pdg_b PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1               ; same as phase A
Xub_p1 ub_bn ub_b VSTORE VSTORE sg13_lv_pmos w=0.5u l=0.13u ng=1       ; same as phase A
Xub_n1 ub_bn ub_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1             ; same as phase A
Xub_p2 ub_bb ub_bn VSTORE VSTORE sg13_lv_pmos w=3u l=0.13u ng=1        ; same as phase A
Xub_n2 ub_bb ub_bn VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1            ; same as phase A

* BOTTOM-PLATE DRIVER B (VIN)
Xpsb_p pus_b ub_bb VIN VIN sg13_lv_pmos w=12u l=0.13u ng=2             ; same as phase A
Xpsb_n pus_b ub_bb foot VSS sg13_lv_nmos w=1.5u l=0.13u ng=1           ; same as phase A
Xwob_p1 wide_bm seg1_n VSTORE VSTORE sg13_lv_pmos w=3u l=0.13u ng=1    ; same as the A wide pull-up predriver
Xwob_p2 wide_b ub_bn wide_bm VSTORE sg13_lv_pmos w=3u l=0.13u ng=1     ; same as the A wide pull-up predriver
Xwob_n1 wide_b seg1_n VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1           ; same as the A wide pull-up predriver
Xwob_n2 wide_b ub_bn VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1            ; same as the A wide pull-up predriver
Xplb_p pul_b wide_b VIN VIN sg13_lv_pmos w=24u l=0.13u ng=4            ; same as the A wide pull-up predriver
Xplb_n pul_b wide_b foot VSS sg13_lv_nmos w=3u l=0.13u ng=1            ; same as the A wide pull-up predriver
Xpub_s PB pus_b VIN VIN sg13_lv_pmos w=48u l=0.13u ng=8                ; same as the A small pull-up, so the phases match
Xpub_l PB pul_b VIN VIN sg13_lv_pmos w=162u l=0.13u ng=27              ; same as the A wide pull-up
Xpdb PB pdg_b foot VSS sg13_lv_nmos w=6u l=0.13u ng=2                  ; same as the A pull-down
Xkpb PB pd_n VIN VIN sg13_lv_pmos w=0.5u l=0.13u ng=1                  ; same as the A plate keeper

* FLYING CAPACITORS
* 4 units of 6.24 pF a phase, under the kit's 8 pF unit limit
Xcfa1 TA PA cap_cmim w=64.5u l=64.5u                                   ; 6.2 pF unit, four a phase for 25 pF, matched for the common centroid
Xcfa2 TA PA cap_cmim w=64.5u l=64.5u                                   ; 6.2 pF unit, four a phase for 25 pF, matched for the common centroid
Xcfa3 TA PA cap_cmim w=64.5u l=64.5u                                   ; 6.2 pF unit, four a phase for 25 pF, matched for the common centroid
Xcfa4 TA PA cap_cmim w=64.5u l=64.5u                                   ; 6.2 pF unit, four a phase for 25 pF, matched for the common centroid
Xcfb1 TB PB cap_cmim w=64.5u l=64.5u                                   ; 6.2 pF unit, four a phase for 25 pF, matched for the common centroid
Xcfb2 TB PB cap_cmim w=64.5u l=64.5u                                   ; 6.2 pF unit, four a phase for 25 pF, matched for the common centroid
Xcfb3 TB PB cap_cmim w=64.5u l=64.5u                                   ; 6.2 pF unit, four a phase for 25 pF, matched for the common centroid
Xcfb4 TB PB cap_cmim w=64.5u l=64.5u                                   ; 6.2 pF unit, four a phase for 25 pF, matched for the common centroid

* GATE BOOST
* Auxiliary cross-coupled doubler. Its top nodes swing VIN to 2 VIN and carry
* only gate load, so the input switch keeps Vgs near VIN at the end of its phase.
* An input switch's boost is launched by a NAND of its own plate's pull-down
* gate and the other phase's buffered shifter output. It rises once that plate
* is down and the other phase is up, and never overlaps the other boost in the
* guard, where each would drain the other through its refresh switch. The NAND
* runs on VSTORE so that the boost ends before the plate's own pull-up at slow
* and 10 MHz. The aux pull-down returns through the footer, because in
* power-down the aux pull-up sits near Vsg = 0 behind the header.
Xlna_p1 launch_b pdg_a VSTORE VSTORE sg13_lv_pmos w=1u l=0.13u ng=1     ; beside its plate's pull-down, so the slow pdg_a wire stays short
Xlna_p2 launch_b ub_bb VSTORE VSTORE sg13_lv_pmos w=2u l=0.13u ng=1     ; ends the boost: 25 fF of aux gates in 0.3 ns
Xlna_n1 launch_b pdg_a launch_bm VSS sg13_lv_nmos w=2u l=0.13u ng=1     ; the last input at slow and high f
Xlna_n2 launch_bm ub_bb foot VSS sg13_lv_nmos w=2u l=0.13u ng=1         ; footed for power-down
Xaxa_p aux_b launch_b head VIN sg13_lv_pmos w=12u l=0.13u ng=2          ; 3 ns edge into the boosted gate at slow; off hard at VSTORE
Xaxa_n aux_b launch_b foot VSS sg13_lv_nmos w=2u l=0.13u ng=1           ; Vgs = VSTORE: off before the plate's pull-up at 10 MHz
Xlnb_p1 launch_a pdg_b VSTORE VSTORE sg13_lv_pmos w=1u l=0.13u ng=1     ; same as the launch NAND of switch A
Xlnb_p2 launch_a ub_ab VSTORE VSTORE sg13_lv_pmos w=2u l=0.13u ng=1     ; same as the launch NAND of switch A
Xlnb_n1 launch_a pdg_b launch_am VSS sg13_lv_nmos w=2u l=0.13u ng=1     ; same as the launch NAND of switch A
Xlnb_n2 launch_am ub_ab foot VSS sg13_lv_nmos w=2u l=0.13u ng=1         ; same as the launch NAND of switch A
Xaxb_p aux_a launch_a head VIN sg13_lv_pmos w=12u l=0.13u ng=2          ; same as the aux driver of switch A
Xaxb_n aux_a launch_a foot VSS sg13_lv_nmos w=2u l=0.13u ng=1           ; same as the aux driver of switch A
Xcba boost_a aux_a cap_cmim w=36.5u l=55u                              ; 3 pF, 15x the input switch gate: each % of boost lost is 5 mV of drive at slow
Xcbb boost_b aux_b cap_cmim w=36.5u l=55u                              ; same as the A boost capacitor
Xrsa boost_a boost_b VIN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1          ; refills the idle boost node to VIN; small for its leak in power-down
Xrsb boost_b boost_a VIN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1          ; same as the A refresh switch
* From a cold start the boost nodes sit at VSS, and a refresh switch gated by
* the other boost node holds them there. The precharge takes its gate from
* the plate pull-down's gate, a VSTORE-level node that is high only while its
* boost node is low and its aux plate down. In power-down it sits at Vgs = 0
* with the full VIN across it into the clamped boost node, so its drain comes
* from a narrow header of its own rather than the stage's wide one.
Xpca boost_a pdg_a headp VSS sg13_lv_nmos w=8u l=0.25u ng=2            ; near VIN Vgs = VSTORE - VIN, subthreshold at ss 0C, so wide
Xpcb boost_b pdg_b headp VSS sg13_lv_nmos w=8u l=0.25u ng=2            ; same as the A precharge
* In power-down the clamps hold the boost nodes at VSS and the aux pull-downs
* hold their plates, so the input switches are hard off with their sources
* near VSTORE.
Xcla boost_a PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1               ; static
Xclb boost_b PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1               ; static

* INPUT SWITCHES
Xina TA boost_b VIN VSS sg13_lv_nmos w=100u l=0.13u ng=20              ; 450 ohm at ss 0C with Vgs 0.55V, recharge at 10 MHz
Xinb TB boost_a VIN VSS sg13_lv_nmos w=100u l=0.13u ng=20              ; same as the A input switch, so the phases match

* BULK SELECTORS
Xbsa1 TA VSTORE well_a well_a sg13_lv_pmos w=2u l=0.13u ng=1           ; carries only the well's charge
Xbsa2 VSTORE TA well_a well_a sg13_lv_pmos w=2u l=0.13u ng=1           ; carries only the well's charge
Xbsb1 TB VSTORE well_b well_b sg13_lv_pmos w=2u l=0.13u ng=1           ; carries only the well's charge
Xbsb2 VSTORE TB well_b well_b sg13_lv_pmos w=2u l=0.13u ng=1           ; carries only the well's charge
Xcwa well_a VSS cap_cmim w=33u l=33u                                   ; 1.65 pF: over 20x the segment gates it switches
Xcwb well_b VSS cap_cmim w=33u l=33u                                   ; same as the A well reservoir
* Neither selector conducts while the top plate sits within a threshold of
* VSTORE, so the keepers hold the wells at VSTORE and refill them after each
* gate edge. Above VSTORE by more than a threshold, at wake, the selector wins.
Xkwa well_a VSS VSTORE well_a sg13_lv_pmos w=2u l=0.25u ng=1           ; 600 ohm: refills a gate edge in 1 ns
Xkwb well_b VSS VSTORE well_b sg13_lv_pmos w=2u l=0.25u ng=1           ; same as the A keeper

* WINDOW SHIFTER A (VIN TO WELL RAIL)
* A window opens only inside its phase, so the all-zero inputs of power-down
* and wake keep it shut.
Xgia_p gon_a GA_N VIN VIN sg13_lv_pmos w=2u l=0.25u ng=1               ; 1 ns into the set gate at slow
Xgia_n gon_a GA_N foot VSS sg13_lv_nmos w=1u l=0.13u ng=1              ; static in power-down
Xlsa_s1 wc_a gon_a lsa_m VSS sg13_lv_nmos w=2u l=0.13u ng=1            ; 3x the latch PMOS at slow, Vgs = VIN
Xlsa_s2 lsa_m ub_ab VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1             ; phase high, Vgs = VSTORE
Xlsa_r1 wo_a GA_N VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1               ; closes on the window input itself
Xlsa_r2 wo_a ub_an VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1              ; closes when the phase ends first
Xlsa_pc wc_a wo_a well_a well_a sg13_lv_pmos w=0.15u l=2u ng=1         ; 1.4 uA at slow
Xlsa_po wo_a wc_a well_a well_a sg13_lv_pmos w=0.15u l=2u ng=1         ; 1.4 uA at slow
Xlca_p wn_a wo_a well_a well_a sg13_lv_pmos w=0.5u l=0.13u ng=1        ; follows wo, whose fall is the fast closing edge
Xlca_n wn_a wo_a VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1              ; minimum load on the latch
Xlba_p win_a wn_a well_a well_a sg13_lv_pmos w=1u l=0.13u ng=1         ; drives the small-segment NAND only
Xlba_n win_a wn_a VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1             ; closing edge

* WINDOW SHIFTER B (VIN TO WELL RAIL)
Xgib_p gon_b GB_N VIN VIN sg13_lv_pmos w=2u l=0.25u ng=1               ; same as shifter A
Xgib_n gon_b GB_N foot VSS sg13_lv_nmos w=1u l=0.13u ng=1              ; same as shifter A
Xlsb_s1 wc_b gon_b lsb_m VSS sg13_lv_nmos w=2u l=0.13u ng=1            ; same as shifter A
Xlsb_s2 lsb_m ub_bb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1             ; same as shifter A
Xlsb_r1 wo_b GB_N VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1               ; same as shifter A
Xlsb_r2 wo_b ub_bn VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1              ; same as shifter A
Xlsb_pc wc_b wo_b well_b well_b sg13_lv_pmos w=0.15u l=2u ng=1         ; same as shifter A
Xlsb_po wo_b wc_b well_b well_b sg13_lv_pmos w=0.15u l=2u ng=1         ; same as shifter A
Xlcb_p wn_b wo_b well_b well_b sg13_lv_pmos w=0.5u l=0.13u ng=1        ; same as shifter A
Xlcb_n wn_b wo_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1              ; same as shifter A
Xlbb_p win_b wn_b well_b well_b sg13_lv_pmos w=1u l=0.13u ng=1         ; same as shifter A
Xlbb_n win_b wn_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1             ; same as shifter A

* OUTPUT GATE DRIVERS (WELL RAIL)
* Supplied from the bulk-selector node, so an off switch has its gate at max(top, VSTORE)
Xgsa_p1 gate_a0 win_a well_a well_a sg13_lv_pmos w=1u l=0.13u ng=1     ; small-segment NAND pull-up, 1 um for the 8 um switch gate
Xgsa_p2 gate_a0 SEG0 well_a well_a sg13_lv_pmos w=0.5u l=0.13u ng=1    ; static
Xgsa_n1 gate_a0 win_a gsa_mid VSS sg13_lv_nmos w=2u l=0.13u ng=1       ; twice the PMOS for the two-high stack
Xgsa_n2 gsa_mid SEG0 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1            ; twice the PMOS for the two-high stack
Xlla_p1 winl_am wn_a well_a well_a sg13_lv_pmos w=1u l=0.13u ng=1     ; large-segment window, so win_a no longer drives its gates
Xlla_p2 winl_a seg1_n winl_am well_a sg13_lv_pmos w=1u l=0.13u ng=1    ; held low with SEG1 off, so the large driver stays quiet
Xlla_n1 winl_a wn_a VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1           ; closing edge
Xlla_n2 winl_a seg1_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1         ; static
Xgla_p1 gate_a1 winl_a well_a well_a sg13_lv_pmos w=3u l=0.13u ng=1    ; large-segment driver, 3x the small NAND for the 24 um switch
Xgla_n1 gate_a1 winl_a VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1          ; opening edge
Xgsb_p1 gate_b0 win_b well_b well_b sg13_lv_pmos w=1u l=0.13u ng=1     ; same as the A small-segment NAND
Xgsb_p2 gate_b0 SEG0 well_b well_b sg13_lv_pmos w=0.5u l=0.13u ng=1    ; same as the A small-segment NAND
Xgsb_n1 gate_b0 win_b gsb_mid VSS sg13_lv_nmos w=2u l=0.13u ng=1       ; same as the A small-segment NAND
Xgsb_n2 gsb_mid SEG0 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1            ; same as the A small-segment NAND
Xllb_p1 winl_bm wn_b well_b well_b sg13_lv_pmos w=1u l=0.13u ng=1     ; same as the A large-segment window
Xllb_p2 winl_b seg1_n winl_bm well_b sg13_lv_pmos w=1u l=0.13u ng=1    ; same as the A large-segment window
Xllb_n1 winl_b wn_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1           ; same as the A large-segment window
Xllb_n2 winl_b seg1_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1         ; same as the A large-segment window
Xglb_p1 gate_b1 winl_b well_b well_b sg13_lv_pmos w=3u l=0.13u ng=1    ; same as the A large-segment driver
Xglb_n1 gate_b1 winl_b VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1          ; same as the A large-segment driver

* OUTPUT SWITCHES
Xoa0 VSTORE gate_a0 TA well_a sg13_lv_pmos w=8u l=0.13u ng=2           ; small segment, 350 ohm at ss 0C
Xoa1 VSTORE gate_a1 TA well_a sg13_lv_pmos w=24u l=0.13u ng=6          ; large segment, 3x the small
Xob0 VSTORE gate_b0 TB well_b sg13_lv_pmos w=8u l=0.13u ng=2           ; same as the A small segment
Xob1 VSTORE gate_b1 TB well_b sg13_lv_pmos w=24u l=0.13u ng=6          ; same as the A large segment

.ends
