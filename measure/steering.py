"""Four rotator channels behind a receive array: settings from the typical table, array factor at every corner."""

import argparse
import itertools
import math
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model import compile_model, icarus
from phase import NUMBER, MeasureError, fit

# tissue at 5 MHz, half-wavelength pitch
SPEED_M_S = 1540.0
FREQUENCY = 5e6
PITCH_WAVELENGTHS = 0.5
ELEMENTS = 4

STATES = 8
FULL_SCALE = 255
CODES = np.arange(FULL_SCALE + 1, dtype=float)
TARGETS = np.arange(-60, 61)
TOLERANCE_DEG = 0.5
FINE_DEG = 0.1
ANGLE_STEP_DEG = 0.01
OFFSET_STEP_DEG = 0.05
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")

# the VT DAC's full scale: the corner's own VDD, or a fixed reference at the typical VDD that
# the DAC's output cannot pass on a lower supply
DACS = ("vdd", "fixed")

# channels that share one VT
ARRANGEMENTS = {
    "pairs": ((0, 1), (2, 3)),
    "interleaved": ((0, 2), (1, 3)),
    "common": ((0, 1, 2, 3),),
}

# time-domain cases: target, then arrival angles
ECHO_CASES = ((-40, (-40, -15)), (0, (0, 15)), (25, (25, 10)))
ECHO_TOLERANCE = 0.01
ECHO_BENCH = "array_echo_tb"


@dataclass
class Table:
    corner: str
    vdd: float
    codes: np.ndarray
    phases: np.ndarray
    gains: np.ndarray

    def at(self, codes):
        """Complex gains [state, code] at DAC codes, linear in phase and dB between the table's codes."""
        codes = np.atleast_1d(np.asarray(codes, dtype=float))
        if codes.min() < self.codes[0] or codes.max() > self.codes[-1]:
            raise MeasureError(f"code outside the {self.corner} table's {self.codes[0]:g} to {self.codes[-1]:g}")
        phases = np.array([np.interp(codes, self.codes, np.unwrap(np.radians(row))) for row in self.phases])
        gains = np.array([np.interp(codes, self.codes, row) for row in self.gains])
        return 10 ** (gains / 20) * np.exp(1j * phases)


def read(path):
    """A table of measure/array_table.py; a missing, short or garbled one raises MeasureError."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if len(lines) < 4 or lines[0][0] != "corner" or len(lines[0]) != 2 or lines[1][0] != "vdd" or len(lines[1]) != 2:
        raise MeasureError(f"{path}: no corner and vdd lines")
    if lines[2] != ["code", "vt", "state", "phase_deg", "gain_db"]:
        raise MeasureError(f"{path}: header is {' '.join(lines[2])}")
    if not re.fullmatch(NUMBER, lines[1][1]):
        raise MeasureError(f"{path}: can't read vdd {lines[1][1]}")
    rows = []
    for words in lines[3:]:
        if len(words) != 5 or not all(re.fullmatch(NUMBER, word) for word in words):
            raise MeasureError(f"{path}: can't read '{' '.join(words)}'")
        rows.append([float(word) for word in words])
    rows = np.array(rows)
    codes = np.unique(rows[:, 0])
    if len(rows) != STATES * len(codes) or len(codes) < 2:
        raise MeasureError(f"{path}: {len(rows)} rows for {len(codes)} codes of {STATES} states")
    if codes[0] != 0 or codes[-1] != FULL_SCALE:
        raise MeasureError(f"{path}: codes run from {codes[0]:g} to {codes[-1]:g}, not 0 to {FULL_SCALE}")
    rows = rows[np.lexsort((rows[:, 2], rows[:, 0]))]
    if not np.array_equal(rows[:, 2], np.tile(np.arange(STATES), len(codes))):
        raise MeasureError(f"{path}: a code does not hold states 0 to {STATES - 1} once each")
    shape = (len(codes), STATES)
    return Table(lines[0][1], float(lines[1][1]), codes, rows[:, 3].reshape(shape).T, rows[:, 4].reshape(shape).T)


def array_factor(weights, angles_deg, pitch=PITCH_WAVELENGTHS):
    """Sum of element m's weight times exp(j k m d sin(angle)), as equation (1) of the D-band array's Section IV."""
    weights = np.asarray(weights, dtype=complex)
    positions = 2 * math.pi * pitch * np.arange(len(weights))
    return np.exp(1j * np.outer(np.sin(np.radians(angles_deg)), positions)) @ weights


@dataclass
class Beam:
    angle: float
    level_db: float
    sidelobe_db: float


def beam(weights, pitch=PITCH_WAVELENGTHS):
    """Main-lobe angle, its level against equal phases (dB) and the highest sidelobe against it (dB)."""
    weights = np.asarray(weights, dtype=complex)
    angles = np.arange(-90, 90 + ANGLE_STEP_DEG / 2, ANGLE_STEP_DEG)
    magnitude = np.abs(array_factor(weights, angles, pitch))
    peak = int(np.argmax(magnitude))
    angle = angles[peak]
    if 0 < peak < len(angles) - 1:
        left, middle, right = magnitude[peak - 1:peak + 2]
        curvature = left - 2 * middle + right
        if curvature < 0:
            angle += 0.5 * ANGLE_STEP_DEG * (left - right) / curvature

    # the main lobe runs down to a minimum on each side
    low, high = peak, peak
    while low > 0 and magnitude[low - 1] <= magnitude[low]:
        low -= 1
    while high < len(angles) - 1 and magnitude[high + 1] <= magnitude[high]:
        high += 1
    outside = np.concatenate([magnitude[:low], magnitude[high + 1:]])
    if outside.size == 0:
        raise MeasureError("the main lobe fills every angle")
    return Beam(float(angle), 20 * math.log10(magnitude[peak] / np.abs(weights).sum()),
                20 * math.log10(outside.max() / magnitude[peak]))


def progressive(target, pitch=PITCH_WAVELENGTHS):
    """Phase (degrees) that element m needs, less a common phase, to point the main lobe at target."""
    return -360 * pitch * math.sin(math.radians(target)) * np.arange(ELEMENTS)


def circular(difference):
    return np.abs((difference + 180) % 360 - 180)


def choose(table, target):
    """(state, code) of each channel from the table: the phases nearest the progression, about the best common phase.

    The common phase is searched in 0.05-degree steps and is the one whose worst channel error is least.
    """
    gains = table.at(CODES)
    phases = np.degrees(np.angle(gains)).ravel() % 360
    order = np.argsort(phases, kind="stable")
    ring = np.concatenate([phases[order] - 360, phases[order], phases[order] + 360])
    indices = np.tile(order, 3)

    offsets = np.arange(0, 360, OFFSET_STEP_DEG)
    wanted = (offsets[:, None] + progressive(target)[None, :]) % 360
    right = np.clip(np.searchsorted(ring, wanted), 1, len(ring) - 1)
    nearer = np.where(np.abs(ring[right] - wanted) < np.abs(ring[right - 1] - wanted), right, right - 1)
    errors = np.abs(ring[nearer] - wanted)
    best = int(np.argmin(errors.max(axis=1)))
    return [divmod(int(indices[index]), len(CODES)) for index in nearer[best]]


def weights_of(table, settings, scale=1.0):
    """Channel gains at (state, code) settings, each code scaled and held at full scale."""
    return np.array([table.at([min(code * scale, FULL_SCALE)])[state, 0] for state, code in settings])


def worst(values, key=abs):
    """The value of largest key, the first of equals."""
    if not values:
        raise MeasureError("no values")
    return max(values, key=key)


def newton_peak(coupling, iterations=4):
    """Main-lobe x = k d sin(angle) of |sum w_m exp(j m x)|^2 = const + 2 Re sum_k c_k exp(j k x), from c_1's phase."""
    x = -np.angle(coupling[0])
    for _ in range(iterations):
        turn = np.exp(1j * x)
        terms = [c * turn ** (k + 1) for k, c in enumerate(coupling)]
        slope = -2 * sum((k + 1) * term.imag for k, term in enumerate(terms))
        bend = -2 * sum((k + 1) ** 2 * term.real for k, term in enumerate(terms))
        x = np.where(bend < 0, x - slope / np.where(bend < 0, bend, -1), np.nan)
    return (x + math.pi) % (2 * math.pi) - math.pi


GRID_TURNS = [np.exp(1j * (k + 1) * np.linspace(-math.pi, math.pi, 32, endpoint=False)).astype(np.complex64)
              for k in range(ELEMENTS - 1)]


def search_from(gains, groups, first):
    """Candidates of every state combination whose first channel is in state first.

    The main lobe comes from Newton on the array factor. Each state combination gives its best
    candidate at each target as (target, tier, level, states, codes), tier 0 pointing within
    0.1 degree and tier 1 within the tolerance, best the lower tier and then the higher main-lobe level.
    """
    axes = len(groups)
    group_of = {channel: number for number, group in enumerate(groups) for channel in group}
    found = []
    for rest in itertools.product(range(STATES), repeat=ELEMENTS - 1):
        states = (first, *rest)
        weights = []
        for channel, state in enumerate(states):
            shape = [1] * axes
            shape[group_of[channel]] = len(CODES)
            weights.append(gains[state].reshape(shape))
        weights = np.broadcast_arrays(*weights)
        coupling = [sum(weights[m + k] * np.conj(weights[m]) for m in range(ELEMENTS - k)) for k in range(1, ELEMENTS)]
        x = newton_peak(coupling)
        sine = x / (2 * math.pi * PITCH_WAVELENGTHS)
        valid = np.isfinite(x) & (np.abs(sine) <= 1)
        angle = np.degrees(np.arcsin(np.clip(np.nan_to_num(sine), -1, 1)))
        target = np.rint(angle)
        miss = np.abs(angle - target)
        valid &= (miss <= TOLERANCE_DEG) & (np.abs(target) <= TARGETS.max())
        if not valid.any():
            continue
        turn = np.exp(1j * np.nan_to_num(x))
        total = sum(weight * turn ** m for m, weight in enumerate(weights))
        level = (np.abs(total) / sum(np.abs(weight) for weight in weights)).ravel()

        # Newton can stop on a lesser peak, so the power at x must top a coarse grid over every angle
        power = sum(np.abs(weight) ** 2 for weight in weights)[..., None] + 2 * sum(
            (c[..., None] * GRID_TURNS[k]).real for k, c in enumerate(coupling))
        valid &= power.max(axis=-1) <= np.abs(total) ** 2 * (1 + 1e-4)
        tier = (miss > FINE_DEG).ravel().astype(int)
        places = np.flatnonzero(valid)
        if places.size == 0:
            continue
        order = places[np.lexsort((-level[places], tier[places], target.ravel()[places]))]
        targets, first_index = np.unique(target.ravel()[order], return_index=True)
        for value, index in zip(targets, first_index):
            place = order[index]
            codes = np.unravel_index(place, angle.shape)
            found.append((int(value), int(tier[place]), float(level[place]), states, tuple(int(code) for code in codes)))
    return found


def search(table, groups, jobs=1, keep=5):
    """Every state combination and shared code: the best candidates at each target, {target: [(states, codes)]}.

    Each candidate is checked with the full beam afterwards.
    """
    group_of = sorted(channel for group in groups for channel in group)
    if group_of != list(range(ELEMENTS)):
        raise MeasureError(f"groups {groups} do not hold each channel once")
    gains = table.at(CODES).astype(np.complex64)
    with ProcessPoolExecutor(jobs) as pool:
        parts = list(pool.map(search_from, [gains] * STATES, [groups] * STATES, range(STATES)))
    found = {int(target): [] for target in TARGETS}
    for part in parts:
        for target, tier, level, states, codes in part:
            found[target].append((tier, -level, states, codes))
    return {target: [(states, codes) for _, _, states, codes in sorted(items)[:keep]] for target, items in found.items()}


def settle(table, groups, candidates):
    """Per target, the first candidate whose full beam lies within the tolerance, as channel settings, else None."""
    chosen = {}
    for target, items in candidates.items():
        chosen[target] = None
        for states, codes in items:
            settings = [(states[channel], codes[number]) for channel in range(ELEMENTS)
                        for number, group in enumerate(groups) if channel in group]
            if abs(beam(weights_of(table, settings)).angle - target) <= TOLERANCE_DEG:
                chosen[target] = settings
                break
    return chosen


def spans(targets):
    """Runs of consecutive whole degrees, as text."""
    targets = sorted(targets)
    if not targets:
        return "none"
    runs, start = [], targets[0]
    for before, after in zip(targets, targets[1:] + [None]):
        if after != before + 1:
            runs.append(f"{start}" if start == before else f"{start} to {before}")
            start = after
    return ", ".join(runs)


def load(folder):
    tables = {}
    for corner in CORNERS:
        table = read(Path(folder) / f"table-{corner}.txt")
        if table.corner != corner:
            raise MeasureError(f"table-{corner}.txt holds corner {table.corner}")
        tables[corner] = table
    return tables


def ideal_sidelobes():
    """Highest sidelobe (dB) of four equal elements with the exact progression, at each target."""
    return {int(target): beam(np.exp(1j * np.radians(progressive(target)))).sidelobe_db for target in TARGETS}


def rows_of(beams, settings, ideal):
    rows = []
    for target, found in beams.items():
        rows.append(f"{target} {found.angle:.3f} {found.angle - target:.3f} {found.level_db:.3f} {found.sidelobe_db:.3f} "
                    f"{found.sidelobe_db - ideal[target]:.3f} {','.join(str(state) for state, _ in settings[target])} "
                    f"{','.join(str(code) for _, code in settings[target])}")
    return rows


HEADER = "target angle error_deg level_db sidelobe_db sidelobe_over_ideal_db states codes"
SUMMARY = "dac corner within worst_error_deg at lowest_level_db at highest_sidelobe_db at worst_over_ideal_db at"


def summary(corner, beams, ideal):
    """Targets within the tolerance, and the worst pointing error, level, sidelobe and sidelobe over the ideal's."""
    items = [(target, found) for target, found in beams.items()]
    inside = sum(abs(found.angle - target) <= TOLERANCE_DEG for target, found in items)
    error = worst([(found.angle - target, target) for target, found in items], key=lambda item: abs(item[0]))
    level = worst([(found.level_db, target) for target, found in items], key=lambda item: -item[0])
    sidelobe = worst([(found.sidelobe_db, target) for target, found in items], key=lambda item: item[0])
    excess = worst([(found.sidelobe_db - ideal[target], target) for target, found in items], key=lambda item: item[0])
    return (f"{corner} {inside} {error[0]:.2f} {error[1]} {level[0]:.2f} {level[1]} {sidelobe[0]:.2f} {sidelobe[1]} "
            f"{excess[0]:.2f} {excess[1]}")


def steer(folder, jobs=1):
    folder = Path(folder)
    tables = load(folder)
    ideal = ideal_sidelobes()
    arrangements = {"independent": None} | ARRANGEMENTS
    text = []
    for name, groups in arrangements.items():
        if groups is None:
            settings = {int(target): choose(tables["tt"], target) for target in TARGETS}
            title = "one VT per channel"
        else:
            chosen = settle(tables["tt"], groups, search(tables["tt"], groups, jobs))
            settings = {target: found for target, found in chosen.items() if found is not None}
            title = f"shared VT, channels {' and '.join('+'.join(str(c) for c in group) for group in groups)}"
        missed = sorted(set(int(target) for target in TARGETS) - set(settings))
        text += [f"{name}: {title}, settings from tt, {len(settings)} of {len(TARGETS)} targets set",
                 f"targets with no setting within {TOLERANCE_DEG} deg at tt: {spans(missed)}", SUMMARY]
        rows = []
        for dac in DACS:
            for corner in CORNERS:
                scale = 1.0 if dac == "vdd" else tables["tt"].vdd / tables[corner].vdd
                beams = {target: beam(weights_of(tables[corner], found, scale)) for target, found in settings.items()}
                rows += [f"{corner} {dac} {row}" for row in rows_of(beams, settings, ideal)]
                if beams:
                    text.append(f"{dac} " + summary(corner, beams, ideal))
        (folder / f"steer-{name}.txt").write_text("corner dac " + HEADER + "\n" + "\n".join(rows) + "\n")
        text.append("")
    (folder / "steering.txt").write_text("\n".join(text))
    print("\n".join(text))


def echo_amplitude(run, periods=2):
    """Amplitude of the summed outputs against the echo at element 0, over the run's last whole periods."""
    time = run["time"]
    start = time[-1] - periods / FREQUENCY
    total, _ = fit(time, run["sum"], FREQUENCY, start, periods)
    echo, _ = fit(time, run["echo"], FREQUENCY, start, periods)
    if echo <= 0:
        raise MeasureError("no echo in the run")
    return total / echo


def echo(folder, parameter_file):
    """Four model instances behind a plane-wave echo against the array factor of the same settings."""
    folder = Path(folder)
    table = read(folder / "table-tt.txt")
    if not Path(parameter_file).is_file():
        raise MeasureError(f"{parameter_file} is missing")
    compile_model(folder, ECHO_BENCH)
    lines = ["target arrival states codes time_domain array_factor difference agrees"]
    misses = 0
    for target, arrivals in ECHO_CASES:
        settings = choose(table, target)
        weights = weights_of(table, settings)
        arguments = []
        for channel, (state, code) in enumerate(settings):
            arguments += [f"+state{channel}={state}", f"+vt{channel}={code / FULL_SCALE * table.vdd:.6f}"]
        for arrival in arrivals:
            run = icarus(folder, Path(parameter_file).resolve(), f"echo_{target}_{arrival}",
                         [*arguments, f"+arrival={arrival}"], ECHO_BENCH)
            measured = echo_amplitude(run)
            expected = abs(array_factor(weights, [arrival])[0])
            difference = (measured - expected) / np.abs(weights).sum()
            agrees = abs(difference) <= ECHO_TOLERANCE
            misses += not agrees
            lines.append(f"{target} {arrival} {','.join(str(s) for s, _ in settings)} "
                         f"{','.join(str(c) for _, c in settings)} {measured:.5f} {expected:.5f} {difference:+.5f} "
                         f"{'yes' if agrees else 'no'}")
    lines.append(f"cases {sum(len(arrivals) for _, arrivals in ECHO_CASES)}, misses {misses}")
    (folder / "echo.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return misses


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("command", choices=("steer", "echo"))
    parser.add_argument("folder", help="folder of table-CORNER.txt, where the results go")
    parser.add_argument("--params", help="the model's parameter file at tt, for echo")
    parser.add_argument("--jobs", type=int, default=1)
    arguments = parser.parse_args()
    try:
        if arguments.command == "steer":
            steer(arguments.folder, max(1, arguments.jobs))
        elif not arguments.params:
            raise MeasureError("echo needs --params")
        elif echo(arguments.folder, arguments.params):
            sys.exit(1)
    except MeasureError as error:
        sys.exit(f"steering: {error}")


if __name__ == "__main__":
    main()
