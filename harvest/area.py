"""Device-area estimate of the blocks that are not drawn yet, from their SPICE subcircuits."""

import re
import sys
from pathlib import Path

# Source and drain diffusion beside the gate, per device, um
DIFFUSION_UM = 1.0

PARAMETER = re.compile(r"(\w+)\s*=\s*([-+0-9.eE]+)")


class AreaError(ValueError):
    """A device whose size cannot be read."""


def read_subcircuits(paths):
    """Map each subcircuit's name to its instance lines, continuation lines joined."""
    subcircuits, current = {}, None
    for path in paths:
        lines = []
        for raw in Path(path).read_text().splitlines():
            text = raw.split("$")[0].rstrip()
            if text.startswith("+") and lines:
                lines[-1] += " " + text[1:]
            else:
                lines.append(text)
        for line in lines:
            fields = line.split()
            if not fields or fields[0].startswith("*"):
                continue
            keyword = fields[0].lower()
            if keyword == ".subckt":
                current = fields[1]
                subcircuits[current] = []
            elif keyword == ".ends":
                current = None
            elif current is not None and keyword[0] in "xcr":
                subcircuits[current].append(line)
    return subcircuits


def device_area(model, parameters):
    """Area of one kit device in um2, from its instance parameters."""
    def need(name):
        if name not in parameters:
            raise AreaError(f"{model}: no {name}=")
        return parameters[name]

    if "fet" in model:
        return need("w") * (need("l") + DIFFUSION_UM)
    if "cap_mim" in model:
        return need("w") * need("l")
    if model.startswith("sky130_fd_pr__res_"):
        width = float(model.rsplit("_", 1)[1].replace("p", "."))
        return width * need("l")
    match = re.search(r"W(\d+)p(\d+)L(\d+)p(\d+)$", model)
    if match:
        width = float(f"{match[1]}.{match[2]}")
        length = float(f"{match[3]}.{match[4]}")
        return width * length
    raise AreaError(f"no area rule for {model}")


def subcircuit_area(name, subcircuits, skip=(), seen=()):
    """Sum of device areas under a subcircuit, each instance counted, skipped cells left out."""
    if name in seen:
        raise AreaError(f"{name} instantiates itself")
    total = 0.0
    for line in subcircuits[name]:
        fields = line.split()
        positional = [field for field in fields[1:] if "=" not in field]
        parameters = {key.lower(): float(value) for key, value in PARAMETER.findall(line)}
        if fields[0][0].lower() != "x":
            continue  # bare R and C are wire-load estimates, not devices
        model = positional[-1]
        if model in skip:
            continue
        if model in subcircuits:
            total += subcircuit_area(model, subcircuits, skip, seen + (name,))
        elif model.startswith("sky130_fd_pr__"):
            total += device_area(model, parameters)
        else:
            raise AreaError(f"{name}: unknown subcircuit {model}")
    return total


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    top, skip = argv[0], argv[1:]
    subcircuits = read_subcircuits(sorted(Path("circuits").glob("*.spice")))
    area = subcircuit_area(top, subcircuits, skip=set(skip))
    print(f"device_area_um2 = {area:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
