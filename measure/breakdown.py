"""Input-referred noise of each block, from the per-device output of the noise bench's .noise runs."""

import math
import re
import sys
from pathlib import Path

from phase import NUMBER, MeasureError
from spectrum import CASES

BLOCKS = (
    ("lattice", "xcore.xfrontend.xlattice."),
    ("follower", "xcore.xfrontend.xfollower."),
    ("quadrature", "xcore.xfrontend.xquadrature."),
    ("transconductor I", "xcore.xfrontend.xgmi."),
    ("transconductor Q", "xcore.xfrontend.xgmq."),
    ("bias", "xcore.xfrontend.xbias."),
    ("decoder", "xcore.xfrontend.xdecoder."),
    ("summing-node loop", "xcore.xsumloop."),
    ("ota", "xcore.xota."),
    ("feedback", "xcore.xfeedback."),
    ("load and pins", "xload."),
)

# control-pin resistors of the bench, which sit at the top level
PINS = re.compile(r"r(d[1-4]|pd|en|rst)")

ENTRY = re.compile(rf"^(\S+) = ({NUMBER})$")

# a device's parts (noise sources of one MOS, thermal and flicker of one resistor)
PART = re.compile(r"\.msky130_fd_pr__\w+\.\w+$|_(thermal|1overf)$")


def device(name):
    """Hierarchical path of a device from its onoise entry's name."""
    body = name[len("onoise") + 1:]
    if re.match(r"[a-z]\.", body):
        body = body[2:]
    return re.sub(r"\.msky130_fd_pr__\w+$|\.(rbody|rhead)$", "", body)


def block(path):
    for label, prefix in BLOCKS:
        if path.startswith(prefix):
            return label
    if PINS.fullmatch(path):
        return "load and pins"
    raise MeasureError(f"no block holds the noise source {path}")


def read(path):
    """Output noise power of each device in V^2/Hz, and the gain from the input to the output."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    values = {}
    for line in path.read_text(errors="replace").splitlines():
        if not line.strip():
            continue
        match = ENTRY.match(line.strip())
        if not match:
            raise MeasureError(f"{path}: can't read '{line.strip()}'")
        values[match.group(1)] = float(match.group(2))
    try:
        output, referred = values.pop("onoise_spectrum"), values.pop("inoise_spectrum")
    except KeyError as error:
        raise MeasureError(f"{path} has no {error}") from None
    if output <= 0 or referred <= 0:
        raise MeasureError(f"{path}: a total is not positive")
    devices = {}
    for name, value in values.items():
        if name.startswith("onoise") and not PART.search(name):
            devices[device(name)] = devices.get(device(name), 0.0) + value * value
    if not devices:
        raise MeasureError(f"{path} lists no device")
    total = math.sqrt(sum(devices.values()))
    if abs(total - output) > 0.01 * output:
        raise MeasureError(f"{path}: the devices add up to {total:.4g} V/rtHz, not {output:.4g}")
    return devices, output / referred


def shares(path):
    """Input-referred noise of each block in nV/rtHz, and of every device role inside the transconductors."""
    devices, gain = read(path)
    blocks, roles = {}, {}
    for name, power in devices.items():
        label = block(name)
        blocks[label] = blocks.get(label, 0.0) + power
        if label.startswith("transconductor"):
            role = re.sub(r"_(left|right)$", "", name.split(".")[-1])
            roles[role] = roles.get(role, 0.0) + power
    scale = 1e9 / gain
    total = math.sqrt(sum(blocks.values())) * scale
    return {label: math.sqrt(power) * scale for label, power in blocks.items()}, {role: math.sqrt(power) * scale for role, power in roles.items()}, total


def table(folder):
    rows = {case: shares(Path(folder) / f"breakdown_{case}.txt") for case in CASES}
    labels = [label for label, _ in BLOCKS]
    loudest = {role: max(found.get(role, 0.0) for _, found, _ in rows.values()) for _, found, _ in rows.values() for role in found}
    roles = sorted((role for role, level in loudest.items() if level >= 0.01), key=lambda role: -loudest[role])
    lines = ["block " + " ".join(CASES)]
    lines += [f"{label.replace(' ', '_')} " + " ".join(f"{rows[case][0].get(label, 0.0):.2f}" for case in CASES) for label in labels]
    lines += [f"unit_{role} " + " ".join(f"{rows[case][1].get(role, 0.0):.2f}" for case in CASES) for role in roles]
    lines.append("total " + " ".join(f"{rows[case][2]:.2f}" for case in CASES))
    return lines


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: breakdown.py FOLDER")
    try:
        print("\n".join(table(sys.argv[1])))
    except MeasureError as error:
        sys.exit(f"breakdown: {error}")


if __name__ == "__main__":
    main()
