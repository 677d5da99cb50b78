# Design failures

Each entry gives what failed, its cause and its fix, or says that it is still open. Figures
name the bench and corner that made them; all are from the schematic view.

## Power stage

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

## Sensor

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

## Oscillator and clock generator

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

## Simulation of the whole circuit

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

## Wake

- **Wake bench ended at the release.** The bench stopped its run when window B first opened,
  taken to follow the first packet. At release CLK is low, so phase B and, at the top level,
  its continuous window start at once, before any packet. The bench now runs 18 us past the
  release and the figure is taken from the windows' charge, as before.
- **Storage current at release.** In the same run (wake, typical) the storage delivered up
  to 0.48 mA into the macro within 6 ns of the release. Not diagnosed yet; the control blocks
  and gate drivers starting together on VSTORE are the first suspects.

## Controller in the whole-circuit decks

- **Controller never reset.** Once the decks held PD high through the operating point, the
  controller's outputs stayed at 0 (FC 0, WC 00, SEG 00) in power-down and after the
  release, so the wake run saw no clock in 18 us. The model's flip-flops reset on a rising
  PD edge, and d_cosim delivers no input event for the value PD already has at the operating
  point (a digital-only deck with PD high from t = 0 shows it). The decks now dip PD for 2 ns
  just after the operating point, which gives the model its edge and is too short for any
  block to wake. In silicon the reset is held by the level.
