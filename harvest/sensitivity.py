"""Sensitivity search: the least available power at which the reservoir rises from 1.2 V.

Each probe simulates the probe circuit for a fixed number of RF cycles from its operating point with the
reservoir held at 1.2 V by an initial condition, and asks whether the mean of VRECT over the last 100 RF
cycles has risen above 1.2 V. A search over the source power, bisection or a few probes at once, then finds
the least power that still charges the reservoir, to 0.25 dB.
"""

import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import rf
from .search import BracketError, least_rising_power
from .waveform import WaveformError, read_wrdata, rise

SPICEINIT = """\
set num_threads=1
set ng_nomodcheck
set ngbehavior=hsa
set norefvalue
"""


class SimulationError(RuntimeError):
    """ngspice did not finish a probe."""


def probe_deck(circuit, header, netlist, p_dbm, cycles, v_start, waveform):
    step = rf.PERIOD / rf.STEPS_PER_PERIOD
    stop = cycles * rf.PERIOD
    lines = [
        f"sensitivity probe at {p_dbm:.3f} dBm",
        f".include {header}" if header else "",
        f".include {netlist}" if netlist else "",
        f".param p_dbm={p_dbm:.4f}",
        f".param v_start={v_start}",
        f".include {circuit}",
        ".control",
        "set num_threads=1",
        "option klu",
        f"tran {step:.6g} {stop:.6g} 0 {step:.6g}",
        f"wrdata {waveform} v(vrect)",
        ".endc",
        ".end",
    ]
    return "\n".join(line for line in lines if line) + "\n"


def run_probe(workdir, circuit, header, netlist, p_dbm, cycles, v_start, timeout_s):
    """Simulate one probe and return how far the mean of its last 100 cycles ends above v_start, in volts."""
    name = f"probe_{p_dbm:+08.3f}".replace("+", "p").replace("-", "m").replace(".", "_")
    deck = workdir / f"{name}.sp"
    waveform = workdir / f"{name}.txt"
    log = workdir / f"{name}.log"
    waveform.unlink(missing_ok=True)
    deck.write_text(probe_deck(circuit, header, netlist, p_dbm, cycles, v_start, waveform.name))
    try:
        result = subprocess.run(
            ["ngspice", "-b", deck.name, "-o", log.name],
            cwd=workdir, capture_output=True, text=True, timeout=timeout_s)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{deck}: no result within {timeout_s} s") from None
    if result.returncode != 0:
        raise SimulationError(f"{deck}: ngspice exited with {result.returncode}, see {log}")
    text = log.read_text(errors="replace") if log.exists() else ""
    for marker in ("Error", "error:", "simulation(s) aborted", "Timestep too small"):
        if marker in text:
            raise SimulationError(f"{deck}: ngspice reported '{marker}', see {log}")
    times, values = read_wrdata(waveform)
    if times[-1] < (cycles - 0.5) * rf.PERIOD:
        raise SimulationError(f"{deck}: the run stopped at {times[-1]:.4g} s")
    return rise(times, values, rf.PERIOD, v_start)


def search(workdir, circuit, header, netlist, low_dbm, high_dbm, cycles, v_start,
           timeout_s, resolution_db=0.25, width=1, report=print):
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(SPICEINIT + f"setcs sourcepath = ( $sourcepath '{Path.cwd()}' )\n")

    def probe_one(p_dbm):
        change = run_probe(workdir, circuit, header, netlist, p_dbm, cycles, v_start, timeout_s)
        verdict = "rises" if change > 0 else "does not rise"
        report(f"probe {p_dbm:8.3f} dBm: {verdict}, mean of the last 100 cycles {change * 1e3:+.4g} mV from the start")
        return change > 0

    # One ngspice process a probe, each on one thread; a failed probe fails the search.
    def probe(powers):
        with ThreadPoolExecutor(max_workers=len(powers)) as pool:
            return list(pool.map(probe_one, powers))

    return least_rising_power(probe, low_dbm, high_dbm, resolution_db, width)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m harvest.sensitivity", description=__doc__)
    parser.add_argument("--circuit", default="benches/sensitivity.cir",
                        help="probe circuit; it reads p_dbm and v_start and names the reservoir vrect")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER", ""))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST", ""))
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR", "build/sensitivity"))
    parser.add_argument("--low", type=float, default=-22.0, help="bottom of the bracket, dBm")
    parser.add_argument("--high", type=float, default=-14.0,
                        help="top of the bracket, dBm; the limit of the specification, so a core that "
                             "does not charge there fails the search")
    parser.add_argument("--cycles", type=int, default=1500, help="RF cycles a probe")
    parser.add_argument("--v-start", type=float, default=1.2, help="reservoir at the start, V")
    parser.add_argument("--width", type=int, default=1, help="probes run at once in each round")
    parser.add_argument("--timeout", type=float, default=1800.0, help="seconds a probe, a guard only")
    args = parser.parse_args(argv)

    circuit = Path(args.circuit).resolve()
    if not circuit.is_file():
        print(f"sensitivity: no probe circuit {circuit}", file=sys.stderr)
        return 2
    try:
        answer, history = search(args.workdir, circuit, args.header, args.netlist, args.low,
                                 args.high, args.cycles, args.v_start, args.timeout, width=args.width)
    except (SimulationError, WaveformError, BracketError) as error:
        print(f"sensitivity: {error}", file=sys.stderr)
        return 1
    if answer == args.low:
        print(f"sensitivity: the reservoir already rises at the bottom of the bracket, {args.low} dBm; "
              "the figure is an upper bound")
    print(f"probes: {len(history)}")
    print(f"p_min_dbm = {answer:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
