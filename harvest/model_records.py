"""Recorded system curves from the model: each corner's tables from the model bench, then long model runs."""

import argparse
import csv
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
POWERS = [-14, -13, -12, -11, -10, -9, -8, -7, -6, -5]
STORE_CAPACITANCE = 100e-9

# A run that gives no second closing within a second of model time reports -1. At -14 dBm the model takes
# about ten minutes of CPU for that second, while LDU1 cycles.
SWEEP_LIMIT_S = 1.0

# -14 dBm from 2.9 V: long enough to show the storage rising, short of the closing level
LOW_POWER_DBM = -14
LOW_POWER_START = 2.9
LOW_POWER_LIMIT_S = 0.005
LOW_POWER_INTERVAL_S = 1e-5

FIGURES = ("t_first_burst_s", "burst_period_s", "vstore_end")


class RecordError(RuntimeError):
    """A characterisation, compile or model run that failed."""


def run(command, cwd=None):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    if result.returncode != 0:
        raise RecordError(f"{' '.join(map(str, command))} exited with {result.returncode}:\n"
                          f"{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return result.stdout


def read_figures(text):
    figures = {}
    for name in FIGURES:
        match = re.search(rf"^{name} = ([-+0-9.eE]+)$", text, re.MULTILINE)
        if not match:
            raise RecordError(f"the model run printed no {name}:\n{text[-1000:]}")
        figures[name] = float(match[1])
    return figures


def compile_model(params_dir, store_start, target):
    run(["iverilog", "-g2012", "-I", str(params_dir),
         f"-Ptb_records.STORE_CAPACITANCE={STORE_CAPACITANCE}", f"-Ptb_records.STORE_START={store_start}",
         "-o", str(target), "model/tb_records.sv", "model/gotjoule.sv"])


def record_corner(config, corner, out, jobs):
    folder = out / corner
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    # tables at this corner, from the model bench's own block simulations
    try:
        run(["signoff", "sim", config, "model", "--corner", corner, "--samples", "0", "--out", str(folder / "sim")])
    except RecordError:
        log = folder / "sim" / "spec" / "model" / corner / "command.log"
        reason = log.read_text(errors="replace").strip().splitlines()[-1:] if log.is_file() else []
        raise RecordError(f"the model bench failed at {corner}: {' '.join(reason) or 'no command log'}") from None
    params = folder / "sim" / "spec" / "model" / corner / "gotjoule_params.svh"
    if not params.is_file():
        raise RecordError(f"the model bench wrote no {params}")
    shutil.copy(params, folder / "gotjoule_params.svh")

    compile_model(folder, 0.0, folder / "empty.vvp")
    compile_model(folder, LOW_POWER_START, folder / "started.vvp")

    def sweep_point(power):
        text = run(["vvp", "-n", str(folder / "empty.vvp"), f"+power_dbm={power}", f"+limit_s={SWEEP_LIMIT_S}"])
        return {"power_dbm": power, **read_figures(text)}

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        sweep = list(pool.map(sweep_point, POWERS))
    with open(folder / "sweep.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=["power_dbm", *FIGURES])
        writer.writeheader()
        writer.writerows(sweep)

    text = run(["vvp", "-n", str(folder / "started.vvp"), f"+power_dbm={LOW_POWER_DBM}",
                f"+limit_s={LOW_POWER_LIMIT_S}", f"+trace={folder / 'low_power.csv'}",
                f"+interval_s={LOW_POWER_INTERVAL_S}"])
    low = read_figures(text)
    print(f"{corner}: " + ", ".join(f"{row['power_dbm']} dBm first {row['t_first_burst_s']:.4g} s "
                                    f"period {row['burst_period_s']:.4g} s" for row in sweep))
    print(f"{corner}: {LOW_POWER_DBM} dBm from {LOW_POWER_START} V ends at {low['vstore_end']:.4f} V "
          f"after {LOW_POWER_LIMIT_S} s")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m harvest.model_records", description=__doc__)
    parser.add_argument("--config", default="signoff/gotjoule.toml")
    parser.add_argument("--out", default="build/model")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("-j", "--jobs", type=int, default=4, help="model runs at once")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    # A corner that fails leaves its reason in failed.txt, and the others still run.
    failed = []
    for corner in args.corners.split(","):
        try:
            record_corner(args.config, corner, out, args.jobs)
        except RecordError as error:
            (out / corner).mkdir(parents=True, exist_ok=True)
            (out / corner / "failed.txt").write_text(f"{error}\n")
            print(f"model_records: {corner}: {error}", file=sys.stderr)
            failed.append(corner)
    if failed:
        print(f"model_records: failed at {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
