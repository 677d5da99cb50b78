# HATCH

HATCH is a hard macro on IHP SG13G2 that charges a storage node (VSTORE, 1.0 to 1.2 V) from a
weak harvester (VIN, 0.55 to 0.65 V loaded) through an interleaved switched-capacitor voltage
doubler. Each output switch conducts only inside a timed window taken from the clock
non-overlap interval, so charge reaches storage in controlled packets. A StrongARM sensor
compares VIN with a divided VSTORE, and a tracking controller steps the frequency, window and
segment codes so that the harvester stays at its paired voltage (0.55/1.0, 0.60/1.1 and
0.65/1.2 V). The main figure is power conversion efficiency at 10 uW available.

Every analog block is hand-written SPICE at transistor level, the controller is synthesisable
SystemVerilog that runs inside ngspice through d_cosim, and no block is drawn yet. The
oscillator, clock generator and comparator run on VCTL, taken from VIN through a header that
power-down cuts, so their switching costs VIN^2 instead of VSTORE^2 per unit of capacitance;
level shifters carry SCK, CMP, SEN and the windows into the storage domain. The technique is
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
  |      | guard and window lines on VSP -> window d x T                 FC WC SEG ACQ <- FORCE, LVL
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
| PD | in | VSTORE logic | power-down, high = off; the controller resets to the top level |
| FORCE | in | VSTORE logic | 1 holds level LVL (characterisation, fixed modes) |
| LVL[5:0] | in | VSTORE logic | level held when FORCE = 1 (0 to 59) |

Levels 0 to 39 are windowed (20 % of T) on the small output segment, levels 40 to 59 run
continuous on the whole switch; FC = level + 4. The level table is in rtl/hatch_ctrl.sv and
its Python copy in hatch/levels.py. hatch_pwr takes the segment code as two pins (SEG1 SEG0)
instead of the one SEG port of the block table, one for each segment enable.

After release, and after a fast attack (12 decisions of CMP = 1 in a row while tracking), the
controller waits at the top level until VIN first falls below its pair (at most 8 decisions),
then halves its step from 32 levels down to 1 with ACQ = 1, so the prescaler divides by 4;
it then tracks one level a decision at CLK/16. Waiting matters: VIN starts at the
open-circuit voltage, and a halving step taken before it has come down ends near the top.

| Block | File | Job | Devices |
|---|---|---|---|
| hatch_bias | cells/hatch_bias.sp | self-biased beta multiplier, own start-up branch, 10 to 50 nA; VCTL header from VIN with its gate at VIN in power-down, VCTL clamp | 17 MOS |
| hatch_osc | cells/hatch_osc.sp | current-starved ring on VCTL, exponential code law on the starving current | 59 MOS |
| hatch_clkgen | cells/hatch_clkgen.sp | four phases, guard and window lines on VSP, prescaler, SEN/SCLK, SCK shifter | 198 MOS |
| hatch_pwr | cells/hatch_pwr.sp | the two cross-coupled doublers, their drivers and window shifters | 124 MOS |
| hatch_sense | cells/hatch_sense.sp | StrongARM comparator on VCTL, switched divider of VSTORE, SEN and CMP shifters | 35 MOS |
| hatch_core | cells/hatch_core.sp | the leaves wired, with estimated wire loads | |
| hatch | cells/hatch.sp | core and controller (d_cosim, kit buffers on VSTORE) | 44 MOS in buffers |

## Results

All figures are from the schematic view with estimated wire loads. Figures in the table come
from the `signoff run signoff/hatch.toml` of .ci/run on a clean clone on 2026-12-22
(build/signoff/hatch/report.json). The whole-circuit benches overrun the CPU table about tenfold with the
kit's PSP models in ngspice (docs/failures.md), so the main rows have no figure yet. signoff/pending lists every row that is not met, with its
reason.

| Row (limit) | Typical | Slow | Fast | Status | Run and view |
|---|---|---|---|---|---|
| pce_10u, PCE at 10 uW (at least 50 %) | no figure | no figure | no figure | pending: search overruns its time | none yet |
| pce_3u (at least 35 %), pce_40u (at least 60 %), pce_2u (stretch) | no figure | no figure | no figure | pending: as pce_10u | none yet |
| pd_input_current (at most 50 nA, fast) | | | 45.0 nA | met | .ci/run `signoff run`, schematic |
| control_power (at most 400 nW) | no figure | | | pending | none yet |
| wake (at most 50 us) | no figure | no figure | no figure | pending: run overruns its time | none yet |
| loop_typical, loop (at most 30 mV) | no figure | no figure | no figure | pending: run overruns its time | none yet |
| bias_start (at most 50 us) | 10.0 us | 10.1 us | 7.5 us | pending: locked row lacks its supply reason | .ci/run `signoff run`, schematic |
| sense_trip (within 25 mV, 16 samples) | -7.4 to 4.6 mV | -19.8 to -7.0 mV | -6.8 to 5.2 mV | met | .ci/run `signoff run`, schematic |
| ctrl_reset (no unknown output) | 0 | | | met | .ci/run `signoff run`, schematic |
| model_agreement, ctrl_bench, ctrl_setup, ctrl_hold, ctrl_routed | | | | pending: parts not built | none yet |
| bias_band (10 to 50 nA, own) | 20.4 nA | 11.7 nA | 41.9 nA | met | .ci/run `signoff run`, schematic |
| input_switch_overdrive (at least 450 mV, own) | 556 mV | 516 mV | 595 mV | met | .ci/run `signoff run`, schematic |
| recharge_shortfall (at most 10 mV, own) | 0.2 mV | 7.3 mV | 0.06 mV | met | .ci/run `signoff run`, schematic |
| drive_margin (at least 1.5, own) | 1.71 | 1.507 | 1.77 | met | .ci/run `signoff run`, schematic |
| top / bottom plate parasitic (1 / 1.5 %, own) | 0.48 / 0.68 % | 0.45 / 0.68 % | 0.51 / 0.69 % | met | .ci/run `signoff run`, schematic |
| pwr_pd_input_current (at most 25 nA, own) | | | 25.5 nA | missed | .ci/run `signoff run`, schematic |
| sense_kickback (at most 5 mV, own) | 2.9 mV | 2.3 mV | 4.6 mV | met | .ci/run `signoff run`, schematic |
| sense_power (at most 30 nW, own) | 58 nW | | | missed | .ci/run `signoff run`, schematic |
| osc_low / osc_high / osc_first_edge (own) | 0.158 / 21.6 MHz / 0.49 us | no FC 0 edge / 13.0 MHz / 1.08 us | FC 0 overruns its time / 86 MHz / 0.21 us | pending | .ci/run `signoff run`, schematic |
| window_fraction, phase_violations, phase_pd_state, reverse_charge (own) | no figure | no figure | no figure | pending: benches overrun their time | none yet |


One whole-circuit run has completed so far, outside CI: the first search run of pce10 at
typical (build/long/pce10, run by hand through hatch.pcebench with the typical corner's
header, 28 us in 54 minutes of CPU). At level 28 (FC 32, window 20 %, small segment) the
macro ran at 2.000 MHz from 2.9 us after power-down release, with VIN at 588 mV and storage
at 1092 mV, 10.14 uW in and 6.31 uW out over its last 10 periods, which is 62 %. It is not a
PCE figure of the rows, because the load was not yet resized and storage sat 8 mV below its
pair, but it shows the whole schematic converting at about the expected efficiency.

## Tools

The project needs ngspice 45 with d_cosim (Icarus Verilog 13 and its ivlng module), the
IHP SG13G2 kit under $PDK_ROOT, Python 3 with numpy and pytest, GNU make, and `signoff`, the
sign-off command installed on this machine (`signoff help`). signoff runs every bench at the
typical, slow and fast corners and holds each figure to its row. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is listed in signoff/pending.

## Commands

Closed loop at 10 uW, typical corner, from power-down release (prints the held input
deviation and the settled code):

    make loop

Tests of the measurement, the search and the controller:

    make test

Whole sign-off, as CI runs it:

    .ci/run

## Layout of the project

cells/ holds one block a file, rtl/ the controller, benches/ the plain ngspice decks, hatch/
the measurements (PCE, level prediction, loop, wake and stress figures), tests/ their pytest
tests and the controller's Icarus benches, signoff/ the configuration, the locked copies of
the limits and the pending list, and doc/ the review table (doc/design_review.rst) and the
failure notes (doc/failures.md).
