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
