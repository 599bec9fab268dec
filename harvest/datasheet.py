"""Write doc/datasheet.md and its plots from the last sign-off run, the recorded runs and the model runs."""

import argparse
import csv
import json
import re
import sys
import tomllib
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from . import area, plot  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
MODEL_CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
SWEEP_CORNERS = ["tt", "ss_cold", "ff_hot"]
SWEEP_POWERS = [-14, -12, -10, -8, -5]

# benches that hold the drawn core
EXTRACTED_BENCHES = {"system", "pce", "sensitivity", "clamp"}


class DatasheetError(RuntimeError):
    """An input of the datasheet is missing or cannot be read."""


def need(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"missing {path}")
    return path


def commit_of(path):
    text = need(path).read_text().strip()
    if not text:
        raise DatasheetError(f"{path} is empty")
    return text


def read_rows(configs):
    """Every [[spec]] row of the configurations, by name, with its bench."""
    rows = {}
    for config in configs:
        data = tomllib.loads(need(config).read_text())
        for row in data.get("spec", []):
            row = dict(row)
            row["bench"] = row["figure"].split(".")[0]
            rows[row["name"]] = row
    return rows


def read_values(path):
    """values.csv of a sign-off run: row, where, value, unit, netlist."""
    values = {}
    with open(need(path), newline="") as handle:
        for record in csv.DictReader(handle):
            try:
                number = float(record["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}: {record} has no number") from None
            values.setdefault(record["row"], {})[record["where"]] = number
    if not values:
        raise DatasheetError(f"{path}: no values")
    return values


def read_table(path):
    """table.md of a sign-off run: the row text and its columns, in order."""
    lines = need(path).read_text().splitlines()
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    table = []
    for line in lines[2:]:
        if line.startswith("|"):
            table.append(dict(zip(header, (cell.strip() for cell in line.strip("|").split("|")))))
    if not table:
        raise DatasheetError(f"{path}: no rows")
    return header, table


def read_printed(log, names):
    """Figures that ngspice printed as 'name = value' in a run log."""
    text = need(log).read_text(errors="replace")
    found = {}
    for name in names:
        match = re.search(rf"^{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE)
        if not match:
            raise DatasheetError(f"{log}: no {name}")
        found[name] = float(match[1])
    return found


def read_params(path):
    """Scalars and tables of a model parameter include, as Python numbers and lists."""
    text = need(path).read_text()
    params = {}
    for name, body in re.findall(r"real\s+(\w+)(?:\s*\[[^=]*\])?\s*=\s*([^;]+);", text):
        numbers = [float(item) for item in re.findall(r"[-+]?\d[\d.]*(?:[eE][-+]?\d+)?", body)]
        params[name] = numbers if "{" in body else numbers[0]
    for name in ("core_power_dbm", "core_vrect", "core_current", "idle_vrect", "idle_current", "ldu1_v_on"):
        if name not in params:
            raise DatasheetError(f"{path}: no {name}")
    return params


def read_csv(path):
    with open(need(path), newline="") as handle:
        rows = [{key: float(value) for key, value in record.items()} for record in csv.DictReader(handle)]
    if not rows:
        raise DatasheetError(f"{path}: no rows")
    return rows


def interpolate(xs, ys, x):
    if x <= xs[0]:
        return ys[0]
    for k in range(1, len(xs)):
        if x <= xs[k]:
            return ys[k - 1] + (ys[k] - ys[k - 1]) * (x - xs[k - 1]) / (xs[k] - xs[k - 1])
    return ys[-1]


def reservoir_level(params, power_index):
    """VRECT at which the core's current equals the idle load's, pump off, on the core table's grid."""
    grid = params["core_vrect"]
    count = len(grid)
    currents = params["core_current"][power_index * count:(power_index + 1) * count]
    net = [current - interpolate(params["idle_vrect"], params["idle_current"], v) for v, current in zip(grid, currents)]
    for k in range(1, count):
        if net[k - 1] > 0 >= net[k]:
            return grid[k - 1] + (grid[k] - grid[k - 1]) * net[k - 1] / (net[k - 1] - net[k])
    return grid[-1] if net[-1] > 0 else grid[0]


def plot_against_power(curves, ylabel, target, logarithmic=False):
    """One line for each corner: curves maps a corner to its powers (dBm) and values."""
    figure, axis = plt.subplots(figsize=(5.5, 3.5))
    draw = axis.semilogy if logarithmic else axis.plot
    for corner, (powers, values) in curves.items():
        draw(powers, values, marker="o", label=corner)
    axis.set_xlabel("available power (dBm)")
    axis.set_ylabel(ylabel)
    axis.grid(alpha=0.3, which="both" if logarithmic else "major")
    axis.legend()
    figure.tight_layout()
    figure.savefig(target, dpi=100)
    plt.close(figure)


def plot_levels(values, target):
    series = [("ldu1_on", "LDU1 on"), ("ldu2_open", "LDU2 open"), ("ldu2_stop", "LDU2 stop"),
              ("ldu2_static_close_level", "LDU2 close (static)")]
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.5))
    for row, label in series:
        axis = axes[0] if row == "ldu1_on" else axes[1]
        if row not in values:
            raise DatasheetError(f"no values of row {row}")
        axis.plot(CORNERS, [values[row][corner] for corner in CORNERS], marker="o", label=label)
    axes[0].set_ylabel("VRECT (V)")
    axes[1].set_ylabel("VSTORE (V)")
    for axis in axes:
        axis.grid(alpha=0.3)
        axis.legend(fontsize=8)
        axis.tick_params(axis="x", labelrotation=30)
    figure.tight_layout()
    figure.savefig(target, dpi=100)
    plt.close(figure)


def listed(items):
    """Items joined as in a sentence: 'a', 'a and b', 'a, b and c'."""
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def format_number(value, digits=4):
    return f"{value:.{digits}g}"


def build(root, out):
    root, out = Path(root), Path(out)
    spec = root / "build/signoff/gotjoule/spec"
    run = commit_of(root / "build/signoff.commit")
    rows = read_rows([root / "signoff/gotjoule.limits.toml", root / "signoff/gotjoule.toml"])
    values = read_values(spec / "values.csv")
    _, table = read_table(spec / "table.md")
    core_report = json.loads(need(root / "build/signoff/rect_core/report.json").read_text())
    core_area = core_report["figures"]["rect_core.area_um2"]
    verdicts = {name: json.loads(need(root / f"build/signoff/{name}/report.json").read_text())["verdict"]
                for name in ("gotjoule", "rect_core")}
    blocks = area.read_subcircuits(sorted((root / "circuits").glob("*.spice")))
    other_area = area.subcircuit_area("gotjoule", blocks, skip={"rect_core"})
    inductor = re.search(r"l_match\s*=\s*([0-9.]+n)", need(root / "benches/matching.inc").read_text())[1]

    sweep_commit = commit_of(root / "build/records/pce_sweep/commit")
    sweep = {}
    for corner in SWEEP_CORNERS:
        log = root / f"build/records/pce_sweep/spec/pce_sweep/{corner}/run.log"
        names = [f"pce_m{-power}_pct" for power in SWEEP_POWERS]
        printed = read_printed(log, names)
        sweep[corner] = [printed[name] for name in names]

    # A corner whose model records failed is reported with its reason, never left out silently.
    model_commit = commit_of(root / "build/model/commit")
    model_failed = {}
    for corner in MODEL_CORNERS:
        reason = root / f"build/model/{corner}/failed.txt"
        if reason.is_file():
            model_failed[corner] = " ".join(reason.read_text().split())
    recorded = [corner for corner in MODEL_CORNERS if corner not in model_failed]
    model_params = {corner: read_params(root / f"build/model/{corner}/gotjoule_params.svh") for corner in recorded}
    model_sweep = {corner: read_csv(root / f"build/model/{corner}/sweep.csv") for corner in recorded}
    model_low = {corner: read_csv(root / f"build/model/{corner}/low_power.csv") for corner in recorded}

    images = out / "datasheet"
    images.mkdir(parents=True, exist_ok=True)
    plot_against_power({corner: (SWEEP_POWERS, pces) for corner, pces in sweep.items()},
                       "PCE at VRECT 1.0 V (%)", images / "pce.png")
    levels = {}
    for corner, params in model_params.items():
        powers = params["core_power_dbm"]
        levels[corner] = (powers, [reservoir_level(params, k) for k in range(len(powers))])
    plot_against_power(levels, "reservoir, pump off (V)", images / "reservoir.png")
    plot_levels(values, images / "levels.png")
    bursts = {}
    for corner, records in model_sweep.items():
        came = [record for record in records if record["t_first_burst_s"] > 0]
        bursts[corner] = ([record["power_dbm"] for record in came],
                          [record["t_first_burst_s"] * 1e3 for record in came])
    plot_against_power(bursts, "empty storage to first burst (ms)", images / "first_burst.png", logarithmic=True)
    burst_trace = need(spec / "system/tt/system.txt")
    plot.main([str(burst_trace), str(images / "burst_tt.png")])

    lines = []
    add = lines.append
    add("<!-- Generated by python3 -m harvest.datasheet (make datasheet). Do not edit; rerun it. -->")
    add("")
    add("# gotjoule datasheet")
    add("")
    add("gotjoule is an 868 MHz RF energy harvester front end on SKY130 for a batteryless MCU. A three-stage "
        "threshold-compensated rectifier charges a 20 pF on-chip reservoir. When the reservoir reaches LDU1's "
        "on-level, a VCO and a Dickson pump move its charge onto an off-chip storage capacitor, and when the "
        "storage reaches LDU2's closing level, the output switch hands the MCU a 3 V burst until the storage "
        "falls to the opening level.")
    add("")
    add("Every figure here is untrimmed. Each names the run that made it and its view: the model, the "
        "schematic, or the extracted layout of the rectifier core (rect_core), which is the only drawn block. "
        f"Sign-off figures come from `signoff run` at commit {run} (verdicts: gotjoule {verdicts['gotjoule']}, "
        f"rect_core {verdicts['rect_core']}). In those runs rect_core is extracted in every bench that holds "
        "it, and every other block is simulated from its schematic.")
    add("")
    add("## Pins")
    add("")
    add("| Pin | Direction | Range | Function |")
    add("|---|---|---|---|")
    add("| RFIN | in | -14 to -5 dBm available | RF input, after the off-chip series inductor |")
    add("| VSS | ground | | RF return and substrate |")
    add("| VRECT | out | 0 to 1.8 V | reservoir node, for test only |")
    add("| VSTORE | inout | 0 to 3.6 V | off-chip storage capacitor |")
    add("| VOUT | out | 0 to 3.3 V | switched MCU supply |")
    add("")
    add("## Default conditions")
    add("")
    add("| Condition | Value |")
    add("|---|---|")
    add("| Source | 868 MHz, 50 ohm |")
    add(f"| Series inductor | {inductor}H, Q 30, tuned on the extracted core at tt, 27 C, -14 dBm |")
    add("| Storage | 100 nF in the product and the model, 10 pF started at 2.9 V in the transistor benches |")
    add("| MCU load | 10 uA at 3 V (300 kohm) with 1 pF |")
    add("| Temperature | 0 to 70 C |")
    add("")
    add("## Specification rows")
    add("")
    add(f"From `signoff run signoff/gotjoule.toml` at commit {run}. Worst is the figure furthest toward its "
        "limit over the corners or samples that the row names.")
    add("")
    add("| Row | Limit | Worst | Unit | Where | Status | View |")
    add("|---|---|---|---|---|---|---|")
    about_to_row = {row.get("about", ""): row for row in rows.values()}
    for entry in table:
        row = about_to_row.get(entry["Row"])
        if row is None:
            raise DatasheetError(f"table.md row '{entry['Row']}' is in no configuration")
        if row["bench"] == "model":
            view = "model"
        elif row["bench"] in EXTRACTED_BENCHES:
            view = "extracted rect_core, other blocks schematic"
        else:
            view = "schematic"
        # The view has its own column, and signoff's "not measured" means a sample gave no value.
        status = entry["Status"].replace(" on the schematic", "")
        if status == "not measured":
            status = "missed, some samples gave no value"
        add(f"| {entry['Row']} | {entry['Limit']} | {entry['Worst']} | {entry['Unit']} | {entry['Where']} "
            f"| {status} | {view} |")
    add("")
    add("## Levels over the corners")
    add("")
    add(f"Slow-ramp levels from `ldu1_levels`, `ldu2_levels` and `ldu2_startup` in the same run (schematic).")
    add("")
    add("| Level (V) | " + " | ".join(CORNERS) + " |")
    add("|---|" + "---|" * len(CORNERS))
    for name, label in [("ldu1_on", "LDU1 on"), ("ldu2_static_close_level", "LDU2 close, static"),
                        ("ldu2_open", "LDU2 open"), ("ldu2_stop", "LDU2 clock stop")]:
        if name not in values:
            raise DatasheetError(f"no values of row {name}")
        add(f"| {label} | " + " | ".join(format_number(values[name][corner]) for corner in CORNERS) + " |")
    add("")
    add("![LDU levels over the corners](datasheet/levels.png)")
    add("")
    add("## Rectifier")
    add("")
    add(f"PCE with VRECT held at 1.0 V against available power, extracted core (`make records`, `pce_sweep` "
        f"at commit {sweep_commit}):")
    add("")
    add("| Corner | " + " | ".join(f"{power} dBm" for power in SWEEP_POWERS) + " |")
    add("|---|" + "---|" * len(SWEEP_POWERS))
    for corner, pces in sweep.items():
        add(f"| {corner} | " + " | ".join(f"{value:.1f} %" for value in pces) + " |")
    add("")
    add("![PCE against power](datasheet/pce.png)")
    add("")
    add(f"The reservoir's level with the pump off, where the core's current meets the idle load's, from the "
        f"model's tables (`make model` at commit {model_commit}, block simulations with the extracted core):")
    add("")
    add("![Reservoir against power](datasheet/reservoir.png)")
    add("")
    add("## Whole circuit")
    add("")
    add(f"The `system` bench at tt in the sign-off run at commit {run}: -10 dBm from the started state "
        "(reservoir at 0 V, 10 pF storage at 2.9 V), through the first burst, extracted core.")
    add("")
    add("![Burst at tt](datasheet/burst_tt.png)")
    add("")
    add("## System timing from the model")
    add("")
    add(f"From `make model` at commit {model_commit}, with the 100 nF storage, each corner's tables from that "
        "corner's block simulations. The first burst is counted from an empty storage with the field switched "
        "on at time zero, and the period is the time between the first two closings. The core's table comes "
        "from a VRECT staircase with each level held 0.45 us. At ss_cold and -14 dBm that read within 2% of "
        "a level held for 8 us, but at -18 dBm the core's stage nodes were still settling after 8 us, so the "
        "model's figures below -14 dBm are less certain.")
    add("")
    add("| Corner | Power (dBm) | First burst (ms) | Burst period (ms) |")
    add("|---|---|---|---|")
    for corner, records in model_sweep.items():
        for record in records:
            first = "none in 1 s" if record["t_first_burst_s"] < 0 else format_number(record["t_first_burst_s"] * 1e3)
            period = "none in 1 s" if record["burst_period_s"] < 0 else format_number(record["burst_period_s"] * 1e3)
            add(f"| {corner} | {record['power_dbm']:g} | {first} | {period} |")
    add("")
    # A corner and power with no burst in the model is said to be the model's figure alone, with the
    # transistor record that bears on it.
    silent = {corner: [record["power_dbm"] for record in records if record["t_first_burst_s"] < 0]
              for corner, records in model_sweep.items()}
    silent = {corner: powers for corner, powers in silent.items() if powers}
    if silent:
        where = " and ".join(f"at {listed([f'{power:g}' for power in powers])} dBm at {corner}"
                             for corner, powers in silent.items())
        add(f"The model gives no burst within 1 s {where}. These are the model's figures only, and no "
            "transistor run shows the circuit failing to burst there. In the storage balance of the design "
            "records (`make balance` at commit 1e3e842, whole circuit, extracted core) the storage still "
            "gains charge 20 mV under its closing level at -14 dBm at every corner.")
        add("")
    for corner, reason in model_failed.items():
        add("")
        add(f"At {corner} the model records failed, so this corner has no model figures: {reason}")
    add("")
    add("![Time to the first burst](datasheet/first_burst.png)")
    add("")
    add("At -14 dBm from a storage at 2.9 V (model, 100 nF). These are the model's figures only. The "
        "transistors' net current into a storage held just under the closing level is in the storage balance "
        "of the design records (`make balance` at commit 1e3e842).")
    add("")
    add("| Corner | Storage at start (V) | Storage at end (V) | Run (ms) |")
    add("|---|---|---|---|")
    for corner, trace in model_low.items():
        add(f"| {corner} | {trace[0]['vstore']:.3f} | {trace[-1]['vstore']:.3f} | "
            f"{trace[-1]['time_s'] * 1e3:.3g} |")
    add("")
    add("## Area")
    add("")
    add("| Block | Area (um2) | Source |")
    add("|---|---|---|")
    add(f"| rect_core | {core_area:.0f} | drawn layout, the area figure of `signoff run signoff/rect_core.toml` at "
        f"commit {run} |")
    add(f"| all other blocks | {other_area:.0f} | estimate: the sum of their devices' own areas from the "
        "schematics, with no wiring or spacing |")
    add("")
    add("![rect_core layout](rect_core_layout.png)")
    add("")
    add("## Planted faults")
    add("")
    add("| Fault | Slip | Caught by |")
    add("|---|---|---|")
    add("| fault_rectifier | one stage's compensating gate tied to its own node | pce of rect_core |")
    add("| fault_layout | a missing contact in the drawn core | LVS of rect_core |")
    add("| fault_ladder | LDU2's close comparator wired to the stop tap | model_close, through the model bench |")
    add("| stop_tied_low | LDU2's stop input to the latch tied low | ldu2_stop |")
    add("")
    target = out / "datasheet.md"
    target.write_text("\n".join(lines))
    print(f"wrote {target}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m harvest.datasheet", description=__doc__)
    parser.add_argument("--root", default=".")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    try:
        build(args.root, args.out)
    except (DatasheetError, KeyError, ValueError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
