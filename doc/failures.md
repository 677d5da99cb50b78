# Design failures

Each entry gives what failed, its cause and its fix, or says that it is still open. Figures
name the bench and corner that made them; all are from the schematic view. The entries under
"First cut" describe the circuit before the control path moved to VCTL; the others the present
one.

## First cut

### Power stage

- **Power-down input current of hatch_pwr at fast, 61 nA** (pwrleak, fast). The bottom-plate
  pull-ups stayed on in power-down and their gates leaked to VIN. The pull-up gates are now
  split (slow and wide) and both are turned off by PD, with the plates held at VIN by the
  small pull-down. The stage now draws 25.5 nA at fast, still 0.5 nA above our own 25 nA
  share of the macro's 50 nA (row pwr_pd_input_current, listed in signoff/pending).
- **Macro input current in power-down, 112 nA at fast** (pdleak, fast), against 50 nA, while
  the stage alone drew 25 nA. All of it went into hatch_pwr, and it grew from 35 to 131 nA
  over the run. The bench's load, sized for 10 uW, drained the storage bank 60 mV in 20 us,
  so the output switches saw VIN 0.15 V above VSTORE instead of 0.1 V. The power-down bench
  now has no load, as nothing is delivered in power-down, and prints the storage drift: 28.1
  nA at fast, with VSTORE falling 1.8 mV over the measured 10 us. With the controller's
  codes corrected (next entry) the stage sees the full segment and the top code in
  power-down, as it will in silicon: 45.0 nA at fast (signoff sim pdleak --corner fast).
- **N-well sag in power-down.** With the output switches off, their bulk node floated about
  0.15 V below VSTORE. Keepers to VSTORE hold the wells in power-down.
- **Drive margin at slow, 40 uW level: 1.49** against our 1.5 (overdrive, slow). The input
  current the stage can deliver at its pair was 1.49 times what 40 uW needs, limited by the
  bottom-plate pull-up at Vsg = VIN = 0.55 V. The wide pull-up grew from 144 to 162 um: 1.507
  at slow (signoff sim overdrive --corner slow), with the stage's power-down current at fast
  unchanged at 25.5 nA (pwrleak).
- **Reverse-charge bench stops early** (reverse, typical). The run ends with "timestep too
  small" at the first edges; see the simulator entry below. No figure yet.

### Sensor

- **Differential kickback 5.4 mV at fast** against our 5 mV (sense, fast). The tap and input
  capacitors grew from 0.5 to 0.6 pF: 4.6 mV at fast and 2.9 mV at typical, nominal sample
  (signoff sim sense --samples 0). The held tap itself still moves 22 to 32 mV at a decision,
  common to both inputs; it is not understood yet why the matched input side does not
  follow it more closely.
- **Sensor power 58 nW** against its 30 nW budget (sense, typical, one decision per 16
  periods of 2 MHz). Open; the divider's switched current dominates.
- **Tap ratio 0.536** against 0.5455, so the tap sits 10 mV low. A +10 mV comparator offset
  at the nominal sample cancels it, so the nominal trip error is -0.4 mV. Neither is
  understood yet, and the 16-sample mismatch runs have not been run outside CI.

### Oscillator and clock generator

- **Frequency law.** The oscillator bench at typical gives f = 0.158 MHz x 1.081^FC (FC 4:
  0.245, 14: 0.465, 24: 1.22, 33: 2.28, 43: 5.71, 63: 21.6 MHz), against the design's 0.2 MHz
  x 1.07^FC. The searches start from the measured law (hatch/levels.py).
- **No oscillation at FC 32 at slow** (osc, slow). Open.
- **FC 63 at 85 MHz at fast** (osc, fast), nine times typical, with FC 32 at 18 MHz. Open and
  not yet diagnosed; the bias current at fast is only twice typical (biasstart: 41.9 against
  20.4 nA).
- **Oscillator and clock generator power 775 nW per MHz** at FC 32, typical (osc 147, clkgen
  628), against 120. The starved edges are slow, so the readers and the kit gates behind them
  carry crowbar current for much of each edge. control_power will miss until the edges are
  squared without crowbar.

### Simulation of the whole circuit

- **"Timestep too small" in every whole-circuit run** at the default charge tolerance, at a
  PD release or at the first clock edges. The core alone without the controller fails the
  same way. Four of the kit's flip-flops alone (sg13g2_dfrbp_1 ripple, clock edges of 5 to
  27 ns, 30 us) fail in 3 or 4 of 4 runs at the default chgtol, with Sparse or KLU, gear or
  trapezoidal, reltol 1e-3 or 1e-4, gmin, rshunt and itl4 changed; chgtol=1e-16 or 3e-16
  ran 8 of 8. The whole-circuit decks and the PCE bench now set chgtol=1e-16, and the PCE
  bench refuses a run that stopped early instead of reporting that the stage never switched.
- **chgtol=1e-16 is not a cure on the whole core.** The core alone with fixed codes still
  stopped at 3.03 us once in the same setting. The whole top has run to the end in every
  other trial so far.
- **Whole-circuit run time.** With chgtol=1e-16 the four flip-flops take 32,600 time points
  and 119,000 Newton iterations for 60 clock periods (64 s). The whole top at level 29 takes
  16,600 accepted and 6,300 rejected time points and 67,000 iterations for its first 4 us
  (230 s), about 3.4 ms an iteration, and once running about 100 s of CPU per simulated
  microsecond. The first search run of pce10 by hand (28 us) took 54 minutes. A PCE search
  then overruns the 6 minutes of the CPU table about tenfold, and the closed loop (about
  250 us) takes several hours. Open: every whole-circuit bench overruns its time, and its row
  is listed in signoff/pending with that reason.
- **Repeated time stamps in the waveform files.** At seven digits, time points less than a
  picosecond apart print equal, and the measurement refuses the file as non-increasing (the
  pce10 run above). The decks now print twelve digits.
- **Operating point with PD low.** The first whole-circuit decks released power-down at 10 ns,
  so the operating point was solved with the ring and latches active and left them
  metastable. Every whole-circuit deck now holds PD high through the operating point, with
  the capacitors' initial voltages given on cap_cmim and by .ic.

### Wake

- **Wake bench ended at the release.** The bench stopped its run when window B first opened,
  taken to follow the first packet. At release CLK is low, so phase B and, at the top level,
  its continuous window start at once, before any packet. The bench now runs 18 us past the
  release and the figure is taken from the windows' charge, as before.
- **Storage current at release.** In the same run (wake, typical) the storage delivered up
  to 0.48 mA into the macro within 6 ns of the release. Not diagnosed yet; the control blocks
  and gate drivers starting together on VSTORE are the first suspects.

### Controller in the whole-circuit decks

- **Controller never reset.** Once the decks held PD high through the operating point, the
  controller's outputs stayed at 0 (FC 0, WC 00, SEG 00) in power-down and after the
  release, so the wake run saw no clock in 18 us. The model's flip-flops reset on a rising
  PD edge, and d_cosim delivers no input event for the value PD already has at the operating
  point (a digital-only deck with PD high from t = 0 shows it). The decks now dip PD for 2 ns
  just after the operating point, which gives the model its edge and is too short for any
  block to wake. In silicon the reset is held by the level.

## Power stage on VCTL phases

- **Power-down input current 44 nA at fast** (pwrleak, fast, VIN at Voc), against our 25 nA
  share. Off devices in the VIN domain leak 1.5 to 2.5 nA per um at Voc. A footer NMOS gated by
  inverted PD now carries the pull-downs and the VIN-side NMOS, a header PMOS the auxiliary
  pull-ups, and the PMOS that are off in power-down use L = 0.25 um (the same current at slow, a
  sixth of the leak at fast): 22.3 nA.
- **12 mA from storage at PD release** (pwrleak). With VCTL cut GA_N reads 0, so the windows
  opened as the plates fell. A window can now open only inside its own phase: 71 uA peak at
  fast, the pull-down gate drivers waking (row pwr_release_current).
- **Plate edges 15 to 20 ns late at slow, 40 uW level, with the two drivers overlapping.**
  VIN-gated logic gives about 2.3 uA per um at 0.55 V, ss, 0 C. Each phase now enters through a
  latch shifter to VSTORE level whose two nodes change a few ns apart, so each pull-down is off
  before its pull-up turns on; the VIN output stages take VSTORE-level inputs.
- **Boost node 0.27 V below VIN during the auxiliary handover.** The auxiliary pull-down now
  follows the same latch node as its pull-up.
- **Input-switch overdrive 254 mV at slow on the 40 uW level** (overdrive, slow) against our
  450 mV. The row reads from T/8 (17 ns) after the phase edge, and the latch and boost chain at
  0.55 V takes about 15 ns, so the boost is still rising there; it is above 0.5 V 5 ns later.
  Open, listed in signoff/pending.
- **Window shifters about 73 nW per MHz** (reverse, typical) against about 20 allotted: the
  latch settles against its weak PMOS. Open.
- **Overdrive bench reported 135 mV where the least was -191 mV.** ngspice's `compose` reads a
  list holding negative numbers as one expression. The bench now uses vectors.

## Sensor and bias on VCTL

- **Tap ratio 0.536 against 0.5455** (first cut). The rhigh body terminal is not the cause: one
  unit moved 3.5 ppm with its body at 0 against 1.1 V. The chain's own capacitance (6.5 fF per
  end of each unit) settles toward VSTORE/2 while both ends are cut, and the short enable
  restores only part of it. The bottom switch now sits one segment above VSS, so the floating
  part is symmetric about the tap: the tap error fell from -4.7 to -0.06 mV in a scratch run.
  The tap still reads +2.7 mV high at typical and +6 mV at slow, because the top end is pulled
  hard and the bottom through one segment.
- **Held tap moved 22 to 32 mV at a decision** (first cut). The input pair's channel charge
  (about 15 fC) landed on the tap while it was still tied to the chain. The tap now floats from
  SCLK's rise and gets its charge back at precharge: 8 to 19 mV common mode, 0.5 to 2.3 mV
  differential (sense).
- **Sensor power 58 nW** (first cut) against 30. The divider now conducts for one CLK period a
  decision instead of three, and the comparator runs on VCTL: 23.6 nW at typical.
- **Comparator offset sigma 21 mV at VCTL = 0.6 V**, from the 0.13 um precharge devices. At
  l = 2 um it is 3.5 mV.
- **Tap 14 mV low at fast.** The lv bottom switch leaked 2.4 nA at 70 C; a thick-oxide switch
  leaks 4 pA.
- **Bias current fell to 15 nA at typical and 8.4 nA at slow** once its diode load moved to
  VCTL: the sinks see 0.4 V instead of 0.7 V, and DIBL in weak inversion costs about a quarter
  of the current. The resistor went from 5.85 to 4.3 Mohm: 20.3 nA typical, 11.2 slow.
- **Header gate driver leaked 3.3 nA** at 1.3 V, fast, 70 C as an lv NMOS; a thick-oxide one
  leaks 3 pA (biasstart, iin_pd_na 1.26 nA at fast).

## Oscillator and clock generator on VCTL

- **FC 63 at 85 MHz at fast** (first cut). The NMOS range-mirror diode sat at VM = 17 mV at fast
  (106 mV at typical), out of saturation while the outputs sat at 0.8 V with DIBL, so the VSP
  current was 350 nA against about 100 designed. The range switches moved to the sources with
  matched drain voltages.
- **No FC 0 edge within 100 us at slow** (first cut, cause inferred from the circuit, not
  rerun). Power-down parked VSP at VDD and VSN at VSS, so about 150 fF of starving gates had to
  recharge from about 1 nA at release. The ring is now held by a NOR stage with PD and the bias
  chain keeps running.
- **FC 0 at 1.66 MHz at fast** (osc, fast) against 0.3. At ff, 70 C the lv NMOS range diode runs
  at 25 to 56 mV and the off range legs leak about 4 nA, four times the FC 0 current. A
  self-cascode left the bottom devices at tiny, drain-sensitive voltages and did not help. Open.
- **Squarer feedback PMOS fought the ring NMOS** (457 nA average at FC 32). It now has its own
  starving PMOS.
- **Ratioed keepers too strong.** A 0.15/1 NMOS keeper beat the 0.3/0.13 PMOS at 0.6 V, so the
  divider never toggled; the keepers are now 0.15/8.
- **Kit cells on static bench inputs** (tie cell, buffer) stopped transients with "timestep too
  small" at their internal nodes, also at reltol 1e-3.

## Whole-circuit simulation on VCTL

- **About 50 s of CPU a clock period** (typical, level 24 at 1.8 MHz, reltol=1e-4, gear,
  chgtol=1e-16: 15.5 periods and 72,000 time points in 790 s, run by hand on the deck that
  hatch.pcebench writes) against 8. Removing the clock generator's kit cells did not lower it:
  the hand-written clock generator has 198 devices and the power stage 124, so the top holds
  about 500 devices against 668, and the guard and window lines add separately timed starved
  edges to every period. With reltol=1e-3 the same deck stopped at 1.07 us with "timestep too
  small". Open: every whole-circuit bench overruns its minutes (signoff/pending, cpu_table).
- **Block decks stopped at a kit buffer.** The PCE bench's oscillator deck stopped with
  "timestep too small" at the internal node of the kit buffer that drove PD. The block decks
  now drive PD through 1 kohm from a source with a 10 ns edge and set chgtol=1e-16.
- **CLK stuck at 0 at slow** (osc, slow). The ring ran at about 6.8 MHz but the divide-by-2
  stayed put: long lv NMOS keepers (0.15/8 um) are not weak at ss, 0 C (165 nA against 325 nA
  for a 0.3/0.13 device at Vgs 0.55 V), so the slave latch node stuck at 0.09 V. The pass gates
  grew to 0.6 um NMOS and 1.2 um PMOS: the oscillator starts at slow, at 3.4 MHz at FC 63
  against 10. Raising the starving current threefold or widening the inverters moved the ring
  by 0 to 46 %, so at ss, 0 C it is limited by node capacitance and the series inverters. Open.
- **WC does not change the window** (window, FC 63, typical, scratch run: d 10.5, 12.7, 12.8
  and 13 % for WC 01, 10, 11, 00). Each guard stage has twice the ring's starving current and
  twice its drain capacitance, so it is no faster than a ring stage: the guard is about 11 % of
  T, the window opens at about 40 % of T and CLK's fall at 50 % clips every window. Open: the
  guard stage must be sized for its own node load, or the taps taken half as deep.
- **Clock generator at slow makes no SCK, SEN, SCLK or windows** (scratch run, CLK 3.3 MHz):
  GA_N stays high, GB_N dips only to 0.47 V, SEN sticks high. Open.

## Drawn power stage, first layout cut

- **Three Metal3 lanes shorted TA, boost_a and aux_a.** The script's lane plan compared x
  intervals with reversed ends, so three lanes overlapped. DRC was clean; LVS found it. Each
  interval's ends are now sorted.
- **PB's Metal4 cross ran through PA's ring** (LVS short). The cross now stops short of the ring.
- **TopMetal1 spacing at the 2 pF boost capacitors.** The 36.5 um cmim PCell draws TopMetal1
  0.02 um beyond its MIM, so a 1.5 um gap broke the rule; the gap is 2.2 um.
- **Mirrored phase B devices came out flipped in y.** A mirror flag without rotation mirrors
  about the x axis; phase B now takes a 180 degree rotation with the mirror, which mirrors in x.
- **Plate parasitics by extraction** (signoff extract, hatch_pwr): TA 206 fF and TB 189 fF
  against the 40 fF estimate, PA 478 fF and PB 488 fF against 130 fF (PA-PB 97 fF, PA-VSS
  189 fF). The devices sit under the flying units, because the 3 x 3 array fills the 250 x
  200 um outline, and the channel tracks and spines add 10 to 25 fF to each switching node.
  The drawn stage takes 1.62 pJ a cycle at the 10 uW level at typical against the schematic's
  0.80 (pwr_drawn, signoff run signoff/hatch_pwr.toml), about 13 PCE points at 10 uW. The
  first wiring cut had 4.05 pF and 3.24 pJ; spines at each net's pin median, aligned columns
  and short lanes brought it to 2.54 pF and 1.62 pJ. Open (hatch_pwr:spec:drawn_cycle_energy).

## Drawn power stage, second layout cut

- **Wiring energy** (signoff run signoff/hatch_pwr.toml, pwr_drawn): 1.20, 1.24 and 1.67 pJ a
  cycle at typical, slow and fast against the first cut's 1.62, 1.66 and 2.22 and the row's
  1.25. The flying units now sit in a pinwheel round the empty middle, so no plate wire of one
  phase crosses a unit of the other (PA-PB 97 to 8 fF); each device group faces one shared
  channel, so an inverter's drains and gates meet across it; switching nets run next to the
  line that holds most of their pins. Total wiring went from 2.54 to 1.90 pF, PA from 478 to
  291 fF (1.05 % of C_fly), TA from 206 to 123 fF. Open at fast: the schematic alone takes
  1.15 pJ there and the units' own Metal5 plate about 0.11 pJ more.
- **Metal2 and Via2 spacing in facing lines.** Risers of one column on adjacent tracks ended
  0.2 um apart, and same-net risers under 0.45 um apart broke the via spacing; the track pitch
  is 0.55 um with one shared via.
- **A merged channel grew the switching nets by 30 to 40 %** (about 30 tracks when the phase
  shifter and the drivers shared one pair of lines); they stay separate.
- **The pwr_drawn bench stalled at slow** with "timestep too small" inside a kit buffer in two of
  five netlists and printed figures from the part it had run. Its step is capped at 0.5 ns and a
  run that stops short prints nothing.

## Oscillator and clock generator, lean cut

The oscillator became a three-stage ring starved on both edges (43 devices, CLK at about 49 %
duty without a divider), and the clock generator a guard line of three ring-copy stages with
readers, one window stage with code-selected legs and a four-toggle prescaler (181 devices).

- **Long lv devices are strong.** Their threshold is low, so long "weak" keepers beat the pass
  gates at ss, 0 C and the prescaler latches never toggled. The keepers are clocked.
- **Long NMOS diodes collapse at ff, 70 C** (10 to 60 mV across them); the diodes are 0.13 um.
- **The ring died at FC 0 at typical and fast** (osc). A short input device carries the whole
  starving current from about a tenth of the rail at ff, 70 C, so both sides of a stage
  conducted at once and the swing collapsed to mid-rail. The input devices are now long (NMOS
  0.3/0.6, PMOS 0.5/0.6) and the range is 700:1 instead of 2058:1: FC 0 gives 0.113, 0.076 and
  0.235 MHz at typical, slow and fast (signoff sim osc).
- **The window stretched up to 2.4 times.** Each delay stage's common-source node swings 0.2 to
  0.3 V and kicks VSN through 14 gate fingers, about 32 mV into 50 fF. 0.2 pF reservoirs on VSN
  and VSP hold the lines; they slow VSN's charge at low codes, so the first clock periods after
  release are long (2.8 us between the first two BA edges at level 24, typical, whole top).
- **A fixed window offset of about 7 % of T.** The enabled legs hang their drains on the window
  node. The window stage now starts one guard early, from a2.
- **The frequency law compresses at slow**: FC 63 gives 6.50 MHz against 10 (osc, slow). The
  VSN diode sits at 0.48 V of 0.55 V, so the mantissa mirrors have 70 mV of headroom, and the
  NMOS copy that feeds the VSP diode runs at Vds = 79 mV. Widening the diodes and starvers
  made it worse (4.6 MHz, drain capacitance). Open.
- **Window fraction** 64 % over nominal at FC 32 at typical and 65 % at slow (window, scratch
  and sign-off logs), from the same weak VSP copy; the A and B windows differ. Open.
- **The SCK shifter sat at mid-rail at slow** and drew 1.9 uA from VSTORE. Its PMOS are
  0.15/3 um against 1.5 um NMOS.
- **The window and phases operating points failed at ss, 0 C** (floating, leakage-only nodes);
  both decks set rshunt=1e12, 0.6 pA a node.
- **Power** 162 nW per MHz at typical against the 90 share (phases): the clock generator takes
  115 fJ a period, mostly the phase outputs, crowbar in the 0.6 um readers on starved ramps and
  the leg and guard junctions. Open.

## Whole-circuit simulation, lean cut

- **Gear integration loses the flying capacitors' charge.** On the power stage alone (10
  periods, 2 MHz, schematic) the charge delivered to storage came out 3.6 % low with gear at
  reltol 1e-4 and 8.2 % low at 1e-3, against trapezoidal integration at 1e-5; trapezoidal at
  1e-4 was within 0.1 % of it and faster. The PCE benches' top runs use trapezoidal
  integration; the block decks' input-current runs (which agree within 0.8 % either way) too.
- **From VIN at Voc, trapezoidal integration stops** 0.3 us after power-down release, so the
  loop and wake decks keep gear.
- **xtrtol=7 stops the top at reltol 1e-3.** ngspice cuts trtol to 1 when XSPICE devices are
  present; restoring 7 made every reltol 1e-3 run stop at an oscillator edge (0.4 to 2.05 us).
  With trapezoidal integration at reltol 1e-4 and xtrtol=7 the top runs through: 8 us at
  level 24, typical, in 140 s of CPU, about 17 s a clock period once the clock has settled.
- **Fingers as devices.** Magic's extraction gives each finger its own device (278 for the 124
  of the schematic). hatch/annotate.py merges parallel fingers under the schematic's device
  names and keeps all of Magic's capacitance, so the whole top simulates 124 power-stage
  devices and the benches' device probes still work.
- **Kit buffer stalls on the extracted stage.** The noload and overdrive benches stopped with
  "timestep too small" inside the kit buffer that drives BA at fast; their steps are capped at
  0.5 ns.

## Power stage at slow from a cold start

- **The gate boost did not start at ss, 0 C** (the PCE bench's power-stage block run at slow,
  1.55 MHz, extracted view, no initial conditions). Started from 0, as after power-down where
  the clamps hold the boost nodes at VSS, the boost nodes swung only 0.17 to 0.69 V instead of
  VIN to 2 VIN: each refresh switch has its gate on the other boost node, and it stalls once
  its overdrive falls to its body-raised threshold. The stage drew 1.85 uA at 1.55 MHz against
  about 15 at first order. Each boost node now has a precharge NMOS from the stage's VIN
  header, gated by its plate pull-down's gate (a VSTORE-level node, high only while that boost
  node is low and its aux plate down, and low in power-down): 17.4 uA on the same deck.
- **A warm start hid a low boost.** The overdrive bench started the boost nodes at VIN, and
  charge conservation held them there. From cold they rest near 0.5 V at ss, 0 C, because
  every refresh path has its Vgs near threshold: drive_margin at slow was 1.43 with a 2/0.13 um
  precharge and is 1.53 with 8/0.25 um. The overdrive bench now starts cold (PD released at
  10 ns, only VIN and VSTORE given initial conditions), and recharge_shortfall at slow reads
  25.3 mV instead of 16.6.
- **The precharge raised the power-down input current** at fast from 22.3 to 30.5 nA
  (pwrleak), nearly independent of its size. Open; the header's leak through the precharge
  drains is suspected.
- **A PMOS precharge with its well on the boost node** forward-biases its source junction in
  power-down, where the clamp holds the well at VSS with VIN at Voc. Rejected.
- **The input switch's boost comes too late at slow** for T/8 of the 40 uW level's phase
  (17.2 ns): the bench's phase buffer crosses half swing at 15.6 ns and the chain from BB to the
  boost node (latch, weak-PMOS rise, two inverters, predriver, aux pull-up) takes about 17 ns
  more. The boost would have to start from the end of the other phase. Open.

## Oscillator at fast, loaded by the clock generator

- **Not monotonic in FC** (the PCE bench's oscillator block runs at fast, with the clock
  generator as load): 9.6 MHz at FC 25 and 3.3 MHz at FC 31, so the bench refused the law.
  The ring at FC 25 had stopped after five edges and sat at mid-rail, and the bench read the
  start-up edges as the frequency. With the input devices at the rails they sat in deep triode
  at mid-rail, and the stage gain fell below 2 at ff, 70 C. The ring and the clock generator's
  delay stages are now classic current-starved stages (starvers at the rails, inputs at the
  output). Loaded law at fast: 0.635, 2.13, 3.09, 3.24, 10.7 and 89.6 MHz at FC 16, 25, 31, 32,
  40 and 63; at slow 0.320, 1.02, 1.40, 1.43, 3.83 and 9.88 MHz (block decks, schematic). The
  PCE bench now refuses a clock whose last edge lies more than two periods before the record's
  end.
- **osc_high at slow** was held by the VSN diode's headroom (0.477 V of 0.55 V whatever the
  mantissa). Less gate load on the ring nodes and a wider code law (mantissa 3 + FC[3:0], range
  weights 1, 7, 44 and 304, 1800:1) give 10.7 MHz at FC 63 at slow (osc bench); loaded by the
  clock generator it is 9.88 MHz.
- **FC 0 at fast is set by leakage.** Less FC 0 current lowered f only 2 %, and shorter inputs
  let the ring die; the inputs stay 0.45 um and the switches short. f0 at fast is 0.276 MHz
  against 0.3.
- **Slow settling after release.** The reservoirs charged from the starving current (12.9 us
  to settle at FC 14, with a 17 us stall after the first edge at typical). They are now 0.1 pF
  on the opposite rails, so VCTL's rise pushes VSN and VSP past their working points and the
  diodes pull them back at full current: 2.26 us at FC 27 at typical, 1.3 to 2.8 us at FC 25
  to 32 at slow and fast. The rest is hatch_bias's own start-up overshoot.
- **Window bench stops** with 'timestep too small' at node pd at typical and slow (and in the
  loaded deck at FC 0); removing the PD pull-down of SCK or PD from the ring's output stage only
  moved the stop. Open.

## Whole circuit from power-down

- **SCK never rose while acquiring** (loop deck, typical, trapezoidal, 1 us after release): the
  decode was SCK = not (m3 or (sb1 and ACQ)), and the frozen third toggle came up from
  power-down with m3 high, so SCK stayed low and the controller never left the top level. The
  decode now leaves m3 out while ACQ is high (four devices more).
- **The wake figure counted from the reset dip.** wake printed 2.26 us at typical, measured from
  the 2 ns PD dip that gives the controller its reset edge; the wake and loop figures now count
  from the last fall of PD (0.26 us on the same run).
- **No operating point at slow with VIN at Voc.** VIN = 1.1 V lies above VSTORE = 1.0 V, gmin and
  source stepping failed, and the transient started with the storage bank near 0 V, so PD
  never rose (wake at slow: 'power-down is never released'). The wake and loop decks now start
  from the capacitors' initial conditions (uic) and let the blocks park in power-down for 2 us:
  wake 0.14 us at slow.
- **Trapezoidal integration from Voc now runs through.** On the lean cut the loop deck at
  typical ran 3 us with trapezoidal integration (61,000 points, 485 s) and with gear (84,000
  points, 637 s). At VIN = Voc the clock runs at the top level near 70 MHz, and each period
  costs about as many time points as one at 1.7 MHz, so the wake deck stops 0.6 us after
  release.
- **The PCE benches' top run at slow had no operating point either** (clean-clone run of
  a37aebe: 'the power stage never switched' at levels 28 and 45): the storage bank started
  near 0 V. The top run now starts from initial conditions too, with PD released at 0.5 us;
  a 3 us run of the same deck held the bank at 1.0 V with BA switching.
- **The oscillator block deck stops at low codes** with 'timestep too small' at node pd (FC 10
  to 15, slow and fast, 0.4 to 2.3 us into the run), with trapezoidal integration or gear;
  with a kit buffer driving PD the stop moved to the buffer's inner node. Open.

## Power stage, fourth layout cut

- **Power-down leak through the precharges.** The cold-start precharges took their drain from
  the stage's 48/0.25 um VIN header and leaked at full Vds in power-down (30.5 nA at fast). They
  now have their own 2/0.25 um header (22.97 nA on the schematic).
- **Header leak through the aux pull-up.** With the boost launch NAND on VSTORE, the aux
  pull-up sat at Vsg near 0 behind the header in power-down (27.6 nA). The aux pull-down now
  returns through the footer (22.57 nA; 23.83 nA extracted).
- **Boost ended early.** The first launch NAND took BB and VIN-level gates, and its 2 um aux
  pull-down at Vgs = VIN ended the boost 6.5 ns after the plate's pull-up (drive ratio 1.477 at
  slow). The NAND now runs on VSTORE from storage-level nodes.
- **NAND on the latch node.** A NAND gate on the shifter's latch node slowed its weak rise and
  the other phase's pull-up (drive ratio 1.49). It now takes the buffered latch outputs.
- **Crowbar in the boost driver.** The aux pull-down was gated from the shifter while the NAND
  output rose, which cost 0.14 pJ a cycle (0.878 against 0.734 pJ, schematic, typical). A plain
  inverter on the NAND now drives the aux plate.
- **Boost ended too slowly at 10 MHz.** A VIN-supplied NAND gave a shortfall of 10.2 mV at slow.
  Moved to VSTORE.
- **Router short.** Two nets used in both halves could share a Metal3 level with their twins,
  which shorted pdg_a to pdg_b (LVS). The lane plan now counts spines per half.
- **Drawn shifter twice as slow.** On the extracted view the phase shifter's weak side takes
  11.7 ns at slow against 5.7 ns on the schematic, so the boost rises 3.3 ns after the read
  point: input_switch_overdrive 112.6 mV and recharge_shortfall 23.1 mV at slow (523.5 mV and
  9.2 mV on the schematic). Wider input inverters and latch devices took it from -549 mV to
  +113 mV; the VIN-level path from BA to the latch NMOS at Vgs 0.55 V is still slow. Open.
- **Drawn cycle energy rose** to 1.52, 1.62 and 2.02 pJ (from 1.28, 1.31 and 1.78) while the
  schematic rose only from 0.734 to 0.765 pJ at typical: the wiring of the launch path and the
  wider shifters. Open.
- **Extracted reverse run stopped** at the kit buffer's inner node. The step is capped at
  0.5 ns, as in overdrive.
- **No clamp.** At wake from Voc the boost nodes reach 2.25 V to VSS at fast and 28 devices see
  more than 1.5 V (stress bench). Open.

## Sensor and controller timing

- **Tap 73 mV high at 48 MHz /16.** A one-period divider window moves the tap upward even when
  it is already high, because the chain's capacitance charges faster from its hard top end
  than it discharges through the soft bottom segment, and the floating chain then shares that
  charge onto the tap. The hold capacitor is now split in the divider's ratio, and the divider
  window lasts up to 0.6 us, opened up to 10 periods before SCLK: 7.1 mV at typical. Open
  against 5 mV.
- **Kickback 8.0 mV with the shorter input filter** (1.3 Mohm): the input recovered through its
  resistor while the tap floated. The input now floats through the decision too: 1.48 mV.
- **Timer crowbar.** The first divider timer (14 segments) held the window 1.3 us and left its
  output at mid-rail for about 0.5 us: sensor power 56 nW. Seven segments give 26.5 nW.
- **Downward-only halving after an attack looped** 90 times at slow, 40 uW, in the controller
  bench: it can end 15 levels low, and climbing back gives more than 8 ones in a row. Halving
  after an attack now goes both ways but never above the attack level.
- **SCK counted twice.** In the loop deck the controller took its first halving step at the
  third SCK, against the sixth in Icarus: the adc bridge's unknown band between 0.45 and 0.55
  VSTORE passed each slow rise as 0, x, 1. The bridge now has one threshold at half VSTORE.
- **Prescaler state at release undefined.** Nothing set the latches at release and the decks
  needed a latch .ic, which caused the window bench's stop at its start. The toggles now reset
  from PD through a 40 ns RC; phases shows no violation without the .ic.

## Oscillator law and window stage

- **Geometric law not monotonic at fast.** Range division by powers of 6 in the input diode and
  a mantissa of switched copy groups gave about 12 % a code, but the input diode runs at Vsg
  near 25 mV at ff, 70 C on range 0, in its linear region while its copies are saturated, so
  FC 15 to 16 fell 12 %. Not kept; the range must leave the input diode.
- **Same law, FC 63 at slow only 6.2 to 8.6 MHz.** VSN at 0.455 V leaves body-affected NMOS
  drain switches dropping 86 mV, so the copies go into triode. Open.
- **Window codes short at FC 32, typical.** The codes give 8, 4.6 and 0 % of T against 20, 10
  and 5 %: a fixed stage delay of about 6 % of T and leg currents about twice too large. Legs
  of 1 : 2 : 5 fingers left window B shut at the 20 % code. Open.
- **pce10 refused for storage 4 mV low.** The first load assumed 76 % against 62.5 % measured,
  and the drift rerun overran the bench's time. The bench now reruns once with the load from
  the measured output and starts from a load for 29 points of loss.

## Whole circuit at slow

These runs were made outside CI at ss, 0 C with the slow passives, the pair 0.55/1.0 V and
10 uW available (1.1 V through 30.25 kohm). Cin was 1 nF started at 0.55 V, the storage bank
was held at 1.0 V through 500 ohm, the power stage was its extracted fourth cut and every
other block was schematic, with the default build of rtl/hatch_ctrl.sv in d_cosim. In CI,
pce10 and loop at slow overrun their minutes and the window bench gives no figure, so none of
them showed this.

- **No windowed level holds the pair (pce_10u).** With FORCE = 1 at levels 24, 26, 28, 29 and
  30 (14 us runs, averaged over whole clock periods from 8 us), VIN settled at 565, 562, 561,
  566 and 575 mV, each within 0.25 uA of its own equilibrium, at a PCE of 69, 68, 67, 61 and
  55 %. The windowed input current peaks near level 28, below the 18.2 uA that the source
  gives at the pair, and falls as the level rises further. The cause is the window stage at
  slow. On the control core at WC 11 the output windows are 4.5 % (GA_N) and 12.5 % (GB_N) of
  T at FC 32, and both are shut at FC 38, because the stage's fixed delay takes a growing share
  of T as the clock rises and window A shrinks faster than B. Open, with window_fraction and
  level_bands.
- **The loop climbs to the top level.** With FORCE = 0 and PD released at 0.2 us, over 64 us,
  CMP was 1 at every decision. VIN read 562 to 572 mV at level 22, above the 545.5 mV tap.
  Halving went 22, 38, 46, 50, 52, with VIN at 604 mV at level 38 (windows shut), 549 mV at
  46 and 555 to 561 mV at 50 to 56, and tracking then climbed to level 59 (FC 63, about
  10.5 MHz), where VIN stayed near 571 mV. Over the last 24 us the macro took 9.6 uW from the
  source and a further 5.4 uW from storage, a PCE of -53 %. Both bands draw less as the level
  rises past their middle at slow, so no level brings VIN below the sensor's threshold. The
  same run at typical held VIN 1.7 mV below its pair at 62.7 %. Open, with the window stage,
  level_bands and input_switch_overdrive at slow.
