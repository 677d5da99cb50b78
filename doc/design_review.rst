Design review
=============

This is the one review table of HATCH. It holds the findings of the plan's first review (R1 to
R14), the cases of the second review of the plan (C1, C2), the findings on the plan as amended
after the first transistor cut (S1 to S5), the third review of the landed circuit (T1 to
T14), and the faults that our own runs showed (F1 to F17). Each row gives the failing case,
its severity, the fix or the reason for none, and the test or run that covers it. Figures
are in the README's results table, with the run that made them.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Controller clock power at the CLK rate would cost 9 to 15 PCE points and no figure
       would show it.
     - High
     - hatch_ctrl runs on SCK = CLK/16 (CLK/4 while acquiring) from the transistor prescaler in
       hatch_clkgen, so the prescaler's power is in every PCE run and in control_power.
     - pce10 (p_nw, from its own metered run); the controller's own power at the SCK rate waits for the stock-flow script
       (signoff/pending: ctrl_flow).
   * - R2
     - A discontinuous 10 uW level runs at f/eta, so a plain control-power deck measures at the
       wrong code.
     - High
     - pce10 predicts the held level from block runs at its corner, meters the control supplies
       in the same run (control_power) and prints eta and f.
     - pce10.
   * - R3
     - VIN-side switches near threshold at slow, so no code holds VIN.
     - High
     - Input-switch gates boosted by an auxiliary cross-coupled doubler; bottom-plate pull-ups
       sized at ss, 0 C, 0.55 V.
     - overdrive at slow (input_switch_overdrive, recharge_shortfall, drive_margin); pce10 and
       loop at slow.
   * - R4
     - Plate parasitics cost about 3 points per 1 % of C_fly.
     - Medium
     - Top plate at most 1 %, bottom at most 1.5 % of C_fly, estimated in the schematic.
     - noload (top_plate_parasitic, bottom_plate_parasitic); extracted values wait for the
       drawn hatch_pwr (signoff/pending: drawn_hatch_pwr).
   * - R5
     - Power-down leakage through the wide pull-up and from VIN to VSTORE.
     - High
     - hatch_pwr parks both bottom plates at VIN from its own PD input, output switches off at
       their bulk-selector node.
     - pdleak at fast with Cin at Voc; pwrleak for the stage alone.
   * - R6
     - Wake from Voc puts up to 2.6 V on an output-switch gate oxide.
     - High
     - Wake at the top level; stress bench at 1.5 V.
     - Stress bench at the fast corner, not built yet (signoff/pending: stress).
   * - R7
     - A delay line that tracks only VSN/VSP shrinks the window at low codes if the ring has
       code-dependent loads.
     - Medium
     - Exponential code law in the starving current only; nothing code-dependent in the ring.
     - osc (osc_low, osc_high) and window (window_fraction) at FC 0, 32 and 63.
   * - R8
     - A harness resistor of rhigh moves the available power with the resistor corner.
     - High
     - Ideal Thevenin fixture and load; Cin and bank are cap_cmim.
     - p_avail_uw printed by every PCE bench.
   * - R9
     - Phase polarity at the power stage unstated; a wrong polarity shorts storage to the input.
     - High
     - Truth table at the switch terminals; non-inverting VIN-domain drivers.
     - phases (phase_violations at the plates and gates of hatch_pwr); reverse (reverse_charge).
   * - R10
     - PCE at the macro's VSTORE pin missed the control blocks' energy.
     - High
     - PCE at the storage bank terminal; PCE benches run the top with FORCE and LVL.
     - tests/test_measure.py control-draw case; PCE benches on cells/hatch.sp.
   * - R11
     - A gated divider restarting from a rail costs power and kickback.
     - Medium
     - Divider switched at both ends with a held tap; matched series R and C on the VIN input.
     - sense (sense_trip over 16 samples a corner, sense_kickback, sense_power).
   * - R12
     - A wrapping level register or a low reset level never settles.
     - High
     - Saturating counter, reset to the top level, acquisition by halving.
     - tests/ctrl/loop_tb.sv (CMP held at 1 and at 0 for twice the level count) through
       tests/test_ctrl.py; loop.
   * - R13
     - Power-down benches from the wrong start read before the leak path opens.
     - Medium
     - pdleak, wake and loop start Cin at Voc and take their operating point in power-down;
       biasstart refers to the designed band; wake prints nothing if bias or packet is missing.
     - pdleak, wake, biasstart decks; tests/test_wakefigure.py.
   * - R14
     - CI time did not add up.
     - Medium
     - PCE benches predict the level from block runs and run the top once (a second run only to
       correct the level); the CI counted in clock periods of the top.
     - CI wall time printed by .ci/run; CPU per period printed by every PCE bench.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - A storage node that sags under a load sized for the expected output lowers
       2 VIN - VSTORE, so the level that holds VIN converts less, and a converter below 50 %
       reports above it (pce10, typical: 46.7 % true, 57.5 % reported).
     - High
     - No PCE figure is printed unless the mean VSTORE is within 3 mV and the mean VIN within
       5 mV of their pair over the measured periods; the bank is 10 nF, so a load 20 % off
       moves it less than that over the run; a refused figure makes the bench exit non-zero.
     - hatch/pcebench.py; tests/test_measure.py; vstore_mv and drift_mv printed by every PCE
       bench.
   * - C2
     - A descent that overshoots by multi-level steps climbs back with enough CMP = 1 decisions
       in a row to trigger the fast attack, so a constant source makes the loop jump to the top
       level again and again.
     - High
     - Multi-level descent replaced by acquisition by halving with the attack counter masked;
       ATTACK (12) exceeds the acquisition error plus latency (asserted in rtl/hatch_ctrl.sv).
     - tests/ctrl/loop_tb.sv over every target at 100, 60 and 40 % settling per decision;
       loop_attacks (ctrl_tb.attacks).

Review of the amended plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - In power-down with VCTL cut, no clock generator output can be high, so the plates fall
       and the wide pull-ups conduct; a header gated at VSTORE level sits at Vsg = +0.1 V.
     - High
     - hatch_pwr takes PD and forces its park state; the header in hatch_bias has its gate at
       VIN in power-down from an inverter supplied by VIN; VCTL is clamped to VSS.
     - pdleak at fast with Cin at Voc, VCTL unforced; pwrleak; biasstart (iin_pd_na); the
       planted fault tests/faults/header_gate_on_vstore.patch (the gate inverter on VSTORE) makes
       header_pd_current read 16.3 nA against 3 at fast (signoff sim biasstart on a patched copy).
   * - S2
     - The output switches' gate rail floats near VSTORE, so a closing window leaves the switch
       not fully off as BA falls and storage charge flows back.
     - High
     - Gate-rail reservoir or off level from VSTORE, in hatch_pwr.
     - reverse (reverse_charge and the printed gate level at BA's falling edge).
   * - S3
     - SEN at VCTL level cannot turn off the divider's VSTORE-side PMOS; hatch_clkgen had no
       VSTORE port for its SCK shifter.
     - High
     - SEN and CMP level-shifted inside hatch_sense; hatch_clkgen has a VSTORE port for SCK.
     - sense (sense_trip, sense_power).
   * - S4
     - Halving toward a level near the top gives five ones in a row, so a short attack count
       jumps back to the top forever.
     - High
     - Attack counter masked while halving steps remain.
     - tests/ctrl/loop_tb.sv with CMP = (level < target) over every target.
   * - S5
     - 8 s of CPU per period is not reached by removing the kit cells alone.
     - High
     - Cost per period measured on the top without kit cells; prescaler divides by 4 while
       acquiring; PCE runs start at the pair.
     - cpu_s_per_period printed by every PCE bench; CI wall time.

Findings of the first transistor cut
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - Oscillator and clock generator drew 775 nW per MHz at 1.1 V against 120, a third of it
       crowbar behind starved ramps.
     - High
     - Control path on VCTL from VIN; hand-written per-period logic; edges squared without
       crowbar.
     - osc (p_nw_per_mhz); pce10 (control_power).
   * - F2
     - Bottom-plate pull-up predrivers charged the pull-up gates from VSTORE, about 0.3 pC of
       storage charge per edge.
     - Medium
     - Pull-up predrivers on VIN.
     - reverse; overdrive at slow (drive_margin).
   * - F3
     - FC 63 gave 85 MHz at fast against 21.6 at typical while the bias only doubled; FC 0 gave
       no edge within 100 us at slow.
     - High
     - See doc/failures.md (oscillator).
     - osc (osc_low, osc_high, osc_first_edge) at every corner.
   * - F4
     - The whole top took 45 s of CPU per clock period, so no whole-circuit row had a figure.
     - High
     - Kit cells removed from the clock generator, fewer devices, no tiny regenerative nodes.
     - cpu_s_per_period of the PCE benches; README cost table.
   * - F5
     - Storage delivered up to 0.48 mA into the macro within 6 ns of PD release.
     - Medium
     - See doc/failures.md (wake).
     - pwrleak (i_release_ua); wake.
   * - F6
     - The sensor's tap sat at 0.536 against 0.5455 and the held tap moved 22 to 32 mV at a
       decision; the sensor drew 58 nW against 30.
     - High
     - See doc/failures.md (sensor).
     - sense (sense_trip, sense_kickback, sense_power).
   * - F7
     - The controller's record for the closed loop was too long for a whole-circuit run.
     - High
     - Acquisition by halving at CLK/4 after waiting at the top level for VIN to fall below its
       pair; the loop figure is taken over the last 4 sense periods.
     - loop (loop_typical, loop); tests/ctrl/loop_tb.sv.
   * - F8
     - Gear integration at reltol 1e-4 delivered 3.6 % less charge to storage than a
       trapezoidal run at 1e-5 on the power stage alone, so PCE read low.
     - Medium
     - The PCE benches' runs use trapezoidal integration (within 0.1 % at 1e-4, and faster);
       from VIN at Voc it stops at release, so loop and wake keep gear.
     - doc/failures.md (whole-circuit simulation); pce10.
   * - F9
     - Magic's extraction of the drawn stage gives each finger its own device (278 against
       124), which adds to every whole-circuit run, and renames the devices the benches probe.
     - Medium
     - hatch/annotate.py merges parallel fingers under the schematic's names and keeps all of
       Magic's capacitance (make extracted); signoff/hatch.toml simulates that netlist.
     - tests/test_annotate.py; reverse on the extracted view.
   * - F10
     - The drawn stage's wiring doubled its no-load energy per cycle (1.62 against 0.80 pJ at
       typical, first layout cut).
     - High
     - Flying units in a pinwheel, facing device lines with shared channels: 1.20, 1.24 and
       1.67 pJ at typical, slow and fast (open at fast).
     - signoff/hatch_pwr.toml (drawn_cycle_energy).
   * - F11
     - The three-stage ring died at FC 0 at typical and fast: short input devices conducted
       on both sides of a stage at ff, 70 C.
     - High
     - Long ring input devices; range 700:1.
     - osc (osc_low, osc_first_edge) at every corner.
   * - F12
     - From a cold start at ss, 0 C the gate boost swings 0.17 to 0.69 V: each refresh switch
       takes its gate from the other boost node and cannot refill its own, so the stage draws a
       tenth of its current.
     - High
     - A precharge NMOS on each boost node from the stage's VIN header, gated by its plate
       pull-down's gate; the overdrive bench starts cold. 17.4 uA at 1.55 MHz at slow (was
       1.85); drive_margin 1.53 at slow. It raised the power-down input current at fast to
       30.5 nA (open).
     - overdrive (cold start); pwrleak; pce10 at slow (its power-stage block run).
   * - F13
     - The loaded ring stalled at mid-rail at fast (FC 25), and the PCE bench read its start-up
       edges as 9.6 MHz.
     - High
     - Current-starved stages with starvers at the rails and inputs at the output, in the ring
       and the clock generator's delay stages; the PCE bench refuses a clock that stopped.
     - osc; the PCE benches' oscillator block runs; tests/test_search.py.
   * - F14
     - While acquiring, SCK was decoded with the frozen third toggle's m3, which can come up
       high from power-down, so SCK never rose and the controller stayed at the top level.
     - High
     - The decode leaves m3 out while ACQ is high.
     - loop deck at typical (12 us, SCK running while acquiring).
   * - F15
     - At the top level the clock runs at 25 to 48 MHz near the pair, and SCLK lasts one clock
       period against the sensor's 140 ns decision, so CMP held at 1 while VIN fell to 0.53 V.
     - High
     - Open: sense timing held over several periods at high levels, or a top level nearer
       10 MHz.
     - loop (pending).

Third review: the landed circuit with its drawn power stage
-----------------------------------------------------------

The third round read the netlists of the landed circuit and measured the whole top's cost on
pce10's own deck (T1 to T8), then worked cases through the amended plan (T9 to T13) and ran
pce10's procedure at each corner (T14). The runs named below are `signoff sim` runs of one
bench at one corner, or the controller bench in Icarus, unless they say otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The held tap started at 0 V and was restored only from SEN to SCLK, one clock period a
       decision, so it settled 70 mV high at 48 MHz /16; the VIN input's 4.8 us filter lagged
       the controller's wait.
     - High
     - The hold capacitor is split between VSTORE and VSS in the divider's ratio, so the tap
       is at its value from power-up; SEN opens the divider up to 10 periods before SCLK and
       an RC timer closes it after 0.6 us; the input filter is 0.44 us and floats through the
       decision like the tap. Tap error at the top level's timing 7.1 mV at typical, 9.7 at
       slow, 4.6 at fast against 5 (open).
     - sense (tap_err_mv, nominal sample); signoff/pending tap_hold.
   * - T2
     - FC = level + 4 with a split at level 40 leaves 40 uW no continuous level at fast; at
       FC 63 window A is 22 % of T for every code and B never opens.
     - High
     - Open. The table is not yet rebuilt (see T12).
     - ctrl_tb (40 uW misses listed); pce40; window.
   * - T3
     - Release and attack at the top level cost 48 to 90 clock periods a microsecond and more
       control power than a 10 uW source gives.
     - High
     - The controller resets to level 22 (the 10 uW level at typical), waits on SCK, halves
       both ways; an attack jumps to level 55, not the top.
     - ctrl_tb (acquisition at 2, 3, 10 and 40 uW, every corner's law).
   * - T4
     - A top period costs 30 s, and the clock spends 10 periods settling after release.
     - High
     - Open. The power stage alone costs 3.65 s a period extracted at reltol 1e-4 and 1.7 s
       at 1e-3; the whole top about 28 s (pce10 at typical). Runs do not yet start settled.
     - cpu_s_per_period of pce10 and loop; CPU-minutes printed by .ci/run.
   * - T5
     - The window bench's .ic on every prescaler latch made three latches resolve together at
       the start; the prescaler's state at release was undefined.
     - High
     - The prescaler's toggles reset from PD through a 40 ns RC that holds them while VCTL
       rises; the decks lose their latch .ic. A 'timestep too small' stop at node pd remains
       in the window bench's FC 32 run after its FC 63 run (open).
     - phases (0 violations without the .ic); pce3 and pce2 oscillator block decks at slow and
       fast; window (pending).
   * - T6
     - The cold-start precharges leaked through the stage's 48 um VIN header in power-down
       (30.5 nA at fast).
     - Medium
     - The precharges take their drain from their own 2/0.25 um header; the aux pull-down
       returns through the footer. 23.8 nA at fast, extracted.
     - pwrleak (pwr_pd_input_current); overdrive from a cold start at slow.
   * - T7
     - The input-switch boost was launched by BB through the shifter's slow side and missed
       T/8 at slow on the 40 uW level (-535 mV).
     - High
     - The boost starts from a NAND on VSTORE of its own plate's pull-down gate and the other
       phase's buffered shifter output; the row reads from the other phase's pin. 523.5 mV on
       the schematic, 112.6 mV extracted, where the drawn shifter is twice as slow (open).
     - overdrive at slow (input_switch_overdrive, recharge_shortfall).
   * - T8
     - The wake figure took the bias as started at a replica of 90 % of 20 nA, which read
       the start-up overshoot.
     - Medium
     - A reference copy of the bias on its own supplies gives the settled current; the bias
       counts as started from the last time it was outside 10 % of it.
     - wake (no figure yet: the run overruns); tests/test_wakefigure.py.
   * - T9
     - Halving decided on a stale VIN, 4 periods after each step.
     - High
     - Decisions SPACING SCKs apart (16 clock periods at CLK/4 with 1 nF; the loop deck's
       470 pF controller uses 8); the sensor filter 0.44 us.
     - ctrl_tb, whose plant holds Cin, VIN's time constant and the sensor's filter.
   * - T10
     - The loop record does not fit in 100 periods from Voc.
     - High
     - The loop deck starts with Cin (470 pF) at the pair; the wake from Voc with acquisition
       is `make acquire`, outside CI. The sequence still needs about 120 periods (open).
     - loop (record_periods; no figure yet); acquire (not yet run).
   * - T11
     - After a 2 to 40 uW step the attack fired seven times in 12 us.
     - High
     - After an attack the same wait, then halving that never rises above the attack level,
       with the attack counter masked until it ends. Strictly downward halving looped 90
       times at slow in the bench, because it can end 15 levels low.
     - ctrl_tb (step case: one attack at every corner).
   * - T12
     - Overlapping bands are not monotonic in input current at a 3.8x slow-to-fast spread.
     - High
     - Chosen: separate monotonic bands per mode, with a mode change only when the level
       saturates at a band end, because the oscillator's spread is 5.2 at FC 0 and 8.4 at
       FC 63. Not yet built (open).
     - ctrl_tb; pce10 and pce40 at every corner.
   * - T13
     - Every push at wake with the windows shut puts up to 2 Voc on lv devices, not only the
       first.
     - High
     - Open: no clamp yet. The stress bench shows 2.25 V on the boost nodes at fast.
     - stress (stress_vmax at fast).
   * - T14
     - The linear mantissa steps 33 % at a range's bottom code, and pce10's correction at slow
       stepped the wrong way.
     - High
     - The PCE bench refuses a correction that moved VIN away from its pair. The law is not
       yet mended: a geometric mantissa reached 12 % a code but failed osc_high at slow and
       monotonicity at fast (open).
     - tests/test_search.py; osc; signoff/pending osc_step.
   * - F16
     - The adc bridge's unknown band between 0.45 and 0.55 VSTORE passed each slow SCK rise
       as 0, x, 1, and the controller counted two edges.
     - High
     - One threshold at half VSTORE.
     - loop; wake.
   * - F17
     - At slow the windows shrink and shut as the clock rises, so no windowed level holds
       0.55 V at 10 uW and the loop climbs to the top, drawing from storage.
     - High
     - Open (window_fraction, level_bands).
     - pce10 and loop at slow.
