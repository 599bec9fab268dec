import math
import subprocess
from pathlib import Path

import pytest

from harvest import params, rf
from harvest.characterise import (CORE_PERIODS, CORE_VRECT, SWEEP_SCALE, Bench, SimulationError, Waveform,
                                  core_drive, figures, own_current, ready_time, whole_period_mean)
from harvest.measure import (MeasurementError, crossing, crossings, delay, mean, period_mean, read_vectors,
                             held_mean, settle_time, value_at)

CASES = Path(__file__).resolve().parent / "cases"


def sampled(function, stop, count=4001):
    times = [stop * k / (count - 1) for k in range(count)]
    return times, [function(t) for t in times]


# crossings
def test_crossing_time_and_level():
    times, values = sampled(lambda t: 2.0 * t, 1.0)
    t = crossing(times, values, 0.7, "rise")
    assert t == pytest.approx(0.35, abs=1e-9)
    assert value_at(times, values, t) == pytest.approx(0.7, abs=1e-9)


def test_crossing_tells_the_edges_apart():
    times, values = sampled(lambda t: math.sin(2 * math.pi * t), 1.0)
    assert crossing(times, values, 0.5, "rise") == pytest.approx(1 / 12, abs=1e-5)
    assert crossing(times, values, 0.5, "fall") == pytest.approx(5 / 12, abs=1e-5)
    assert crossing(times, values, -0.5, "fall") == pytest.approx(7 / 12, abs=1e-5)


def test_crossing_first_and_last_in_a_window():
    times, values = sampled(lambda t: math.sin(2 * math.pi * 4 * t), 1.0)
    assert crossing(times, values, 0.0, "rise", 0.1, 0.9) == pytest.approx(0.25, abs=1e-5)
    assert crossing(times, values, 0.0, "rise", 0.1, 0.9, last=True) == pytest.approx(0.75, abs=1e-5)
    assert len(crossings(times, values, 0.0, "rise", 0.1, 0.9)) == 3


def test_level_never_crossed_fails():
    times, values = sampled(lambda t: t, 1.0)
    with pytest.raises(MeasurementError):
        crossing(times, values, 1.5, "rise")
    with pytest.raises(MeasurementError):
        crossing(times, values, 0.5, "fall")


# averages
def test_period_mean_of_a_sine_on_a_dc_part():
    period = rf.PERIOD
    times, values = sampled(lambda t: 3e-6 + 20e-6 * math.sin(2 * math.pi * t / period + 0.3),
                            60 * period, 60 * 37 + 1)
    assert period_mean(times, values, 30 * period, period, 24) == pytest.approx(3e-6, rel=1e-3)
    # a window of one and a half periods keeps part of the sine
    assert abs(mean(times, values, 10 * period, 11.5 * period) - 3e-6) > 1e-6


def staircase(levels, hold):
    return lambda t: levels[min(int(t / hold), len(levels) - 1)]


def test_held_mean_reads_each_step():
    period, hold = rf.PERIOD, 100 * rf.PERIOD
    levels = [0.2, 1.1, 0.6]
    sweep = staircase(levels, hold)

    def device(v):
        return 5e-6 - 8e-6 * v

    def current(t):
        return device(sweep(t)) + 10e-6 * math.sin(2 * math.pi * t / period)

    times, values = sampled(current, 3 * hold, 3 * 100 * 37 + 1)
    levels_sampled = [sweep(t) for t in times]
    for k, level in enumerate(levels):
        found = held_mean(times, values, levels_sampled, level, (k + 0.99) * hold, period, 24)
        # 3.4 uA, -3.8 uA and 0.2 uA: a factor of 2 or a swapped sign is far outside
        assert found == pytest.approx(device(level), abs=2e-9)


def test_held_mean_needs_the_sweep_at_its_level():
    period, hold = rf.PERIOD, 100 * rf.PERIOD
    sweep = staircase([0.2, 1.1], hold)
    times = [2 * hold * k / 4000 for k in range(4001)]
    levels = [sweep(t) for t in times]
    values = [1e-6] * len(times)
    # the window of the second step read as the first one
    with pytest.raises(MeasurementError):
        held_mean(times, values, levels, 0.2, 1.99 * hold, period, 24)
    # a window that straddles the step
    with pytest.raises(MeasurementError):
        held_mean(times, values, levels, 1.1, hold + 10 * period, period, 24)
    # a window past the end of the waveform
    with pytest.raises(MeasurementError):
        held_mean(times, values, levels, 1.1, 3 * hold, period, 24)
    with pytest.raises(MeasurementError):
        held_mean([], [], [], 1.1, hold, period, 24)


def test_core_drive_holds_each_level_over_its_window():
    drive, windows = core_drive()
    times = [t for t, _ in drive.points]
    levels = [v for _, v in drive.points]
    assert len(windows) == len(CORE_VRECT)
    assert windows == sorted(windows)
    for level, stop in zip(CORE_VRECT, windows):
        start = stop - CORE_PERIODS * rf.PERIOD
        for t in (start, 0.5 * (start + stop), stop):
            assert value_at(times, levels, t) == pytest.approx(level, abs=1e-12)


def test_whole_period_mean_uses_clock_edges():
    period = 160e-9
    times, values = sampled(lambda t: 1e-6 + (4e-6 if (t % period) < 40e-9 else 0.0), 20 * period, 20001)
    edges = [k * period for k in range(21)]
    assert whole_period_mean(times, values, edges, 0.05e-6, 3.0e-6) == pytest.approx(2e-6, rel=2e-3)
    with pytest.raises(MeasurementError):
        whole_period_mean(times, values, edges, 1.0e-6, 1.1e-6)


# delays
def test_delay_between_two_edges():
    times, values = sampled(lambda t: t, 10.0)
    late = [1.0 if t > 6.25 else 0.0 for t in times]
    assert delay(times, values, 4.0, "rise", late, 0.5, "rise") == pytest.approx(2.25, abs=0.01)
    falling = [1.0 - x for x in late]
    assert delay(times, values, 4.0, "rise", falling, 0.5, "fall") == pytest.approx(2.25, abs=0.01)
    with pytest.raises(MeasurementError):
        delay(times, values, 4.0, "rise", late, 0.5, "fall")


def test_delay_is_negative_when_the_effect_leads():
    times, values = sampled(lambda t: t, 10.0)
    early = [1.0 if t > 3.0 else 0.0 for t in times]
    assert delay(times, values, 4.0, "rise", early, 0.5, "rise") == pytest.approx(-1.0, abs=0.01)


def test_settle_time():
    times, values = sampled(lambda t: 0.5 + 0.2 * math.exp(-t / 1e-6), 10e-6)
    # 0.2 exp(-t/tau) falls to 10 mV at tau ln 20
    assert settle_time(times, values, 0.01, 0.0, 10e-6) == pytest.approx(1e-6 * math.log(20), rel=1e-2)


@pytest.mark.parametrize("flag_at, settle_at", [(2.0e-6, 3.0e-6), (3.0e-6, 2.0e-6)])
def test_ready_time_takes_the_later_event(flag_at, settle_at):
    times, vrect = sampled(lambda t: min(1.0, 1e6 * t), 8e-6, 8001)
    nrdy = [v if 0.5e-6 < t < flag_at else 0.0 for t, v in zip(times, vrect)]
    vref = [0.5 + (0.05 if t < settle_at else 0.0) for t in times]
    assert ready_time(times, vrect, nrdy, vref, 0.8, 8e-6) == pytest.approx(3.0e-6 - 0.8e-6, abs=2e-9)


# waveform files
def test_read_vectors(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(VRECT) i(vmeter)\n 0 0.1 1e-6\n 1e-9 0.2 2e-6\n 2e-9 0.3 3e-6\n")
    columns = read_vectors(path, ["v(VRECT)", "i(vmeter)"])
    assert columns["v(VRECT)"] == [0.1, 0.2, 0.3]
    assert columns["i(vmeter)"] == [1e-6, 2e-6, 3e-6]


@pytest.mark.parametrize("text", [
    "",
    " time v(VRECT)\n 0 0.1\n 1e-9 0.2\n",
    " time v(VRECT) i(vmeter)\n 0 0.1 1e-6\n 1e-9 0.2\n",
    " time v(VRECT) i(vmeter)\n 0 0.1 1e-6\n 1e-9 nan 2e-6\n",
    " time v(VRECT) i(vmeter)\n 0 0.1 1e-6\n 1e-9 0.2 x\n",
    " time v(VRECT) i(vmeter)\n 1e-9 0.1 1e-6\n 1e-9 0.2 2e-6\n",
    " time v(VRECT) i(vmeter)\n 0 0.1 1e-6\n",
])
def test_garbled_waveform_fails(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        read_vectors(path, ["v(VRECT)", "i(vmeter)"])


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_vectors(tmp_path / "absent.txt", ["v(VRECT)"])


SWEEP = " v-sweep i(vstore_meter)\n 0.0 4.6e-07\n 0.2 2.6e-07\n 0.4 -3.3e-08\n"


def test_read_sweep(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(SWEEP)
    columns = read_vectors(path, ["i(vstore_meter)"], SWEEP_SCALE)
    assert columns[SWEEP_SCALE] == [0.0, 0.2, 0.4]
    assert columns["i(vstore_meter)"] == [4.6e-07, 2.6e-07, -3.3e-08]
    # a sweep is not a transient
    with pytest.raises(MeasurementError):
        read_vectors(path, ["i(vstore_meter)"])


@pytest.mark.parametrize("text", [
    SWEEP.replace("v-sweep", "time"),
    SWEEP.replace(" 0.4 ", " 0.2 "),
    SWEEP.replace("-3.3e-08", "-3.3e-08 1.0"),
    SWEEP.replace("2.6e-07", "2.6e-07x"),
])
def test_garbled_sweep_fails(tmp_path, text):
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        read_vectors(path, ["i(vstore_meter)"], SWEEP_SCALE)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_vectors(tmp_path / "absent.txt", ["i(vstore_meter)"], SWEEP_SCALE)


# A 1 kohm resistor swept from 0 to 1 V through the bench's own deck, with an empty header and netlist
RESISTOR = """vmeter top load 0
rload load 0 1k
"""


def test_bench_sweep_reads_the_operating_points(tmp_path):
    (tmp_path / "empty.spice").write_text("* empty\n")
    (tmp_path / "load.cir").write_text(RESISTOR)
    bench = Bench(tmp_path / "run", tmp_path / "empty.spice", tmp_path / "empty.spice", report=lambda _: None)
    wave = bench.sweep("load", "resistor swept", ["vforce top 0 0"], tmp_path / "load.cir", ["i(vmeter)"],
                       "vforce", 0.0, 1.0, 0.25)
    assert wave[SWEEP_SCALE] == pytest.approx([0.0, 0.25, 0.5, 0.75, 1.0], abs=1e-9)
    assert wave["i(vmeter)"] == pytest.approx([0.0, 0.25e-3, 0.5e-3, 0.75e-3, 1e-3], rel=1e-6, abs=1e-12)
    with pytest.raises(SimulationError):
        bench.sweep("absent", "no such source", [], tmp_path / "load.cir", ["i(vmeter)"], "vforce", 0.0, 1.0, 0.25)


def test_own_current_takes_out_the_pumps_share():
    # 200 nA into the first half while the storage feeds 150 nA back through the pump: 350 nA of its own
    assert own_current([2e-7], [-1.5e-7]) == pytest.approx([3.5e-7])
    # the chain conducting forward into an empty storage
    assert own_current([5e-7], [3e-7]) == pytest.approx([2e-7])


# drives
def test_waveform_marks_and_pieces():
    drive = Waveform(0.0).ramp(1.0, 1e6).mark("top").hold(1e-6).ramp(0.5, 1e6, 0.1e-6)
    assert drive.marks["top"] == pytest.approx(1e-6)
    assert drive.time == pytest.approx(2.5e-6)
    assert len(drive.points) == 1 + 1 + 1 + 5
    assert drive.pwl().startswith("pwl(0 0 1e-06 1 ")
    with pytest.raises(ValueError):
        drive.until(1e-6)


# model output
def test_figures_of_the_started_scenario():
    assert figures("t_close_us = 2.75\nv_close = 3.08\n") == {"t_close_us": 2.75, "v_close": 3.08}
    with pytest.raises(MeasurementError):
        figures("t_close_us = 2.75\n")
    with pytest.raises(MeasurementError):
        figures("t_close_us = soon\nv_close = 3.08\n")


# parameter include
def tables():
    return {
        "core_power_dbm": [-14.0, -10.0],
        "core_vrect": [0.0, 0.9, 1.8],
        "core_current": [[4e-6, 2e-6, -1e-4], [20e-6, 18e-6, -9e-5]],
        "reservoir_capacitance": 20e-12,
        "idle_vrect": [0.0, 1.1],
        "idle_current": [0.0, 3e-7],
        "pump_vrect": [1.0, 1.5],
        "pump_vstore": [0.0, 2.0, 3.6],
        "pump_input": [[20e-6, 18e-6, 16e-6], [40e-6, 35e-6, 30e-6]],
        "pump_output": [[3e-6, 2e-6, 1e-6], [6e-6, 4e-6, 2e-6]],
        "stopped_current": [1e-6, 2e-6],
        "rest_vrect": [0.0, 0.8, 1.8],
        "rest_vstore": [0.0, 1.0, 3.0, 3.6],
        "rest_current": [[0.0, -3e-8, -1.6e-7, -1.8e-7], [4.6e-7, -3e-8, -1.2e-7, -1.4e-7],
                         [3.3e-6, 4.6e-7, -3e-8, -6e-8]],
        "ldu1_v_on": 1.12, "ldu1_v_off": 0.92, "ldu1_v_ready": 0.8, "ldu1_ready_time": 1.5e-6,
        "ldu1_on_delay": 0.19e-6, "ldu1_off_delay": 0.1e-6, "vco_start_time": 5e-9,
        "ldu2_v_close": 3.05, "ldu2_v_open": 1.7, "ldu2_v_stop": 3.19, "ldu2_v_restart": 2.98,
        "ldu2_close_delay": 0.3e-6, "ldu2_open_delay": 0.22e-6, "ldu2_stop_delay": 0.6e-6,
        "ldu2_current_open": 2.5e-7, "ldu2_current_closed": 6.7e-7, "switch_resistance": 363.0,
    }


def test_include_has_every_table():
    text = params.render(tables(), "python3 -m harvest.characterise", "tt")
    assert text.splitlines()[0].startswith("// Generated by python3 -m harvest.characterise at corner tt")
    assert "localparam int CORE_POWERS = 2;" in text
    assert "localparam int PUMP_STORE_POINTS = 3;" in text
    assert "localparam int REST_STORE_POINTS = 4;" in text
    assert "real rest_current [0:REST_RECT_POINTS-1] [0:REST_STORE_POINTS-1] = '{'{" in text
    assert "real core_current [0:CORE_POWERS-1] [0:CORE_POINTS-1] = '{'{" in text
    assert "real switch_resistance = 3.630000e+02;" in text


@pytest.mark.parametrize("name", ["ldu2_v_close", "core_current", "pump_vstore", "rest_current"])
def test_include_refuses_a_missing_value(name):
    broken = tables()
    del broken[name]
    with pytest.raises(params.ParamsError):
        params.render(broken, "c", "tt")


@pytest.mark.parametrize("name, value", [
    ("ldu1_v_on", "1.1"), ("ldu1_v_on", float("nan")), ("ldu1_v_on", None), ("ldu1_v_on", True),
    ("core_current", [[4e-6, "x", -1e-4], [20e-6, 18e-6, -9e-5]]),
    ("pump_output", [[3e-6, 2e-6, 1e-6], [6e-6, 4e-6, float("inf")]]),
])
def test_include_refuses_a_non_number(name, value):
    broken = tables()
    broken[name] = value
    with pytest.raises(params.ParamsError):
        params.render(broken, "c", "tt")


@pytest.mark.parametrize("name, value", [
    ("core_vrect", [0.0, 1.8, 0.9]),
    ("rest_vstore", [0.0, 3.0, 1.0, 3.6]),
    ("pump_vstore", [0.0]),
    ("core_current", [[4e-6, 2e-6], [20e-6, 18e-6]]),
    ("pump_input", [[20e-6, 18e-6, 16e-6]]),
    ("rest_current", [[0.0, -3e-8, -1.6e-7, -1.8e-7], [4.6e-7, -3e-8, -1.2e-7, -1.4e-7]]),
])
def test_include_refuses_a_wrong_shape(name, value):
    broken = tables()
    broken[name] = value
    if name == "pump_vstore":
        broken["pump_input"] = [[1e-6], [1e-6]]
        broken["pump_output"] = [[1e-6], [1e-6]]
    with pytest.raises(params.ParamsError):
        params.render(broken, "c", "tt")


def test_include_writes_nothing_when_refused(tmp_path):
    broken = tables()
    del broken["reservoir_capacitance"]
    with pytest.raises(params.ParamsError):
        params.write(tmp_path, broken, "c", "tt")
    assert not (tmp_path / params.FILE_NAME).exists()


def test_include_compiles_in_icarus(tmp_path):
    params.write(tmp_path, tables(), "python3 -m harvest.characterise", "tt")
    executable = tmp_path / "reader.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(tmp_path), "-o", str(executable),
                    f"{CASES}/characterise_reader.sv"], check=True)
    result = subprocess.run(["vvp", "-n", str(executable)], capture_output=True, text=True, check=True)
    assert "core_current[1][0] = 2.000000e-05" in result.stdout
    assert "pump_output[1][2] = 2.000000e-06" in result.stdout
    assert "switch_resistance = 3.630000e+02" in result.stdout
