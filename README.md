# HATCH

HATCH is a hard macro on IHP SG13G2 that charges a storage node (VSTORE, 1.0 to 1.2 V) from a
weak harvester (VIN, 0.55 to 0.65 V loaded) through an interleaved switched-capacitor voltage
doubler. Each output switch conducts only inside a timed window taken from the clock
non-overlap interval, so charge reaches storage in controlled packets. A StrongARM sensor
compares VIN with a divided VSTORE, and a tracking controller steps the frequency, window and
segment codes so that the harvester stays at its paired voltage (0.55/1.0, 0.60/1.1 and
0.65/1.2 V). The main figure is power conversion efficiency at 10 uW available.

Every analog block is hand-written SPICE at transistor level, the controller is synthesisable
SystemVerilog that runs inside ngspice through d_cosim, and the power stage is drawn: a
klayout.db script places the kit's PCells, and every whole-circuit bench simulates its
extracted netlist. The oscillator, clock generator and comparator run on VCTL, taken from VIN
through a header that power-down cuts, so their switching costs VIN^2 instead of VSTORE^2 per
unit of capacitance; level shifters carry SCK, CMP, SEN and the windows into the storage
domain. The technique is
that of "An Input Power-Aware Maximum Efficiency Tracking Technique for Energy Harvesting in
IoT Applications": discontinuous charging in the clock non-overlap window (Chapter 5), the
cross-coupled doubler whose auxiliary pair boosts the input-switch gates (Section 7.2.2) and
the tracking of frequency and window (Chapter 7). The bias start-up branch follows "Charge
Pump Power Conversion Circuits for Low Power, Low Voltage and Non-Periodic Vibration
Harvester Outputs" (Sections 3.3 and 4.2).

```
 VIN (harvester)                                                      VSTORE (storage bank + load)
  |                                                                      ^
  +--> hatch_sense: StrongARM on VCTL, VIN vs held tap of a switched divider --CMP (shifted)--+
  |          ^ SEN, SCLK                                                                   |
  |    hatch_clkgen <--CLK-- hatch_osc <--IB-- hatch_bias (VSTORE) <-- PD                   v
  |      | prescaler /16 (/4 while acquiring) -> SCK (shifted), SEN, SCLK     hatch_ctrl (on SCK)
  |      | guard and window stages on VSN/VSP -> window d x T            FC WC SEG ACQ <- FORCE, LVL
  |      v  BA BB (bottom plates)  GA_N GB_N (windows)  SEG1 SEG0
  +--> header in hatch_bias --> VCTL (osc, clkgen, comparator); cut and clamped in power-down
  v
 hatch_pwr: boosted NMOS input switches, 2 x 25 pF cap_cmim, segmented windowed PMOS output
            switches with bulk selector; phase latches and bottom-plate drivers on VIN, window
            shifters and gate drivers on the well rail; parks itself from PD
```

## Signals

| Pin | Direction | Domain | Function |
|---|---|---|---|
| VIN | in/out | harvester, 0.55 to 0.65 V loaded, up to 1.3 V open | input node; bottom-plate drivers and, through the header, VCTL |
| VSTORE | in/out | storage, 1.0 to 1.2 V | output node; supplies the bias, the divider, the level shifters, the gate drivers and the controller |
| VSS | ground | | |
| PD | in | VSTORE logic | power-down, high = off; the controller resets to its release level (22) |
| FORCE | in | VSTORE logic | 1 holds level LVL (characterisation, fixed modes) |
| LVL[5:0] | in | VSTORE logic | level held when FORCE = 1 (0 to 59) |

Levels 0 to 39 are windowed on the small output segment (WC 11), levels 40 to 59 run continuous
on the whole switch; FC = level + 4. WC 11 aims at a window of 20 % of T. The window stage
gives about 8 % at FC 32 at typical (the window bench's netlist run alone, schematic), and at
slow its windows shrink and then shut as the clock rises (window_fraction in signoff/pending).
The level table is in rtl/hatch_ctrl.sv and its Python copy in hatch/levels.py. hatch_pwr takes
the segment code as two pins (SEG1 SEG0) instead of the one SEG port of the block table, one
for each segment enable.

PD resets the controller to level 22, the 10 uW level at typical, and its release is
synchronised on SCK. It then waits 4 SCK periods for VIN and the sensor's inputs to settle,
and acquires by halving (16, 8, 4, 2 levels in either direction) with ACQ = 1, so the
prescaler divides by 4 and a decision is taken every 4 SCK periods (16 clock periods, three
of VIN's time constants at Cin = 1 nF). It then tracks one level a decision at CLK/16. Eight
decisions of CMP = 1 in a row while tracking jump to the attack level 55, then the same wait
and halving that never rises above it, with the attack counter masked until halving ends.
The loop bench uses Cin = 470 pF and a controller built for it (SPACING = 2, SETTLE = 2,
build/hatch_ctrl_cin470.vvp).

The sensor's hold capacitor is split between VSTORE and VSS in the divider's ratio, so the
tap is at its value from power-up. SEN opens the divider up to 10 clock periods before SCLK
and a 0.6 us RC timer closes it again, and the VIN input's 0.44 us filter floats through the
decision like the tap, so the kickback stays common mode.

| Block | File | Job | Devices |
|---|---|---|---|
| hatch_bias | cells/hatch_bias.sp | self-biased beta multiplier, own start-up branch, 10 to 50 nA; VCTL header from VIN with its gate at VIN in power-down, VCTL clamp | 17 MOS |
| hatch_osc | cells/hatch_osc.sp | three-stage ring on VCTL starved on both edges (CLK near 50 % duty), exponential code law on the starving current (four ranges by the input diode, a 3 + FC[3:0] mantissa) | 42 MOS |
| hatch_clkgen | cells/hatch_clkgen.sp | guard line of three ring-copy stages (g = T/20), BA and BB, a window stage with code-selected legs, GA_N and GB_N, prescaler of four ripple toggles reset from PD, SEN/SCLK, SCK shifter | 195 MOS |
| hatch_pwr | cells/hatch_pwr.sp, layout/hatch_pwr.py | the two cross-coupled doublers, their drivers, boost launch from the plate pull-downs, boost precharges on their own header, window shifters; drawn | 139 MOS |
| hatch_sense | cells/hatch_sense.sp | StrongARM comparator on VCTL, switched divider of VSTORE with a timed window and a ratioed hold capacitor, SEN and CMP shifters | 37 MOS |
| hatch_core | cells/hatch_core.sp | the leaves wired, with estimated wire loads between them | |
| hatch | cells/hatch.sp | core and controller (d_cosim, kit inverters on VSTORE) | 22 MOS in inverters |

## Layout

hatch_pwr is drawn by layout/hatch_pwr.py (`make layout`, a few seconds), which writes
build/gds/hatch_pwr.gds and the picture doc/hatch_pwr.png (generated; do not edit). The
outline is 249 x 200 um. The eight 6.2 pF flying units sit in a pinwheel round an empty middle
site, A and B with the same centroid, so no plate wire of one phase crosses a unit of the
other; the bottom plates join on Metal5 and the top plates on TopMetal2. The devices sit in
four groups of facing PMOS and NMOS lines under the array, each group sharing one wiring
channel, with phase B the mirror of phase A. Ports are on Metal2 at the top edge.
signoff/hatch_pwr.toml signs the drawn block off on its own: the kit's KLayout DRC deck, LVS
by Magic and netgen, Magic's capacitance extraction and one row on the extracted stage.
Dummy units, guard rings, fill and a LEF are not drawn yet.

`make extracted` runs `signoff extract` and hatch/annotate.py, which merges Magic's parallel
fingers under the schematic's device names and keeps all of its capacitance (1.90 pF of
wiring). signoff/hatch.toml simulates that netlist wherever hatch_pwr appears, so the
whole top carries 139 power-stage devices, one for each schematic device, and the benches'
device probes still work.

![hatch_pwr layout](doc/hatch_pwr.png)

## Results

Unless a row says otherwise, figures come from the `signoff run signoff/hatch.toml` of .ci/run
on a clean clone of commit 03c33fa on 2026-12-23 (SIGNOFF FAIL on pd_input_current alone,
2000 s wall and 206 CPU-minutes on 8 cores). The power stage is the extracted view of its
fourth layout cut (Magic capacitance, fingers merged) wherever a bench holds it; every other
block is schematic with estimated wire loads. The power-down failure came from the sensor's
input switch, whose well sat on VCTL. With the well on VIN, the clean-clone run of 4cbd5f9 gave
pd_input_current 34.0 nA at fast (met) and the same figures for every other finished bench,
1942 s wall and 199 CPU-minutes, but cut pce10 at typical at its 20 minutes, so pce_10u and
control_power have no typical figure from that run. The run of 2652dc4 ended SIGNOFF OPEN
(exit 0, 1871 s wall, 185 CPU-minutes), and so did that of 6ecac42 (1875 s wall, 174
CPU-minutes), which cut pce10 at typical again. signoff/pending lists every row that is not
met, with its reason.

| Row (limit) | Typical | Slow | Fast | Status |
|---|---|---|---|---|
| pce_10u, PCE at 10 uW (at least 50 %), extracted | 61.6 % (level 22, 1.616 MHz, VIN 596.1 mV) | fails: no windowed level holds VIN at 0.55 V, as the windows shut when the clock rises (runs outside CI, doc/failures.md) | no figure | pending: typical met in the runs of 03c33fa and 2652dc4, cut in those of 4cbd5f9 and 6ecac42; slow and fast overrun 20 minutes in CI |
| control_power (at most 400 nW), pce10's own run | 274.8 nW | | | pending: met in the runs of 03c33fa and 2652dc4, cut in those of 4cbd5f9 and 6ecac42 |
| pce_3u (at least 35 %), pce_40u (at least 60 %) | no figure | no figure | no figure | pending: runs overrun |
| pce_2u (stretch, at least 45 %) | no figure | | | oscillator block deck stops at node pd |
| wake (at most 50 us) | 1.17 us | 2.14 us | no figure | met at typical and slow; fast overruns |
| loop_typical, loop (at most 30 mV) | no figure | fails: the controller climbs to the top level, where the macro takes power from storage (extracted power stage, run outside CI, doc/failures.md) | no figure | pending: runs overrun in CI |
| pd_input_current (at most 50 nA) | | | 34.0 nA (run of 4cbd5f9) | met |
| bias_start (at most 50 us) | 5.21 us | 10.06 us | 4.00 us | met |
| sense_trip (within 25 mV, 16 samples each) | | | | met: -10.7 to 18.6 mV over 48 samples |
| ctrl_reset (no unknown output) / ctrl_bench (no failed check) | 0 / 4 listed misses | | | met / pending |
| model_agreement, ctrl_setup, ctrl_hold, ctrl_routed | | | | pending: parts not built |
| bias_band (10 to 50 nA, own) | 20.3 nA | 11.2 nA | 42.4 nA | met |
| header_pd_current (at most 3 nA, own) / header_drop (at most 5 mV, own) | - / 1.48 mV | - / 2.67 mV | 1.26 nA / 1.08 mV | met |
| drive_margin (at least 1.5, own), extracted | 2.23 | 1.62 | 2.50 | met |
| input_switch_overdrive (at least 450 mV, own), extracted | 547 mV | 113 mV | 589 mV | missed at slow (524 mV on the schematic) |
| recharge_shortfall (at most 10 mV, own), extracted | 0.26 mV | 23.1 mV | 0.07 mV | missed at slow (9.2 mV on the schematic) |
| top_plate_parasitic (at most 1 %, own), extracted | 0.76 % | 0.89 % | 0.87 % | met |
| bottom_plate_parasitic (at most 1.5 %, own) | no figure | | | pending |
| no-load plate and gate energy a cycle, 2 MHz, extracted (noload, no row) | 1.63 pJ | 1.77 pJ | 2.17 pJ | |
| pwr_pd_input_current (at most 25 nA, own), extracted | | | 23.8 nA | met |
| pwr_release_current (at most 150 uA, own), extracted | 46.4 uA | 28.7 uA | 58.1 uA | met |
| reverse_charge (at most 1 %, own), extracted | 0.010 % | 0.0001 % | 0.45 % | met |
| stress_vmax (at most 1.5 V, own), extracted | | | 2.25 V | missed: no clamp |
| sense_kickback (at most 5 mV, own) | 1.48 mV | 0.83 mV | 2.46 mV | met |
| sense_power (at most 30 nW, own) | 26.5 nW | | | met |
| sense_decision (at most 140 ns, own) | 6.1 ns | 29.4 ns | 2.3 ns | met |
| held tap error at the top level's timing (sense, no row) | 7.1 mV | 9.9 mV | 4.6 mV | above the 5 mV aim |
| loop_attacks (none after settling, own, Icarus) | 0 | | | met |
| osc_low (at most 0.3 MHz at FC 0, own) | 0.067 MHz | 0.053 MHz | 0.276 MHz | met |
| osc_high (at least 10 MHz at FC 63, own) | 48.4 MHz | 10.71 MHz | 89.6 MHz | met |
| osc_first_edge (at most 5 us, own) | 0.011 us | 0.023 us | 0.008 us | met |
| window_fraction (within 30 %, own) | no figure | fails: shut from FC 38 (control core, schematic, run outside CI) | no figure | pending: stops at node pd |
| phase_violations (none, own) / phase_pd_state (own) | 0 / 1 | 0 / 1 | 0 / 1 | met |
| control_path_power (at most 90 nW per MHz, own) | 150 | 112 | 266 | missed |

signoff/hatch_pwr.toml, the same run: DRC 0 in the kit's KLayout deck, LVS match, and the
planted layout fault caught by LVS. Its row drawn_cycle_energy (pwr_drawn, at most 1.25 pJ a
cycle at the 10 uW level, 2 MHz) read 1.52, 1.62 and 2.02 pJ at typical, slow and fast
(missed; the schematic takes 0.765 pJ at typical, so the rise is in the drawn wiring of the
boost launch path and the wider phase shifters). The planted circuit fault (header gate
inverter on VSTORE) is caught by header_pd_current. Crossing corners are in doc/crossings.md
and were run on the previous cut.

The controller's bench around the averaged converter (`make ctrl_tb`, Icarus) acquires 2, 3
and 10 uW at every corner's frequency law within 160 clock periods of release, and a 2 to
40 uW step with one attack, with no attack after settling; 40 uW at typical and fast stays 46
and 42 mV off its pair, because no level of the present table holds it there (listed misses).

## Simulation cost

The whole top holds about 450 devices (clock generator 195, power stage 139, oscillator 42,
sensor 37, bias 16, controller inverters 22). pce10's top run at typical costs 25.3 s of CPU a
clock period (trapezoidal, reltol 1e-4, chgtol 1e-16, trtol 1 as ngspice sets it for XSPICE
devices), against the 10 s target. The power stage alone takes 3.65 s and 1,376 accepted
points a period extracted at reltol 1e-4 and 1.7 s at 1e-3, which runs through at all three
corners; the whole top at 1e-3 is not yet tried. Whole-circuit runs do not yet start settled.

| Bench | Clock periods of the top | CPU in the clean-clone run | Minutes allowed |
|---|---|---|---|
| pce10 (also control_power) | block runs, then about 34 periods | 19.5 min at typical in two runs, cut in two; slow and fast cut | 20 |
| pce3, pce40, pce2 | as pce10 | cut | 2, 2, 4 |
| wake | 10 us from Voc after release | finished at typical and slow, cut at fast | 8 |
| loop (`make loop`) | about 120 at Cin = 470 pF | cut (over 70 CPU-minutes by hand) | 2 |
| stress | 6.5 us from Voc, fast | finished | 10 |

The minutes share CI's 200 CPU-minutes: the clean-clone runs took 206, 199, 185 and 174, and
the minutes of the runs that are always cut have been reduced since. .ci/run prints its wall
time and CPU-minutes.

## Tools

The project needs ngspice 45 with d_cosim (Icarus Verilog 13 and its ivlng module), the
IHP SG13G2 kit under $PDK_ROOT, KLayout for the layout script, Python 3 with numpy and pytest,
GNU make, and `signoff`, the sign-off command installed on this machine (`signoff help`),
which brings its own Magic and netgen runs for LVS and extraction. signoff runs every bench at
the typical, slow and fast corners and holds each figure to its row. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is listed in signoff/pending.

## Commands

Closed loop at 10 uW, typical corner, from power-down release with Cin = 470 pF at the pair
(prints the held input deviation, the record length in clock periods and the CPU a period;
it overruns its minutes today, see Simulation cost):

    make loop

Wake from the open-circuit voltage with acquisition at 10 uW, typical corner, Cin = 1 nF,
about 180 clock periods, outside CI (not yet run):

    make acquire

Controller bench around the averaged converter and reset test in Icarus (under a second):

    make ctrl_tb

Tests of the measurements, the level prediction, the netlist annotation and the controller:

    make test

The drawn power stage and its named extracted netlist:

    make layout extracted

Whole sign-off, as CI runs it:

    .ci/run

## Layout of the project

cells/ holds one block a file, layout/ the power stage's layout script, rtl/ the controller,
benches/ the plain ngspice decks, hatch/ the measurements (PCE, level prediction, loop, wake
and stress figures, the extracted netlist's annotation), tests/ their pytest tests, the
controller's Icarus benches and the planted faults (tests/faults/), signoff/ the
configurations, the locked copies of the limits and the pending list, and doc/ the review
table (doc/design_review.rst), the failure notes (doc/failures.md), the crossings
(doc/crossings.md) and the layout picture.
