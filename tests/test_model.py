import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [str(ROOT / "model" / "tb_gotjoule.sv"), str(ROOT / "model" / "gotjoule.sv")]
ROUND = (ROOT / "tests" / "cases" / "model_round.svh").read_text()

# The round set (tests/cases/model_round.svh) gives a core of 0.1, 1 and 2 uA at -30, -10 and 0 dBm up to
# 1.5 V, no idle current, 20 pF of reservoir, a pump that draws 0.5 uA and delivers 1 uA, no LDU2 current,
# 1 kohm of switch, no current through the resting pump, levels of 1.1, 0.9 and 0.8 V (LDU1) and 3.0, 1.8
# and 3.3 V (LDU2), a reference ready 0.5 us after 0.8 V, a VCO start of 0.5 us and every other latency
# 0.1 us. The started bench holds 10 pF at 2.9 V and the MCU's 300 kohm and 1 pF.


def compile_bench(tmp_path, params):
    assert shutil.which("iverilog"), "iverilog is not on PATH"
    folder = tmp_path / "params"
    folder.mkdir(parents=True)
    if params is not None:
        (folder / "gotjoule_params.svh").write_text(params)
    out = tmp_path / "tb_gotjoule.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-o", str(out)] + SOURCES,
                            capture_output=True, text=True, timeout=120, cwd=tmp_path)
    return result, out


def bench(tmp_path, params=ROUND):
    result, out = compile_bench(tmp_path, params)
    assert result.returncode == 0, result.stdout + result.stderr
    return out


def run(vvp, *args):
    assert shutil.which("vvp"), "vvp is not on PATH"
    return subprocess.run(["vvp", "-n", str(vvp)] + list(args), capture_output=True, text=True, timeout=300)


def figures(vvp, *args):
    result = run(vvp, "+scenario=figures", *args)
    assert result.returncode == 0, result.stdout + result.stderr
    values = {}
    for line in result.stdout.splitlines():
        found = re.fullmatch(r"(\w+) = (-?[0-9.]+)", line.strip())
        assert found, f"unparsed line {line!r}"
        values[found.group(1)] = float(found.group(2))
    assert set(values) == {"t_on_us", "t_enable_us", "v_enable", "t_clock_us", "t_close_us", "v_close",
                           "t_open_us", "v_open"}
    return values


def replaced(text, old, new):
    assert old in text
    return text.replace(old, new)


def test_started_closes_at_the_worked_time_and_level(tmp_path):
    # VRECT rises at 1 uA / 20 pF = 0.05 V/us, past 0.8 V at 16 us (ready at 16.5 us) and 1.1 V at 22 us,
    # so EN rises at 22.1 us and the clock at 22.6 us. The storage then rises at 1 uA / 10 pF = 0.1 V/us
    # from 2.9 V and passes 3.0 V at 23.6 us. The switch closes 0.1 us later, at 23.7 us and 3.01 V.
    result = run(bench(tmp_path), "+scenario=started")
    assert result.returncode == 0, result.stdout + result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == 2, result.stdout
    time = re.fullmatch(r"t_close_us = (\S+)", lines[0])
    level = re.fullmatch(r"v_close = (\S+)", lines[1])
    assert time and level, result.stdout
    assert float(time.group(1)) == pytest.approx(23.7, abs=1e-3)
    assert float(level.group(1)) == pytest.approx(3.01, abs=1e-3)


@pytest.mark.parametrize("power_dbm, current_ua", [
    (-10.0, 1.0),    # a tabulated power
    (-20.0, 0.55),   # halfway in dBm between 0.1 and 1 uA (in watts it would be 0.18 uA)
    (-40.0, 0.01),   # 10 dB below the table, a tenth of its lowest row
    (10.0, 2.0),     # above the table, its highest row
])
def test_reservoir_ramp_follows_the_core_current(tmp_path, power_dbm, current_ua):
    # 1.1 V on 20 pF takes 22 pC, so the on-level comes after 22 pC / current.
    values = figures(bench(tmp_path), f"+power_dbm={power_dbm}")
    assert values["t_on_us"] == pytest.approx(22.0 / current_ua, rel=1e-4)


def test_on_delay_delays_enable_by_exactly_its_time(tmp_path):
    # VRECT goes on rising at 0.05 V/us through the delay, so EN rises at 1.105 V.
    values = figures(bench(tmp_path))
    assert values["t_enable_us"] - values["t_on_us"] == pytest.approx(0.1, abs=1e-4)
    assert values["v_enable"] == pytest.approx(1.105, abs=1e-4)
    slower = replaced(ROUND, "ldu1_on_delay = 100e-9", "ldu1_on_delay = 300e-9")
    values = figures(bench(tmp_path / "slower", slower))
    assert values["t_on_us"] == pytest.approx(22.0, abs=1e-4)
    assert values["t_enable_us"] == pytest.approx(22.3, abs=1e-4)


def test_late_reference_holds_enable_back(tmp_path):
    # VRECT passes 0.8 V at 16 us, so a 10 us ready time holds EN until 26 us plus the on-delay, when
    # VRECT has reached 1.305 V.
    late = replaced(ROUND, "ldu1_ready_time = 500e-9", "ldu1_ready_time = 10e-6")
    values = figures(bench(tmp_path, late))
    assert values["t_on_us"] == pytest.approx(22.0, abs=1e-4)
    assert values["t_enable_us"] == pytest.approx(26.1, abs=1e-4)
    assert values["v_enable"] == pytest.approx(1.305, abs=1e-4)


def test_storage_ramps_at_the_pump_current(tmp_path):
    # 0.1 V at 0.1 V/us takes 1 us, then the 0.1 us closing delay; at 2 uA the ramp takes 0.5 us.
    values = figures(bench(tmp_path))
    assert values["t_clock_us"] == pytest.approx(22.6, abs=1e-4)
    assert values["t_close_us"] - values["t_clock_us"] == pytest.approx(1.1, abs=1e-4)
    stronger = replaced(ROUND, "'{'{1e-6, 1e-6}, '{1e-6, 1e-6}}", "'{'{2e-6, 2e-6}, '{2e-6, 2e-6}}")
    values = figures(bench(tmp_path / "stronger", stronger))
    assert values["t_close_us"] - values["t_clock_us"] == pytest.approx(0.6, abs=1e-4)
    assert values["v_close"] == pytest.approx(3.02, abs=1e-4)


def test_storage_loses_the_ldu2_current(tmp_path):
    # 0.1 uA from 10 pF takes 0.01 V/us for 22.6 us, so the clock starts with 2.674 V on the storage,
    # which then rises at 0.09 V/us and passes 3.0 V 3.6222 us later. The switch closes 0.1 us after
    # that, at 26.3222 us and 3.009 V.
    drawn = replaced(ROUND, "ldu2_current_open = 0.0", "ldu2_current_open = 0.1e-6")
    values = figures(bench(tmp_path, drawn))
    assert values["t_close_us"] == pytest.approx(26.3222, abs=1e-3)
    assert values["v_close"] == pytest.approx(3.009, abs=1e-4)


def test_resting_pump_feeds_the_reservoir_from_the_storage(tmp_path):
    # 0.1 uA back from the storage lifts VRECT at 1.1 uA / 20 pF = 0.055 V/us, past 1.1 V at 20 us, so the
    # clock starts at 20.6 us. The storage has fallen at 0.01 V/us to 2.694 V by then, and the pump takes it
    # past 3.0 V 3.06 us later. The switch closes at 23.76 us and 3.01 V.
    fed = replaced(ROUND, "'{'{0.0, 0.0}, '{0.0, 0.0}}", "'{'{-0.1e-6, -0.1e-6}, '{-0.1e-6, -0.1e-6}}")
    values = figures(bench(tmp_path, fed))
    assert values["t_on_us"] == pytest.approx(20.0, abs=1e-4)
    assert values["t_clock_us"] == pytest.approx(20.6, abs=1e-4)
    assert values["t_close_us"] == pytest.approx(23.76, abs=1e-3)
    assert values["v_close"] == pytest.approx(3.01, abs=1e-4)


def test_burst_opens_at_the_worked_time(tmp_path):
    # Closing shares 3.01 V on 10 pF with the empty 1 pF of the MCU, leaving 2.736 V. The pair then decays
    # through 1 kohm and 300 kohm with a time constant of 301 kohm x 11 pF = 3.311 us towards the 0.301 V
    # that the pump's 1 uA holds, and passes 1.8 V after 3.311 us x ln(2.435 / 1.499) = 1.607 us. Falling
    # at 0.453 V/us there, it opens 0.1 us later at 25.407 us and 1.755 V.
    values = figures(bench(tmp_path))
    assert values["t_open_us"] == pytest.approx(25.407, rel=0.01)
    assert values["v_open"] == pytest.approx(1.755, abs=0.005)


def test_pump_with_its_sign_swapped_never_closes(tmp_path):
    swapped = replaced(ROUND, "'{'{1e-6, 1e-6}, '{1e-6, 1e-6}}", "'{'{-1e-6, -1e-6}, '{-1e-6, -1e-6}}")
    result = run(bench(tmp_path, swapped), "+scenario=started")
    assert result.returncode != 0
    assert "t_close_us = -1\nv_close = 99\n" in result.stdout


def test_checks_pass_on_the_round_set(tmp_path):
    result = run(bench(tmp_path), "+scenario=checks")
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines()[-1] == "tb_gotjoule: all checks passed"


def mutated_bench(tmp_path, old, new):
    source = (ROOT / "model" / "gotjoule.sv").read_text()
    (tmp_path / "mutated.sv").write_text(replaced(source, old, new))
    folder = tmp_path / "params"
    folder.mkdir()
    (folder / "gotjoule_params.svh").write_text(ROUND)
    out = tmp_path / "mutated.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-o", str(out), SOURCES[0],
                            str(tmp_path / "mutated.sv")], capture_output=True, text=True, timeout=120,
                           cwd=tmp_path)
    assert built.returncode == 0, built.stderr
    return out


@pytest.mark.parametrize("old, new", [
    # EN 50 ns later than its on-delay
    ("+ ldu1_on_delay;\n", "+ ldu1_on_delay + 50e-9;\n"),
    # the close comparator on the stop level
    ("vstore > ldu2_v_close && now >=", "vstore > ldu2_v_stop && now >="),
    # the resting pump's current into the storage left out, doubled or with its sign swapped
    (": rest_at(v_r, v_s);", ": 0.0;"),
    (": rest_at(v_r, v_s);", ": 2.0 * rest_at(v_r, v_s);"),
    (": rest_at(v_r, v_s);", ": -rest_at(v_r, v_s);"),
])
def test_checks_catch_a_wrong_model(tmp_path, old, new):
    result = run(mutated_bench(tmp_path, old, new), "+scenario=checks")
    assert result.returncode != 0
    assert "tb_gotjoule: FAIL" in result.stdout


def test_unknown_scenario_fails(tmp_path):
    result = run(bench(tmp_path), "+scenario=none")
    assert result.returncode != 0
    assert "tb_gotjoule: FAIL" in result.stdout


@pytest.mark.parametrize("text", ["abc", "-14x", ""])
def test_garbled_power_fails(tmp_path, text):
    result = run(bench(tmp_path), "+scenario=figures", f"+power_dbm={text}")
    assert result.returncode != 0
    assert "tb_gotjoule: FAIL" in result.stdout


def test_missing_include_fails_to_compile(tmp_path):
    bench(tmp_path / "intact")
    result, _ = compile_bench(tmp_path, None)
    assert result.returncode != 0
    assert "gotjoule_params.svh not found" in result.stdout + result.stderr


def test_garbled_include_fails_to_compile(tmp_path):
    bench(tmp_path / "intact")
    garbled = ROUND[: ROUND.index("'{1.0e-6, 1.0e-6")] + "\n" + ROUND[ROUND.index("real reservoir"):]
    result, _ = compile_bench(tmp_path, garbled)
    assert result.returncode != 0
    assert "gotjoule_params.svh:11: syntax error" in result.stdout + result.stderr


@pytest.mark.parametrize("old, new, name", [
    ("'{0.0, 1.5, 1.6, 1.8}", "'{0.0, 1.6, 1.5, 1.8}", "core_vrect"),
    ("rest_vstore  [0:REST_STORE_POINTS-1] = '{0.0, 3.6}", "rest_vstore  [0:REST_STORE_POINTS-1] = '{3.6, 0.0}",
     "rest_vstore"),
])
def test_descending_axis_fails_at_time_zero(tmp_path, old, new, name):
    descending = replaced(ROUND, old, new)
    result = run(bench(tmp_path, descending), "+scenario=started")
    assert result.returncode != 0
    assert f"{name} is not ascending" in result.stdout + result.stderr


UNCONNECTED = """`timescale 1ns/1ps
module unconnected_top;
  real vrect, vstore, vout;
  logic switch_closed, clock_on;
  gotjoule #(.STORE_CAPACITANCE(10e-12), .STORE_START(2.9)) dut (
    .vrect(vrect), .vstore(vstore), .vout(vout), .switch_closed(switch_closed), .clock_on(clock_on));
  initial begin
    #100000;
    $display("vrect = %.6f", vrect);
    $display("enable = %b", dut.enable);
    $finish(0);
  end
endmodule
"""


def test_unconnected_power_means_no_field(tmp_path):
    # At 0 dBm the round core would lift VRECT to 1.1 V in 11 us, so 100 us without charge shows no field.
    (tmp_path / "top.sv").write_text(UNCONNECTED)
    folder = tmp_path / "params"
    folder.mkdir()
    (folder / "gotjoule_params.svh").write_text(ROUND)
    out = tmp_path / "top.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-o", str(out), str(tmp_path / "top.sv"),
                            SOURCES[1]], capture_output=True, text=True, timeout=120, cwd=tmp_path)
    assert built.returncode == 0, built.stderr
    result = run(out)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines() == ["vrect = 0.000000", "enable = 0"]
