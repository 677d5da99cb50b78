import argparse
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from hatch import levels
from hatch.measure import MeasureError, held, mean, pce, read_wrdata, rising_edges, whole_periods
from hatch.search import (fit_law, frequency_for_current, level_step, moved_toward, nearest_level,
                          running_to, settled_after)

ROOT = Path(__file__).resolve().parents[1]
SETTLE_PERIODS = 8                 # measured run, from the clock's settling
MEASURE_PERIODS = 10
OSC_RELEASE = 0.105e-6             # power-down release in the oscillator deck
TOP_RELEASE = 0.505e-6             # and in the run of the top
VIN_TOLERANCE = 5e-3               # one level moves VIN by about 3 mV
VSTORE_TOLERANCE = 3e-3
VIN_NOISE = 0.5e-3                 # a smaller move of the mean is no move
CIN = "w=816u l=816u"              # 1 nF
BANK = "w=2580u l=2580u"           # 10 nF: drifts under 3 mV over the run with the load 20 % off
GUARD = 0.04                       # bench phases: guard between BA and BB, share of T
WINDOW = 0.20                      # windowed levels' share of T


# SIMULATION

def run_deck(folder, name, text, waves, names):
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    result = subprocess.run(["ngspice", "-b", "-o", str(log), str(path)], cwd=folder)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    if result.returncode != 0:
        raise MeasureError(f"ngspice failed on {path} (exit {result.returncode}, log {log})")
    stopped = [line for line in log.read_text(errors="replace").splitlines()
               if "Timestep too small" in line or "simulation(s) aborted" in line]
    if stopped:
        raise MeasureError(f"{name}: the transient stopped early: {stopped[0].strip()} (log {log})")
    return read_wrdata(folder / waves, names), cpu


CONTROL = """\
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save {saves}
tran {step} {stop}
wrdata {waves} {saves}
quit
.endc
.end
"""


# OSCILLATOR LAW

OSC_DECK = """\
* oscillator law at FC {code}, loaded by the clock generator
.include {header}
.include {netlist}
.option chgtol=1e-16 method=trap
Vin vin 0 {vdd}
Vstore vstore 0 {vstore}
* power-down and the code from storage-level sources with 10 ns edges behind 10 kohm
Vpd pd_drive 0 pwl(0 {vstore} 0.1u {vstore} 0.11u 0)
Rpd pd_drive pd 10k
Xload_pd pd 0 cparasitic c=10f
Xbias vstore vin 0 pd ib 0 vctl hatch_bias
Xosc vctl 0 pd ib {code_pins} clk vsn vsp hatch_osc
{code_sources}
* next stage: the clock generator at the level's window code, its phase and window wires
* loaded with the power stage's input gates
Xclkgen vctl vstore 0 pd 0 clk vsn vsp wc1 wc0 ba bb ga_n gb_n sck sen sclk hatch_clkgen
Vwc1 wc1 0 {wc1}
Vwc0 wc0 0 {wc0}
Xload_ba ba 0 cparasitic c=20f
Xload_bb bb 0 cparasitic c=20f
Xload_ga ga_n 0 cparasitic c=22f
Xload_gb gb_n 0 cparasitic c=22f
Xload_sen sen 0 cparasitic c=10f
Xload_sclk sclk 0 cparasitic c=10f
Xload_sck sck 0 cparasitic c=5f
Xload_clk clk 0 cparasitic c=5f
""" + CONTROL


# POWER STAGE AGAINST FREQUENCY

PWR_DECK = """\
* power stage at {frequency_mhz:.4g} MHz, input and storage at their pair
.include {header}
.include {netlist}
.option chgtol=1e-16 method=trap
Vin vin_source 0 {vdd}
Vin_meter vin_source vin 0
Vstore vstore 0 {vstore}
Vpd pd 0 0
Vseg1 seg1 0 {seg1}
Vseg0 seg0 0 {seg0}
* bench phases at VIN level through a 1 kohm source, 1 ns edges
Vba ba_source 0 pulse(0 {vdd} {a_on} 1n 1n {a_width} {period})
Vbb bb_source 0 pulse(0 {vdd} {b_on} 1n 1n {a_width} {period})
Vga ga_source 0 pulse({vdd} 0 {ga_on} 1n 1n {window} {period})
Vgb gb_source 0 pulse({vdd} 0 {gb_on} 1n 1n {window} {period})
Rba ba_source ba 1k
Rbb bb_source bb 1k
Rga ga_source ga_n 1k
Rgb gb_source gb_n 1k
Xpwr vin vstore 0 pd ba bb ga_n gb_n seg1 seg0 hatch_pwr
""" + CONTROL


# WHOLE TOP

TOP_DECK = """\
* {title}
.include {header}
.include {netlist}
.include {root}/cells/hatch_core.sp
.include {root}/cells/hatch.sp
.model hatch_ctrl_cosim d_cosim simulation="ivlng" sim_args=["{root}/build/hatch_ctrl.vvp"]
* Trapezoidal integration: it conserves the flying capacitors' charge that gear's damping loses
* (3.6 % of the delivered charge at reltol 1e-4 on the power stage alone), in half the time.
.option chgtol=1e-16 klu method=trap

* SOURCE AND INPUT CAPACITOR AT THE PAIR
Vsource voc 0 {voc}
Rsource voc input {r_source}
Xcin input 0 cap_cmim {cin} ic={vdd}
Vin_meter input vin 0

* STORAGE BANK AT ITS PAIR, AND LOAD
Vout_meter vstore_pin store 0
Xbank store 0 cap_cmim {bank} ic={vstore}
Rload store 0 {r_load}
{dut}
* PINS
* No operating point: at slow it failed and left the storage bank near 0 V. The run starts from
* the capacitors' initial conditions with every other node at 0, PD rises within the first
* nanoseconds (the controller's reset edge), the blocks park, and the macro wakes at 0.5 us.
* ngspice cuts the truncation tolerance to 1 for XSPICE devices; the analog default
* (xtrtol=7) stopped the top at fast at a ring reader's edge.
Vpd_drive pd_drive 0 pwl(0 {vstore} 0.5u {vstore} 0.51u 0)
Xpd_buffer pd pd_drive store 0 sg13g2_buf_1
Vforce force 0 {vstore}
{lvl_sources}
.ic v(input)={vdd} v(store)={vstore}
""" + CONTROL.replace("tran {step} {stop}", "tran {step} {stop} uic")


def code_sources(prefix, value, width, vstore):
    """Static code pins through a 10 kohm source with its wire, most significant first."""
    pins = [f"{prefix}{bit}" for bit in reversed(range(width))]
    lines = []
    for bit in range(width):
        high = (value >> bit) & 1
        lines.append(f"V{prefix}{bit} {prefix}{bit}_source 0 {vstore if high else 0}")
        lines.append(f"R{prefix}{bit} {prefix}{bit}_source {prefix}{bit} 10k")
        lines.append(f"Xload_{prefix}{bit} {prefix}{bit} 0 cparasitic c=5f")
    return " ".join(pins), "\n".join(lines)


class Bench:
    def __init__(self, power, band, control):
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.vstore = float(os.environ["SIGNOFF_VSTORE"])
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.power = power
        self.band = {"windowed": levels.WINDOWED, "continuous": levels.CONTINUOUS,
                     "all": range(0, levels.TOP + 1)}[band]
        self.control = control
        self.r_source = self.vdd ** 2 / power
        self.current = self.vdd / self.r_source
        self.cpu = 0.0
        self.periods = 0
        self.clock_start = 0.0

    def simulate(self, name, text, waves, names):
        data, cpu = run_deck(self.folder, name, text, waves, names)
        self.cpu += cpu
        return data

    # PREDICTION FROM BLOCKS

    def oscillator_law(self, codes, windowed):
        frequencies = []
        wc = self.vstore if windowed else 0
        for code in codes:
            pins, sources = code_sources("fc", code, 6, self.vstore)
            guess = levels.guess_frequency(code)
            # the clock settles within about 3 us of release at the 10 uW level, later at low
            # codes, and the slow corner runs at about half the first guess: ten periods at half
            # of it after 4 us
            stop = 4e-6 + 10 / (0.5 * guess)
            text = OSC_DECK.format(code=code, header=self.header, netlist=self.netlist,
                                   vdd=self.vdd, vstore=self.vstore, code_pins=pins,
                                   code_sources=sources, wc1=wc, wc0=wc, saves="v(clk)",
                                   waves=f"osc{code}.txt",
                                   step=f"{1 / guess / 200:.4g}", stop=f"{stop:.4g}")
            data = self.simulate(f"osc{code}", text, f"osc{code}.txt", ["v(clk)"])
            edges = rising_edges(data["time"], data["v(clk)"], self.vdd / 2)
            if len(edges) < 4:
                raise MeasureError(f"oscillator at FC {code}: {len(edges)} edges, 4 needed")
            # a ring that stalls after its first edges must not pass for a fast one
            running_to(list(edges), data["time"][-1])
            frequencies.append((len(edges[-4:]) - 1) / (edges[-1] - edges[-4]))
            self.clock_start = max(self.clock_start, settled_after(list(edges)) - OSC_RELEASE)
            print(f"block oscillator FC {code}: {frequencies[-1] / 1e6:.4g} MHz, settled "
                  f"{self.clock_start * 1e6:.3g} us after release", file=sys.stderr)
        return fit_law(codes, frequencies)

    def stage_current(self, frequency, windowed):
        period = 1 / frequency
        half = period / 2
        guard = GUARD * period
        width = half - guard
        window = WINDOW * period if windowed else width - 2 * guard
        seg1, seg0 = (0, self.vstore) if windowed else (self.vstore, self.vstore)
        text = PWR_DECK.format(frequency_mhz=frequency / 1e6, header=self.header,
                               netlist=self.netlist, vdd=self.vdd, vstore=self.vstore,
                               seg1=seg1, seg0=seg0, period=period, a_on=guard, b_on=half + guard,
                               a_width=width, ga_on=2 * guard, gb_on=half + 2 * guard,
                               window=window, saves="v(ba) i(vin_meter)",
                               waves=f"stage{frequency / 1e6:.4g}.txt",
                               step=f"{period / 200:.4g}", stop=f"{11 * period:.4g}")
        data = self.simulate(f"stage{frequency / 1e6:.4g}", text, f"stage{frequency / 1e6:.4g}.txt",
                             ["v(ba)", "i(vin_meter)"])
        edges = rising_edges(data["time"], data["v(ba)"], self.vdd / 2)
        first, last = whole_periods(edges, 4 * period, 6, data["time"][-1])
        drawn = mean(data["time"], data["i(vin_meter)"], first, last)
        print(f"block stage at {frequency / 1e6:.4g} MHz: {drawn * 1e6:.4g} uA", file=sys.stderr)
        return drawn

    def predict(self):
        windowed = max(self.band) < levels.CONTINUOUS.start
        eta = 0.9 if windowed else 1.0
        charge = levels.C_FLY * (2 * self.vdd - self.vstore)
        wanted = self.current / (2 * eta * charge)
        centre = int(round(levels.guess_code(wanted)))
        # two codes either side of the guess: the law is read locally, as the range steps bend it
        codes = sorted({max(0, min(63, centre + offset)) for offset in (-3, 3)})
        law = self.oscillator_law(codes, windowed)
        points = [(f, self.stage_current(f, windowed)) for f in (wanted / 1.3, wanted * 1.3)]
        frequency = frequency_for_current(points, self.current)
        fc_frequency = lambda level: law[0] * law[1] ** levels.codes(level)[0]
        level = nearest_level(self.band, fc_frequency, frequency)
        print(f"predicted level {level}: {frequency / 1e6:.4g} MHz wanted, law {law[0] / 1e6:.4g} MHz "
              f"x {law[1]:.4g}^FC", file=sys.stderr)
        return level, fc_frequency, windowed

    # MEASURED RUN OF THE TOP

    def measure(self, level, frequency, r_load):
        pins = " ".join(f"lvl{bit}" for bit in reversed(range(6)))
        lvl_sources = "\n".join(f"Vlvl{bit} lvl{bit} 0 {self.vstore if (level >> bit) & 1 else 0}"
                                for bit in range(6))
        if self.control:
            # the control blocks' storage-side supply is metered inside the output meter, so
            # the PCE of the same run still counts it as a loss
            dut = ("Vctl_meter vctl_head vctl 0\n"
                   "Vstc_meter vstore_pin vstc 0\n"
                   f"Xdut vin vstore_pin vstc vctl_head vctl 0 pd force {pins} hatch_split\n")
            extra = ["i(vctl_meter)", "i(vstc_meter)", "v(vctl)"]
            phase = "xdut.xcore.ba"
        else:
            dut = f"Xdut vin vstore_pin 0 pd force {pins} hatch\n"
            extra = []
            phase = "xdut.xtop.xcore.ba"
        names = ["v(vin)", "i(vin_meter)", "v(store)", "i(vout_meter)", f"v({phase})"] + extra
        # the clock's start as the oscillator block showed it, then the settling and measured periods
        ready = TOP_RELEASE + self.clock_start
        stop = ready + 1.3 * (SETTLE_PERIODS + MEASURE_PERIODS + 2) / frequency
        name = f"top_level{level}"
        text = TOP_DECK.format(title=f"level {level} at {self.power * 1e6:g} uW", header=self.header,
                               netlist=self.netlist, root=ROOT, voc=2 * self.vdd,
                               r_source=self.r_source, cin=CIN, bank=BANK, r_load=r_load, dut=dut,
                               vdd=self.vdd, vstore=self.vstore, lvl_sources=lvl_sources,
                               saves=" ".join(names), waves=f"{name}.txt",
                               step=f"{1 / frequency / 50:.4g}", stop=f"{stop:.4g}")
        cpu_before = self.cpu
        data = self.simulate(name, text, f"{name}.txt", names)
        time = data["time"]
        edges = rising_edges(time, data[f"v({phase})"], self.vdd / 2)
        if len(edges) < 3:
            raise MeasureError(f"level {level}: the power stage never switched")
        settled = edges[edges >= ready]
        if len(settled) <= SETTLE_PERIODS:
            raise MeasureError(f"level {level}: {len(settled)} phase edges after the clock settled, "
                               f"{SETTLE_PERIODS + 1} needed before the measured periods")
        first, last = whole_periods(edges, settled[SETTLE_PERIODS] - 1e-12, MEASURE_PERIODS, time[-1])
        self.periods += len(edges)
        result = {"level": level, "cpu_s_per_period": (self.cpu - cpu_before) / len(edges)}
        result["vin"] = mean(time, data["v(vin)"], first, last)
        result["vstore"] = mean(time, data["v(store)"], first, last)
        result["f"] = MEASURE_PERIODS / (last - first)
        result["current"] = mean(time, data["i(vin_meter)"], first, last)
        result["output"] = mean(time, data["v(store)"] * data["i(vout_meter)"], first, last)
        result["drift"] = (float(np.interp(last, time, data["v(store)"]))
                           - float(np.interp(first, time, data["v(store)"])))
        result["eta"] = result["current"] / (2 * levels.C_FLY * (2 * result["vin"] - result["vstore"])
                                             * result["f"])
        if self.control:
            result["control"] = (mean(time, data["v(vctl)"] * data["i(vctl_meter)"], first, last)
                                 + mean(time, data["v(store)"] * data["i(vstc_meter)"], first, last))
        result["pce"] = pce(time, data["v(vin)"], data["i(vin_meter)"], data["v(store)"],
                            data["i(vout_meter)"], first, last)["pce"]
        print(f"run at level {level}: VIN {result['vin'] * 1e3:.2f} mV, VSTORE "
              f"{result['vstore'] * 1e3:.2f} mV, {result['f'] / 1e6:.4g} MHz, "
              f"{result['cpu_s_per_period']:.3g} s a period", file=sys.stderr)
        return result

    def run(self):
        level, frequency_of_level, windowed = self.predict()
        # Load for VSTORE / (2 VIN) less 29 points, the loss the typical 10 uW run showed (62.5 %):
        # a load sized 15 points high drained the bank 4 mV and cost a second top run.
        r_load = self.vstore ** 2 / ((self.vstore / (2 * self.vdd) - 0.29) * self.power)
        result = self.measure(level, frequency_of_level(level), r_load)
        if abs(result["vin"] - self.vdd) > VIN_TOLERANCE:
            # one correction: the input moves by 7 % of the current over the stage's conductance
            conductance = 4 * result["eta"] * levels.C_FLY * result["f"] + 1 / self.r_source
            step = level_step(result["vin"] - self.vdd, 0.07 * result["current"] / conductance)
            step = step if step != 0 else (1 if result["vin"] > self.vdd else -1)
            corrected = max(min(self.band), min(max(self.band), level + step))
            r_load = self.vstore ** 2 / max(result["output"], 1e-9)
            if corrected != level:
                second = self.measure(corrected, frequency_of_level(corrected), r_load)
                # a level that moved VIN away from its pair is not taken, however close it lands
                if moved_toward(corrected - level, result["vin"], second["vin"], self.vdd, VIN_NOISE):
                    result = second
                else:
                    print(f"correction to level {corrected} refused: VIN went from "
                          f"{result['vin'] * 1e3:.2f} to {second['vin'] * 1e3:.2f} mV", file=sys.stderr)
        if abs(result["vstore"] - self.vstore) > VSTORE_TOLERANCE:
            # storage drifted off its pair: once more at the same level, loaded for the measured output
            r_load = self.vstore ** 2 / max(result["output"], 1e-9)
            result = self.measure(result["level"], frequency_of_level(result["level"]), r_load)
        report = {"level": result["level"], "f_mhz": result["f"] / 1e6, "eta": result["eta"],
                  "vin_mv": result["vin"] * 1e3, "vstore_mv": result["vstore"] * 1e3,
                  "p_avail_uw": (2 * self.vdd) ** 2 / (4 * self.r_source) * 1e6,
                  "drift_mv": result["drift"] * 1e3, "cpu_s_per_period": result["cpu_s_per_period"],
                  "cpu_s": self.cpu}
        for key, value in report.items():
            print(f"{key} = {value:.6g}")
        held("VIN", result["vin"], self.vdd, VIN_TOLERANCE)
        held("VSTORE", result["vstore"], self.vstore, VSTORE_TOLERANCE)
        if self.control:
            print(f"p_nw = {result['control'] * 1e9:.6g}")
        print(f"pce_pct = {result['pce'] * 100:.6g}")


def main():
    parser = argparse.ArgumentParser(description="Predicted level and measured run of the HATCH top")
    parser.add_argument("--power", type=float, required=True, help="available power, W")
    parser.add_argument("--band", choices=["windowed", "continuous", "all"], default="all")
    parser.add_argument("--control", action="store_true", help="meter the control supplies and print their power")
    arguments = parser.parse_args()
    try:
        Bench(arguments.power, arguments.band, arguments.control).run()
    except (MeasureError, KeyError) as error:
        print(f"refused: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
