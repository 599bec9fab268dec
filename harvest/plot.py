"""PNG of a whole-circuit run: VRECT, EN, VSTORE and VOUT against time."""

import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

NAMES = ["VRECT", "EN", "VSTORE", "VOUT"]


def read_columns(path, count):
    """wrdata writes a time and a value column for each vector."""
    time, traces = [], [[] for _ in range(count)]
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * count:
                raise ValueError(f"{path}:{number}: expected {2 * count} columns, got {len(fields)}")
            time.append(float(fields[0]) * 1e6)
            for k in range(count):
                traces[k].append(float(fields[2 * k + 1]))
    if len(time) < 2:
        raise ValueError(f"{path}: no samples")
    return time, traces


def main(argv):
    source, target = argv
    time, traces = read_columns(source, len(NAMES))
    figure, axes = plt.subplots(2, 1, sharex=True, figsize=(7, 5))
    for name, trace in zip(NAMES[:2], traces[:2]):
        axes[0].plot(time, trace, label=name, linewidth=0.8)
    for name, trace in zip(NAMES[2:], traces[2:]):
        axes[1].plot(time, trace, label=name, linewidth=0.8)
    axes[0].set_ylabel("V")
    axes[1].set_ylabel("V")
    axes[1].set_xlabel("time (us)")
    for axis in axes:
        axis.legend(loc="upper left")
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=110)
    print(f"wrote {target}")


if __name__ == "__main__":
    main(sys.argv[1:])
