"""Tune the off-chip series inductor for the most DC current into VRECT.

The extracted rect_core is driven at -14 dBm through benches/rf_source.inc with VRECT held at 1.2 V,
at tt and 27 C. A coarse sweep of l_match is refined once around its best point, and the parabola
through the best three points gives the value written to benches/matching.inc.
"""

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
WORK = ROOT / "build" / "tune"
OUTPUT = ROOT / "benches" / "matching.inc"
LAYOUT = ROOT / "build" / "layout" / "rect_core.gds"
EXTRACTED = ROOT / "build" / "extracted" / "rect_core.spice"

P_DBM = -14
V_RECT = 1.2
COARSE_NH = [60, 70, 80, 90, 100, 110, 120, 130]
PARALLEL = 2

DECK = """tune: rect_core at {p_dbm} dBm, VRECT held at {v_rect} V, l_match {l_nh} nH
.lib "{pdk}/sky130A/libs.tech/combined/sky130.lib.spice" tt
.temp 27
.include "{netlist}"
.include "{root}/benches/rf_source.inc"
.param l_match={l_nh}n

xsrc RFIN 0 rf_source p_dbm={p_dbm}
xcore RFIN VRECT 0 rect_core
* The hold ramps up as a charging reservoir would. A hold from t=0 can leave the top stage with
* too small a step to bootstrap its own boost.
vhold VRECT 0 pwl(0 0 1u {v_rect})

.control
set num_threads=1
save i(vhold)
tran 28p 2u 0 28p
let t_start = 2e-6 - 300/868e6
meas tran i_vrect avg i(vhold) from=$&t_start to=2e-6
.endc
.end
"""


class TuneError(RuntimeError):
    pass


def peak(points):
    """Return the l_match of the largest figure, refined by a parabola through its neighbours.

    points is a list of (l_match, figure) pairs. A missing or non-finite figure raises TuneError.
    A best point at either end of the range is returned as it is.
    """
    if len(points) < 3:
        raise TuneError("need at least three points")
    for l_value, figure in points:
        if figure is None or not math.isfinite(figure):
            raise TuneError(f"no figure at l_match {l_value}")
    points = sorted(points)
    best = max(range(len(points)), key=lambda i: points[i][1])
    if best in (0, len(points) - 1):
        return points[best][0]
    (x0, y0), (x1, y1), (x2, y2) = points[best - 1:best + 2]
    denominator = (x0 - x1) * (x0 - x2) * (x1 - x2)
    a = (x2 * (y1 - y0) + x1 * (y0 - y2) + x0 * (y2 - y1)) / denominator
    b = (x2 * x2 * (y0 - y1) + x1 * x1 * (y2 - y0) + x0 * x0 * (y1 - y2)) / denominator
    if a >= 0:
        return x1
    return min(max(-b / (2 * a), x0), x2)


def simulate(l_nh):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise TuneError("PDK_ROOT is not set")
    run = WORK / f"l_{l_nh:.2f}nH"
    run.mkdir(parents=True, exist_ok=True)
    deck = run / "tune.sp"
    deck.write_text(DECK.format(p_dbm=P_DBM, v_rect=V_RECT, l_nh=f"{l_nh:.3f}", pdk=pdk, root=ROOT,
                                netlist=EXTRACTED))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=run, capture_output=True, text=True)
    (run / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise TuneError(f"ngspice failed at {l_nh:.2f} nH, see {run / 'run.log'}")
    match = re.search(r"^i_vrect\s*=\s*([-+0-9.eE]+)\s", result.stdout, re.M)
    if not match:
        raise TuneError(f"no i_vrect at {l_nh:.2f} nH, see {run / 'run.log'}")
    return float(match.group(1))


def extract():
    # Extract afresh, so the tuning never runs on a netlist older than the layout.
    if not LAYOUT.is_file():
        raise TuneError(f"no layout at {LAYOUT}, run make layout")
    EXTRACTED.unlink(missing_ok=True)
    result = subprocess.run(["signoff", "extract", "signoff/rect_core.toml", "rect_core"],
                            cwd=ROOT, capture_output=True, text=True)
    (WORK / "extract.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not EXTRACTED.is_file():
        raise TuneError(f"signoff extract failed, see {WORK / 'extract.log'}")


def sweep(values):
    with ThreadPoolExecutor(PARALLEL) as pool:
        return list(zip(values, pool.map(simulate, values)))


def main():
    WORK.mkdir(parents=True, exist_ok=True)
    extract()

    coarse = sweep(COARSE_NH)
    l_coarse = peak(coarse)

    step = COARSE_NH[1] - COARSE_NH[0]
    fine_values = [l_coarse + step * offset for offset in (-0.5, -0.25, 0.25, 0.5)]
    fine_values = [value for value in fine_values
                   if min(abs(value - coarse_value) for coarse_value in COARSE_NH) > step / 8]
    points = coarse + sweep(fine_values)
    l_best = peak(points)

    for l_value, current in sorted(points):
        print(f"l_match {l_value:7.2f} nH  i_vrect {current * 1e6:8.3f} uA")
    print(f"l_match = {l_best:.2f}n")

    OUTPUT.write_text(
        "* Written by python3 -m harvest.tune on the extracted rect_core at tt, 27 C, -14 dBm, VRECT 1.2 V,\n"
        "* for the most DC current into VRECT.\n"
        f".param l_match={l_best:.2f}n\n")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except TuneError as error:
        print(f"tune: {error}", file=sys.stderr)
        sys.exit(1)
