"""Block characterisation at the corner, the model's parameter include, and the model run in Icarus."""

import argparse
import os
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager
from pathlib import Path

from . import params, rf
from .measure import (MeasurementError, crossing, crossings, delay, mean, read_vectors, settle_time, held_mean,
                      value_at)

COMMAND = "python3 -m harvest.characterise"

SPICEINIT = """\
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

CORE_POWERS = [-18.0, -14.0, -10.0, -7.0, -5.0]
CORE_VRECT = [0.0, 0.5, 0.9, 1.0, 1.1, 1.2, 1.3, 1.45, 1.6, 1.8]
CORE_HOLD = 0.45e-6
CORE_EDGE = 20e-9
CORE_PERIODS = 24

PUMP_HIGH_RECT = [1.1, 1.3, 1.5, 1.75]
PUMP_VSTORE = [0.0, 1.2, 2.2, 3.2, 3.6]
PUMP_SETTLE = 0.35e-6
PUMP_HOLD = 1.0e-6
# Near the off-level the clock runs at about 1 MHz at ss_cold, so the lowest row holds each column longer.
PUMP_LOW_MARGIN = 0.06
PUMP_LOW_HOLD = 3.0e-6

IDLE_POINTS = 10
IDLE_HOLD = 4e-6

# The rest current follows VSTORE less VRECT. It flows forward into an empty storage and back from a full
# one, so the columns span the storage's whole range. At 0.2 V apart the forward current grows by about
# three times at most from one column to the next. The rows are closest around LDU1's levels, where the
# clock rests for most of every cycle at low power.
REST_VRECT = [0.0, 0.4, 0.8, 1.0, 1.2, 1.5, 1.8]
REST_STORE_STEP = 0.2
REST_VSTORE = [round(REST_STORE_STEP * k, 3) for k in range(19)]

# ngspice's name for the scale of a DC sweep of a voltage source
SWEEP_SCALE = "v-sweep"


class SimulationError(RuntimeError):
    """ngspice did not finish a deck."""


class Waveform:
    """A piecewise-linear drive built segment by segment, with named instants for the measurements."""

    def __init__(self, level=0.0):
        self.points = [(0.0, level)]
        self.marks = {}

    @property
    def time(self):
        return self.points[-1][0]

    @property
    def level(self):
        return self.points[-1][1]

    def hold(self, duration):
        if duration < 0:
            raise ValueError(f"negative hold of {duration:.6g} s")
        if duration > 0:
            self.points.append((self.time + duration, self.level))
        return self

    def until(self, time):
        return self.hold(time - self.time)

    def ramp(self, level, rate, resolution=None):
        """To level at rate volts a second (its magnitude).

        With a resolution, the ramp is cut into collinear pieces of that length, whose corners are
        breakpoints that keep ngspice's time step short through an edge that a delay is read from.
        """
        start, origin = self.time, self.level
        duration = abs(level - origin) / rate
        pieces = max(1, round(duration / resolution)) if resolution else 1
        for k in range(1, pieces + 1):
            self.points.append((start + duration * k / pieces, origin + (level - origin) * k / pieces))
        return self

    def step(self, level, edge=50e-9):
        self.points.append((self.time + edge, level))
        return self

    def mark(self, name):
        self.marks[name] = self.time
        return self

    def pwl(self):
        return "pwl(" + " ".join(f"{t:.9g} {v:.6g}" for t, v in self.points) + ")"


class Bench:
    """Writes decks into the run folder, runs ngspice one deck at a time and reads their waveforms."""

    def __init__(self, folder, header, netlist, report=print):
        self.folder = Path(folder)
        self.header = header
        self.netlist = netlist
        self.report = report
        self.cpu_seconds = 0.0
        self.lock = threading.Lock()
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(
            SPICEINIT + f"setcs sourcepath = ( $sourcepath '{Path.cwd()}' )\n")

    def run(self, name, title, lines, circuit, vectors, step, stop, klu=False):
        """A transient from 0 to stop, with the waveforms against time."""
        return self._simulate(name, title, lines, circuit, vectors, f"tran {step:.6g} {stop:.9g} 0 {step:.6g}",
                              "time", stop, klu)

    def sweep(self, name, title, lines, circuit, vectors, source, start, stop, step):
        """DC operating points with one voltage source swept from start to stop."""
        return self._simulate(name, title, lines, circuit, vectors,
                              f"dc {source} {start:.6g} {stop:.6g} {step:.6g}", SWEEP_SCALE, stop)

    def _simulate(self, name, title, lines, circuit, vectors, analysis, scale, end, klu=False):
        deck = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        waveform = self.folder / f"{name}.txt"
        waveform.unlink(missing_ok=True)
        text = [
            title,
            f".include {self.header}",
            f".include {self.netlist}",
            *lines,
            f".include {circuit}",
            ".control",
            "set num_threads=1",
            *(["option klu"] if klu else []),
            "save " + " ".join(vectors),
            analysis,
            "set wr_singlescale",
            "set wr_vecnames",
            f"wrdata {waveform.name} " + " ".join(vectors),
            ".endc",
            ".end",
        ]
        deck.write_text("\n".join(text) + "\n")

        # The CPU time is read from this child alone, since other decks may run beside it.
        process = subprocess.Popen(["ngspice", "-b", deck.name, "-o", log.name], cwd=self.folder,
                                   stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL,
                                   stderr=subprocess.DEVNULL)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        seconds = usage.ru_utime + usage.ru_stime
        with self.lock:
            self.cpu_seconds += seconds
            self.report(f"{name}: {seconds:.1f} CPU s")

        if process.returncode != 0:
            raise SimulationError(f"{deck}: ngspice exited with {process.returncode}, see {log}")
        text = log.read_text(errors="replace") if log.exists() else ""
        for marker in ("Error", "error:", "simulation(s) aborted", "Timestep too small"):
            if marker in text:
                raise SimulationError(f"{deck}: ngspice reported '{marker}', see {log}")
        columns = read_vectors(waveform, vectors, scale)
        if columns[scale][-1] < end - 1e-6 * abs(end):
            raise SimulationError(f"{deck}: the run stopped at {scale} {columns[scale][-1]:.6g} of {end:.6g}")
        return columns


@contextmanager
def reading(what):
    """Names the quantity in a measurement's error."""
    try:
        yield
    except MeasurementError as error:
        raise MeasurementError(f"{what}: {error}") from None


def relative(a, b, scale=0.5):
    """a less scale times b, sample by sample: a logic level judged against half its own supply."""
    return [x - scale * y for x, y in zip(a, b)]


def clock_edges(times, clock, supply, start, stop):
    """Rising edges of a clock through half of its supply between start and stop."""
    return crossings(times, relative(clock, supply), 0.0, "rise", start, stop)


def own_current(rect_meter, pump_meter):
    """VRECT's current less the resting pump's, which the model adds from the rest table.

    ngspice reads a source's current from its + node through it to its - node. The benches' meters are
    placed so that VRECT's reads positive into the first half, and the pump's, at its VRECT pin, positive
    from VRECT into the pump.
    """
    return [a - b for a, b in zip(rect_meter, pump_meter)]


def whole_period_mean(times, values, edges, start, stop):
    """Mean over the whole clock periods that lie between start and stop."""
    inside = [t for t in edges if start <= t <= stop]
    if len(inside) < 2:
        raise MeasurementError(f"fewer than two clock edges between {start:.6g} and {stop:.6g} s")
    return mean(times, values, inside[0], inside[-1])


# core
def core_drive():
    """VRECT up a staircase, a held step for each column of the table, and the window read on each.

    A ramp reads the core's current with the charging of its stage nodes in it, which at -14 dBm was
    larger than the current itself, so each level is held until the stage nodes have settled. The
    staircase only rises, since the clamp's loop takes microseconds to recover once driven hard.
    """
    drive = Waveform(-0.05).hold(0.2e-6)
    windows = []
    for level in CORE_VRECT:
        drive.step(level, CORE_EDGE).hold(CORE_HOLD)
        windows.append(drive.time)
    return drive, windows


def core_row(bench, power):
    drive, windows = core_drive()
    name = f"core_{power:+.0f}dbm".replace("+", "p").replace("-", "m")
    step = rf.PERIOD / rf.STEPS_PER_PERIOD
    wave = bench.run(name, f"core at {power} dBm, VRECT up a staircase",
                     [f".param p_dbm={power}", f"vforce force 0 {drive.pwl()}"], "benches/model_core.cir",
                     ["v(VRECT)", "i(vmeter)"], step, drive.time, klu=True)
    t, v, i = wave["time"], wave["v(VRECT)"], wave["i(vmeter)"]
    row = []
    for level, stop in zip(CORE_VRECT, windows):
        with reading(f"core current at {power} dBm and VRECT {level} V"):
            row.append(held_mean(t, i, v, level, stop, rf.PERIOD, CORE_PERIODS))
    return row


# reservoir
def characterise_reservoir(bench):
    drive = Waveform(0.5).hold(0.2e-6).mark("up").ramp(1.5, 1e6).mark("top").hold(0.1e-6)
    drive.mark("down").ramp(0.5, 1e6).mark("end").hold(0.1e-6)
    wave = bench.run("reservoir", "reservoir capacitance", [f"vforce force 0 {drive.pwl()}"],
                     "benches/model_reservoir.cir", ["v(VRECT)", "i(vmeter)"], 1e-9, drive.time)
    t, v, i = wave["time"], wave["v(VRECT)"], wave["i(vmeter)"]
    window = 0.2e-6
    charge = []
    for edge, start, stop in (("rise", "up", "top"), ("fall", "down", "end")):
        centre = crossing(t, v, 1.0, edge, drive.marks[start], drive.marks[stop])
        slope = (value_at(t, v, centre + window / 2) - value_at(t, v, centre - window / 2)) / window
        charge.append((mean(t, i, centre - window / 2, centre + window / 2), slope))
    (i_up, s_up), (i_down, s_down) = charge
    capacitance = (i_up - i_down) / (s_up - s_down)
    if capacitance <= 0:
        raise MeasurementError(f"reservoir capacitance {capacitance:.4g} F is not positive")
    return {"reservoir_capacitance": capacitance}


# LDU1 alone
def characterise_ldu1(bench):
    drive = Waveform(0.0).ramp(1.0, 1e6).hold(5e-6).mark("ready")
    drive.ramp(1.25, 10e3).mark("top").hold(1e-6).mark("fall").ramp(0.82, 10e3).mark("end")
    vectors = ["v(VRECT)", "v(EN)", "v(xldu1.nrdy)", "v(xldu1.vref)"]
    wave = bench.run("ldu1", "LDU1: reference start on a 1 V/us rise, then slow levels",
                     [f"vforce rect_force 0 {drive.pwl()}"], "benches/model_ldu1.cir", vectors, 10e-9,
                     drive.time)
    t, v = wave["time"], wave["v(VRECT)"]
    enable = relative(wave["v(EN)"], v)
    with reading("LDU1 ready time on a 1 V/us rise"):
        ready = ready_time(t, v, wave["v(xldu1.nrdy)"], wave["v(xldu1.vref)"], 0.8, drive.marks["ready"])
    with reading("LDU1 slow on-level, 1.0 to 1.25 V"):
        t_on = crossing(t, enable, 0.0, "rise", drive.marks["ready"], drive.marks["top"])
    with reading("LDU1 slow off-level, 1.25 to 0.82 V"):
        t_off = crossing(t, enable, 0.0, "fall", drive.marks["fall"], drive.marks["end"])
    return {"ldu1_v_on": value_at(t, v, t_on), "ldu1_v_off": value_at(t, v, t_off), "ldu1_v_ready": 0.8,
            "ldu1_ready_time": ready}


def ready_time(times, vrect, nrdy, vref, v_ready, stop, tolerance=0.01):
    """From VRECT passing v_ready to the later of NRDY falling for good and VREF settling within tolerance."""
    t_pass = crossing(times, vrect, v_ready, "rise", times[0], stop)
    t_flag = crossing(times, relative(nrdy, vrect), 0.0, "fall", times[0], stop, last=True)
    t_settled = settle_time(times, vref, tolerance, times[0], stop)
    return max(t_flag, t_settled) - t_pass


# first half, pump off
def characterise_idle(bench, v_on):
    top = round(v_on - 0.03, 2)
    levels = [round(top * k / (IDLE_POINTS - 1), 3) for k in range(IDLE_POINTS)]
    drive = Waveform(0.0)
    windows = []
    for level in levels:
        drive.step(level, 0.1e-6).hold(IDLE_HOLD)
        windows.append((drive.time - IDLE_HOLD / 2, drive.time))
    drive.hold(0.1e-6)
    wave = bench.run("idle", "first half with the pump off, VRECT in steps",
                     [f"vforce rect_force 0 {drive.pwl()}"], "benches/model_idle.cir",
                     ["v(VRECT)", "v(xload.EN)", "i(vmeter)", "i(v.xload.vpump_meter)"], 20e-9, drive.time)
    t = wave["time"]
    i = own_current(wave["i(vmeter)"], wave["i(v.xload.vpump_meter)"])
    # EN counts only once VRECT could drive the VCO
    enable = [e - 0.5 * v - 0.2 for e, v in zip(wave["v(xload.EN)"], wave["v(VRECT)"])]
    if max(enable) > 0:
        raise MeasurementError("EN rose during the idle steps, so LDU1 is not in its idle state")
    return {"idle_vrect": levels, "idle_current": [mean(t, i, a, b) for a, b in windows]}


# first half, pump running
def characterise_pump(bench, v_on, v_off):
    low = round(v_off + PUMP_LOW_MARGIN, 2)
    if low >= PUMP_HIGH_RECT[0]:
        raise MeasurementError(f"LDU1 off-level {v_off:.3f} V leaves no pump row below {PUMP_HIGH_RECT[0]} V")
    rows = [low, *PUMP_HIGH_RECT]

    # Each row takes the storage down the columns and then back to the top with the clock stopped,
    # since STOP is only high on a full storage.
    rect = Waveform(0.0).ramp(1.0, 1e6).hold(3e-6).mark("on").ramp(rows[-1], 1e6)
    store = Waveform(PUMP_VSTORE[-1])
    stop = Waveform(0.0)
    windows = {}
    for row in reversed(rows):
        rect.ramp(row, 1e6).hold(0.1e-6)
        store.until(rect.time)
        hold = PUMP_LOW_HOLD if row == low else PUMP_HOLD
        for column in reversed(PUMP_VSTORE):
            store.step(column).hold(PUMP_SETTLE)
            start = store.time
            store.hold(hold - PUMP_SETTLE)
            windows[(row, column)] = (start, store.time)
        stop.until(store.time).step(3.3)
        store.until(stop.time).step(PUMP_VSTORE[-1])
        stop.hold(0.6e-6)
        windows[(row, "stopped")] = (stop.time - 0.3e-6, stop.time)
        stop.step(0.0)
        rect.until(stop.time)
    rect.hold(0.2e-6).mark("off").ramp(0.6, 0.3e6).hold(0.5e-6).mark("end")

    lines = [f"vrect_force rect_force 0 {rect.pwl()}",
             f"vstore_force store_force 0 {store.pwl()}",
             f"vstop_force stop_force 0 {stop.pwl()}"]
    vectors = ["v(VRECT)", "v(EN)", "v(CK)", "i(vrect_meter)", "i(vstore_meter)", "i(vpump_meter)"]
    wave = bench.run("pump", "first half with EN high: VCO and pump into a held storage", lines,
                     "benches/model_pump.cir", vectors, 2e-9, rect.time)
    t, v = wave["time"], wave["v(VRECT)"]
    enable = relative(wave["v(EN)"], v)

    with reading("LDU1 on delay at 1 V/us, VCO and pump as its load"):
        t_enable = crossing(t, enable, 0.0, "rise", rect.marks["on"])
        on_delay = delay(t, v, v_on, "rise", enable, 0.0, "rise", rect.marks["on"], rect.marks["off"])
    edges = clock_edges(t, wave["v(CK)"], v, rect.marks["on"], rect.marks["off"])
    later = [edge for edge in edges if edge >= t_enable]
    if not later:
        raise MeasurementError("VCO start: no clock edge at the pump after EN rose")
    with reading(f"LDU1 off delay, VRECT falling at 0.3 V/us from {rows[0]} to 0.6 V with the pump running"):
        off_delay = delay(t, v, v_off, "fall", enable, 0.0, "fall", rect.marks["off"], rect.marks["end"])

    # every point with EN high throughout, and the clock at rest while STOP is high
    if any(e <= 0 for time, e in zip(t, enable) if t_enable < time < rect.marks["off"]):
        raise MeasurementError("EN fell while the pump was being measured")
    for row in rows:
        a, b = windows[(row, "stopped")]
        if any(a <= edge <= b for edge in edges):
            raise MeasurementError(f"the clock ran with STOP high at VRECT {row} V")

    # The pump's share is read at its VRECT pin. The storage steps up to 3.6 V just before each stopped
    # window, and the stage nodes are still charging from both ends there.
    pump_input, pump_output, stopped = [], [], []
    with reading("pump currents"):
        for row in rows:
            pump_input.append([whole_period_mean(t, wave["i(vrect_meter)"], edges, *windows[(row, c)])
                               for c in PUMP_VSTORE])
            pump_output.append([whole_period_mean(t, wave["i(vstore_meter)"], edges, *windows[(row, c)])
                                for c in PUMP_VSTORE])
            stopped.append(mean(t, own_current(wave["i(vrect_meter)"], wave["i(vpump_meter)"]),
                                *windows[(row, "stopped")]))
    return {"pump_vrect": rows, "pump_vstore": PUMP_VSTORE, "pump_input": pump_input,
            "pump_output": pump_output, "stopped_current": stopped, "ldu1_on_delay": on_delay,
            "ldu1_off_delay": off_delay, "vco_start_time": later[0] - t_enable}


# pump with its clock at rest
def rest_row(bench, row):
    """The resting pump's current into the storage at one VRECT, from DC operating points.

    The 0.6 pF stage nodes settle far too slowly on the picoamps of the slow corners for a transient.
    """
    name = f"pump_rest_{row:.1f}".replace(".", "p")
    wave = bench.sweep(name, f"pump at rest, VRECT {row} V, storage swept",
                       [f"vrect_force VRECT 0 {row}", "vstore_force store_force 0 0"],
                       "benches/model_pump_rest.cir", ["i(vstore_meter)"], "vstore_force", REST_VSTORE[0],
                       REST_VSTORE[-1], REST_STORE_STEP)
    swept = wave[SWEEP_SCALE]
    if len(swept) != len(REST_VSTORE) or any(abs(a - b) > 1e-6 for a, b in zip(swept, REST_VSTORE)):
        raise MeasurementError(f"pump at rest, VRECT {row} V: swept {swept}, expected {REST_VSTORE}")
    return wave["i(vstore_meter)"]


# LDU2 and the switch
def characterise_ldu2(bench):
    # The open state is held at 2.9 V, under the lowest static closing level (2.947 V at ff_hot).
    drive = Waveform(0.0).ramp(2.6, 0.1e6).hold(34e-6).ramp(2.9, 0.1e6).hold(10e-6)
    drive.mark("open_from").hold(10e-6).mark("open_to")
    drive.ramp(3.6, 10e3).mark("rise_end").hold(5e-6).mark("fall")
    drive.ramp(2.9, 20e3).mark("restart_end").ramp(3.0, 0.1e6).hold(10e-6)
    drive.mark("closed_from").hold(10e-6).mark("closed_to")
    drive.ramp(1.5, 20e3).mark("fall_end").ramp(2.7, 0.3e6).hold(20e-6)
    drive.mark("climb").ramp(3.6, 0.1e6, 20e-9).hold(1e-6).mark("burst")
    drive.ramp(1.5, 1e6, 10e-9).hold(2e-6).mark("end")
    vectors = ["v(VSTORE)", "v(SWN)", "v(STOP)", "v(VOUT)", "i(vmeter)", "i(vload)"]
    wave = bench.run("ldu2", "LDU2 and the output switch: slow levels, currents and delays",
                     [f"vforce store_force 0 {drive.pwl()}"], "benches/model_ldu2.cir", vectors, 20e-9,
                     drive.time)
    t, v = wave["time"], wave["v(VSTORE)"]
    closed = [a - b - 0.5 * a for a, b in zip(v, wave["v(SWN)"])]
    stopped = relative(wave["v(STOP)"], v)
    m = drive.marks

    # slow levels
    with reading("LDU2 slow closing level, 2.9 to 3.6 V"):
        t_close = crossing(t, closed, 0.0, "rise", m["open_to"], m["rise_end"])
    with reading("LDU2 slow stop level, 2.9 to 3.6 V"):
        t_stop = crossing(t, stopped, 0.0, "rise", m["open_to"], m["rise_end"])
    with reading("LDU2 slow restart level, 3.6 to 2.9 V"):
        t_restart = crossing(t, stopped, 0.0, "fall", m["fall"], m["restart_end"])
    with reading("LDU2 slow opening level, 3.0 to 1.5 V"):
        t_open = crossing(t, closed, 0.0, "fall", m["closed_to"], m["fall_end"])
    levels = {"ldu2_v_close": value_at(t, v, t_close), "ldu2_v_stop": value_at(t, v, t_stop),
              "ldu2_v_restart": value_at(t, v, t_restart), "ldu2_v_open": value_at(t, v, t_open)}

    # currents, open at 2.9 V and closed at 3.0 V
    for name, state, want in (("open", "open_from", False), ("closed", "closed_from", True)):
        a, b = m[state], m[state.replace("from", "to")]
        flags = [c > 0 for time, c in zip(t, closed) if a <= time <= b]
        if not flags or any(flag != want for flag in flags):
            raise MeasurementError(f"the switch is not {name} throughout its hold")
        if any(s > 0 for time, s in zip(t, stopped) if a <= time <= b):
            raise MeasurementError(f"STOP is high in the hold with the switch {name}")
    a, b = m["closed_from"], m["closed_to"]
    drop = mean(t, v, a, b) - mean(t, wave["v(VOUT)"], a, b)
    load = mean(t, wave["i(vload)"], a, b)

    # delays on the climb and the burst
    c, e = m["climb"], m["end"]
    with reading("LDU2 closing delay at +0.1 V/us"):
        close_delay = delay(t, v, levels["ldu2_v_close"], "rise", closed, 0.0, "rise", c, m["burst"])
    with reading("LDU2 stop delay at +0.1 V/us"):
        stop_delay = delay(t, v, levels["ldu2_v_stop"], "rise", stopped, 0.0, "rise", c, m["burst"])
    with reading("LDU2 opening delay at -1 V/us"):
        open_delay = delay(t, v, levels["ldu2_v_open"], "fall", closed, 0.0, "fall", m["burst"], e)
    return {**levels, "ldu2_close_delay": close_delay, "ldu2_open_delay": open_delay,
            "ldu2_stop_delay": stop_delay,
            "ldu2_current_open": mean(t, wave["i(vmeter)"], m["open_from"], m["open_to"]),
            "ldu2_current_closed": mean(t, wave["i(vmeter)"], a, b), "switch_resistance": drop / load}


# model in Icarus
def run_model(folder, report=print):
    sources = ["model/tb_gotjoule.sv", "model/gotjoule.sv"]
    missing = [source for source in sources if not Path(source).is_file()]
    if missing:
        raise SimulationError(f"no model source {', '.join(missing)}")
    executable = Path(folder) / "model.vvp"
    executable.unlink(missing_ok=True)
    compile_command = ["iverilog", "-g2012", "-I", str(folder), "-o", str(executable), *sources]
    result = subprocess.run(compile_command, capture_output=True, text=True)
    if result.returncode != 0:
        raise SimulationError(f"iverilog exited with {result.returncode}: {result.stderr.strip()}")

    outputs = {}
    for scenario in ("checks", "started"):
        result = subprocess.run(["vvp", "-n", str(executable), f"+scenario={scenario}"],
                                capture_output=True, text=True)
        (Path(folder) / f"model_{scenario}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            lines = [line.strip() for line in (result.stdout + result.stderr).splitlines() if line.strip()]
            failures = [line for line in lines if line.startswith("tb_gotjoule: FAIL")]
            reason = (failures or lines or ["no output"])[0]
            raise SimulationError(f"model scenario {scenario} exited with {result.returncode}: {reason}")
        outputs[scenario] = result.stdout
    if "tb_gotjoule: all checks passed" not in outputs["checks"]:
        raise SimulationError("the model's checks did not report a pass")
    return figures(outputs["started"])


def figures(text):
    """t_close_us and v_close from the started scenario's output."""
    found = {}
    for line in text.splitlines():
        name, _, value = line.partition("=")
        name = name.strip()
        if name in ("t_close_us", "v_close"):
            try:
                found[name] = float(value)
            except ValueError:
                raise MeasurementError(f"model printed {line!r}") from None
    missing = [name for name in ("t_close_us", "v_close") if name not in found]
    if missing:
        raise MeasurementError(f"the started scenario printed no {', '.join(missing)}")
    return found


def characterise(bench, jobs=1):
    """Every table. Decks that do not need another's result run at once, up to jobs at a time."""
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        ldu1 = pool.submit(characterise_ldu1, bench)
        others = [pool.submit(characterise_reservoir, bench), pool.submit(characterise_ldu2, bench)]
        rows = [pool.submit(core_row, bench, power) for power in CORE_POWERS]
        tables = dict(ldu1.result())
        others.append(pool.submit(characterise_idle, bench, tables["ldu1_v_on"]))
        others.append(pool.submit(characterise_pump, bench, tables["ldu1_v_on"], tables["ldu1_v_off"]))
        rest = [pool.submit(rest_row, bench, row) for row in REST_VRECT]
        for future in others:
            tables.update(future.result())
        tables.update({"core_power_dbm": CORE_POWERS, "core_vrect": CORE_VRECT,
                       "core_current": [row.result() for row in rows]})
        tables.update({"rest_vrect": REST_VRECT, "rest_vstore": REST_VSTORE,
                       "rest_current": [row.result() for row in rest]})
    return tables


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description=__doc__)
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER", ""))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST", ""))
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR", ""))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", ""))
    parser.add_argument("-j", "--jobs", type=int, default=1, help="decks run at once, one thread each")
    args = parser.parse_args(argv)
    for name in ("header", "netlist", "workdir", "corner"):
        if not getattr(args, name):
            print(f"characterise: no {name} given (run through signoff, or pass --{name})", file=sys.stderr)
            return 2

    folder = Path(args.workdir).resolve()
    bench = Bench(folder, Path(args.header).resolve(), Path(args.netlist).resolve())
    failure = None
    try:
        tables = characterise(bench, args.jobs)
    except (SimulationError, MeasurementError) as error:
        failure = error
    print(f"simulations: {bench.cpu_seconds:.1f} CPU s in all")
    if failure is None:
        try:
            path = params.write(folder, tables, COMMAND, args.corner)
            print(f"wrote {path}")
            found = run_model(folder)
        except (SimulationError, MeasurementError, params.ParamsError) as error:
            failure = error
    if failure is not None:
        sys.stdout.flush()
        print(f"characterise: {failure}", file=sys.stderr)
        return 1

    for name in ("ldu1_v_on", "ldu1_v_off", "ldu2_v_close", "ldu2_v_open", "ldu2_v_stop", "ldu2_v_restart"):
        print(f"{name} = {tables[name]:.4f}")
    for name in ("ldu1_ready_time", "ldu1_on_delay", "ldu1_off_delay", "vco_start_time", "ldu2_close_delay",
                 "ldu2_open_delay", "ldu2_stop_delay"):
        print(f"{name}_us = {tables[name] * 1e6:.4f}")
    print(f"t_close_us = {found['t_close_us']:.4f}")
    print(f"v_close = {found['v_close']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
