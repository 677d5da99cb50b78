import numpy as np
import pytest

from hatch.loopfigure import PROBE, analysis_seconds, figures
from hatch.measure import MeasureError

VDD, VSTORE, SENSE = 0.6, 1.1, 8e-6
CLOCK = SENSE / 16
I_IN = 16.7e-6                      # 10 uW at the pair
I_OUT = 0.7 * 16.7e-6 * 0.6 / 1.1    # 70 % at the pair


def record(codes, vin_of_period, release=10e-6, points=80, acquiring=3):
    """Square SCK after release, one code and one input level per sense period; the controller
    acquires over the first sense periods."""
    periods = len(codes)
    time = np.linspace(0, release + (periods + 0.5) * SENSE, int((periods + 2) * points * 8))
    after = time - release
    index = np.clip(np.floor(after / SENSE).astype(int), 0, periods - 1)
    sck = np.where((after > 0) & ((after / SENSE) % 1 < 0.5), VSTORE, 0.0)
    data = {"time": time, "v(vin)": np.array([vin_of_period(i) for i in index]),
            "v(pd)": np.where(time < release, VSTORE, 0.0), f"v({PROBE}.sck)": sck,
            "i(vin_meter)": np.full_like(time, I_IN), "v(vstore)": np.full_like(time, VSTORE),
            "i(vout_meter)": np.full_like(time, I_OUT)}
    data[f"v({PROBE}.acq)"] = np.where(index < acquiring, VSTORE, 0.0)
    data[f"v({PROBE}.xcore.clk)"] = np.where((time / CLOCK) % 1 < 0.5, VDD, 0.0)
    code = np.array(codes)[index]
    for bit in range(6):
        data[f"v({PROBE}.fc{bit})"] = np.where((code >> bit) & 1, VSTORE, 0.0)
    return data


def test_settled_loop_reports_its_last_deviation():
    codes = [63] * 5 + [40] * 35
    data = record(codes, lambda i: VDD + (0.2 if i < 5 else 0.012 if i < 30 else -0.007))
    result = figures(data, VDD, VSTORE)
    assert result["vin_dev_mv"] == pytest.approx(7, abs=0.5)
    assert result["attacks"] == 0
    assert result["settle_us"] == pytest.approx(5 * SENSE * 1e6, abs=9)


def test_worst_of_the_last_periods_in_both_orders():
    for late in ([0.004, -0.02], [-0.02, 0.004]):
        values = [0.2] * 3 + [0.001] * 27 + late * 4
        data = record([40] * len(values), lambda i: VDD + values[i])
        assert figures(data, VDD, VSTORE)["vin_dev_mv"] == pytest.approx(20, abs=0.5)


def test_repeated_attack_is_counted():
    codes = ([63] * 3 + [45, 40, 38, 36, 37, 38]) * 5
    data = record(codes, lambda i: VDD + (0.025 if codes[i] == 63 else 0.0))
    assert figures(data, VDD, VSTORE)["attacks"] == 4


def test_record_ending_in_acquisition_refused():
    data = record([63] * 5 + [40] * 10, lambda i: VDD, acquiring=13)
    with pytest.raises(MeasureError, match="too short"):
        figures(data, VDD, VSTORE)


def test_input_never_in_band_reports_its_deviation():
    result = figures(record([63] * 30, lambda i: VDD - 0.05), VDD, VSTORE)
    assert result["vin_dev_mv"] == pytest.approx(50, abs=0.5)
    assert result["settle_us"] != result["settle_us"]


def test_no_sense_period_refused():
    data = record([63] * 30, lambda i: VDD)
    data[f"v({PROBE}.sck)"] = np.zeros_like(data["time"])
    with pytest.raises(MeasureError, match="sense periods"):
        figures(data, VDD, VSTORE)


def test_efficiency_over_the_last_periods():
    codes = [63] * 5 + [40] * 35
    data = record(codes, lambda i: VDD + (0.2 if i < 5 else 0.0))
    # the input is off its pair only before the last periods, so the figure is 70 %
    assert figures(data, VDD, VSTORE)["pce_pct"] == pytest.approx(70, abs=0.2)


def test_reversed_output_current_refused():
    codes = [63] * 5 + [40] * 35
    data = record(codes, lambda i: VDD + (0.2 if i < 5 else 0.0))
    data["i(vout_meter)"] = -data["i(vout_meter)"]
    with pytest.raises(MeasureError, match="reversed energy sign"):
        figures(data, VDD, VSTORE)


def test_sense_periods_count_from_the_last_fall_of_power_down():
    codes = [63] * 5 + [40] * 35
    data = record(codes, lambda i: VDD + (0.2 if i < 5 else 0.012 if i < 30 else -0.007))
    dip = (data["time"] > 0.1e-6) & (data["time"] < 0.3e-6)
    data["v(pd)"] = np.where(dip, 0.0, data["v(pd)"])
    assert figures(data, VDD, VSTORE)["settle_us"] == pytest.approx(5 * SENSE * 1e6, abs=9)


def test_record_length_in_clock_periods_and_cpu_per_period():
    codes = [63] * 5 + [40] * 35
    data = record(codes, lambda i: VDD)
    result = figures(data, VDD, VSTORE, cpu_s=1000.0)
    # release at 10 us, the figure ends at the last SCK rise, 40 sense periods later
    assert result["record_periods"] == pytest.approx(40 * 16, abs=1)
    clocks = (data["time"][-1]) / CLOCK
    assert result["cpu_s_per_period"] == pytest.approx(1000.0 / clocks, rel=0.01)
    assert "cpu_s_per_period" not in figures(data, VDD, VSTORE)


def test_analysis_time_from_the_run_log():
    log = "Total analysis time (seconds) = 12.5\nTransient analysis time = 12.4\n"
    assert analysis_seconds(log) == pytest.approx(12.5)
    with pytest.raises(MeasureError, match="analysis time"):
        analysis_seconds("Note: Simulation executed from .control section\n")
