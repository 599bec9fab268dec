import math
import pytest

from harvest import rf
from harvest.search import BracketError, least_rising_power
from harvest.sensitivity import main, search
from harvest.waveform import WaveformError, cycle_means, read_wrdata, rise, rises

CASES = "tests/cases"
P_STAR = -15.3


def sampled(function, cycles, points_per_cycle=37):
    # deliberately not a divisor of the period grid, so boundaries fall between samples
    count = cycles * points_per_cycle
    times = [rf.PERIOD * cycles * k / count for k in range(count + 1)]
    return times, [function(t) for t in times]


def test_cycle_means_remove_ripple():
    times, values = sampled(lambda t: 1.2 + 0.3 * math.sin(2 * math.pi * rf.F_RF * t), 120)
    means = cycle_means(times, values, rf.PERIOD, 100)
    assert len(means) == 100
    assert max(abs(m - 1.2) for m in means) < 1e-4


def test_cycle_means_follow_a_ramp():
    rate = 1e-5 / rf.PERIOD
    times, values = sampled(lambda t: 1.0 + rate * t, 150)
    means = cycle_means(times, values, rf.PERIOD, 100)
    assert means[-1] - means[0] == pytest.approx(99e-5, rel=1e-3)


@pytest.mark.parametrize("direction", [+1, -1])
def test_rises_follows_the_sign(direction):
    rate = direction * 2e-6 / rf.PERIOD
    times, values = sampled(lambda t: 1.2 + rate * t + 0.2 * math.sin(2 * math.pi * rf.F_RF * t), 200)
    assert rises(times, values, rf.PERIOD, 1.2) is (direction > 0)


def test_rise_is_measured_from_the_start_level():
    times, values = sampled(lambda t: 1.25 + 0.2 * math.sin(2 * math.pi * rf.F_RF * t), 150)
    assert rise(times, values, rf.PERIOD, 1.2) == pytest.approx(0.05, abs=1e-4)
    assert rise(times, values, rf.PERIOD, 1.3) == pytest.approx(-0.05, abs=1e-4)


def test_rises_judges_the_end_against_the_start():
    turn = 150 * rf.PERIOD

    def up_then_down(t):
        return 1.2 + 1e-4 * min(t, turn) / rf.PERIOD - 2e-4 * max(0.0, t - turn) / rf.PERIOD

    def down_then_up(t):
        return 1.2 - 1e-4 * min(t, turn) / rf.PERIOD + 2e-4 * max(0.0, t - turn) / rf.PERIOD

    assert not rises(*sampled(up_then_down, 300), rf.PERIOD, 1.2)
    assert rises(*sampled(down_then_up, 300), rf.PERIOD, 1.2)


def test_clamped_reservoir_counts_as_risen():
    # charged into a clamp at 1.46 V, then cycling and drifting down on it
    def clamped(t):
        cycles = t / rf.PERIOD
        level = min(1.2 + 2e-3 * cycles, 1.46 - 1e-5 * max(0.0, cycles - 130))
        return level + 0.01 * math.sin(2 * math.pi * cycles / 17)

    assert rises(*sampled(clamped, 400), rf.PERIOD, 1.2)


def test_short_waveform_fails():
    times, values = sampled(lambda t: 1.2, 50)
    with pytest.raises(WaveformError):
        cycle_means(times, values, rf.PERIOD, 100)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(WaveformError):
        read_wrdata(tmp_path / "absent.txt")


@pytest.mark.parametrize("text", [
    "0 1.2\n1e-12 1.2 0.3\n",
    "0 1.2\n1e-12 nan\n",
    "0 1.2\n1e-12 1.2x\n",
    "0 1.2\n",
    "0 1.2\n0 1.3\n",
    "",
])
def test_garbled_waveform_fails(tmp_path, text):
    path = tmp_path / "garbled.txt"
    path.write_text(text)
    with pytest.raises(WaveformError):
        read_wrdata(path)


def threshold_probe(threshold):
    return lambda powers: [power >= threshold for power in powers]


@pytest.mark.parametrize("width", [1, 2, 3])
@pytest.mark.parametrize("threshold", [-21.9, -8.1, -14.37])
def test_search_finds_the_threshold(threshold, width):
    answer, history = least_rising_power(threshold_probe(threshold), -22.0, -8.0, width=width)
    assert threshold <= answer <= threshold + 0.25
    assert len(history) <= 2 + 6 * width


def test_bisection_order_of_probes():
    _, history = least_rising_power(threshold_probe(-15.0), -22.0, -8.0)
    assert [power for power, _ in history[:3]] == [-8.0, -22.0, -15.0]


def test_three_wide_rounds():
    _, history = least_rising_power(threshold_probe(-15.0), -22.0, -8.0, width=3)
    assert [power for power, _ in history[:5]] == [-8.0, -22.0, -18.5, -15.0, -11.5]
    # 14 dB narrowed fourfold a round: 3.5, 0.875, then 0.22 dB
    assert len(history) == 2 + 3 * 3


@pytest.mark.parametrize("answers", [[True, False, True], [False, True, False]])
def test_uneven_round_takes_the_lowest_rise(answers):
    # a round whose answers are not monotone: the lowest rising power closes the bracket
    rounds = iter([[True, False], answers])

    def probe(powers):
        results = next(rounds, None)
        if results is None:
            return [power >= -16.0 for power in powers]
        return results

    answer, history = least_rising_power(probe, -22.0, -6.0, width=3)
    first_rise = [-18.0, -14.0, -10.0][answers.index(True)]
    assert history[2:5] == list(zip([-18.0, -14.0, -10.0], answers))
    assert answer <= first_rise


def test_a_probe_that_answers_short_fails():
    with pytest.raises(RuntimeError):
        least_rising_power(lambda powers: [True], -22.0, -8.0)


def test_bisection_needs_a_rise_at_the_top():
    with pytest.raises(BracketError):
        least_rising_power(threshold_probe(-5.0), -22.0, -8.0)


def test_bisection_bottom_already_rises():
    answer, history = least_rising_power(threshold_probe(-30.0), -22.0, -8.0)
    assert answer == -22.0
    assert len(history) == 2


@pytest.mark.parametrize("low, high", [(-15.5, -8.0), (-22.0, -15.1)])
def test_search_on_a_known_rc_answer(tmp_path, low, high):
    answer, history = search(tmp_path, f"{CASES}/rc_reservoir.cir", "", "", low, high,
                             cycles=400, v_start=1.2, timeout_s=120, report=lambda line: None)
    assert P_STAR <= answer <= P_STAR + 0.25
    assert len(history) <= 8


def test_search_three_probes_at_once_on_the_rc_answer(tmp_path):
    answer, history = search(tmp_path, f"{CASES}/rc_reservoir.cir", "", "", -22.0, -8.0,
                             cycles=400, v_start=1.2, timeout_s=120, width=3, report=lambda line: None)
    assert P_STAR <= answer <= P_STAR + 0.25
    assert len(history) == 11


def test_command_fails_without_a_waveform(tmp_path, capsys):
    code = main(["--circuit", f"{CASES}/no_reservoir.cir", "--header", "", "--netlist", "",
                 "--workdir", str(tmp_path), "--cycles", "200", "--timeout", "60"])
    assert code != 0
    assert "p_min_dbm" not in capsys.readouterr().out


def test_command_prints_the_figure(tmp_path, capsys):
    code = main(["--circuit", f"{CASES}/rc_reservoir.cir", "--header", "", "--netlist", "",
                 "--workdir", str(tmp_path), "--cycles", "300", "--low", "-20", "--high", "-10"])
    assert code == 0
    figure = [line for line in capsys.readouterr().out.splitlines() if line.startswith("p_min_dbm = ")]
    assert len(figure) == 1
    assert P_STAR <= float(figure[0].split("=")[1]) <= P_STAR + 0.25
