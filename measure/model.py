"""The real-number model against the transistors: each state's phase and gain at mid VT and the quarter points."""

import math
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from phase import MeasureError, read_table, relative_phase, tagged_lines, wrap
from run import main, show

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import params  # noqa: E402

FREQUENCY = 5e6
STATES = 8

# shares of the lattice's phase range from VT = 0, mid VT first, and the names of their figures
SHARES = {0.5: "", 0.25: "_quarter", 0.75: "_three_quarter"}
SHARE_LOOP = "foreach share 0.5 0.25 0.75"

# VT step of benches/model_vt_step_tb.sv, and the phase band that counts as settled
STEP_TIME_S = 2.00025e-6
SETTLE_BAND_DEG = 2.0
FIT_STRIDE_S = 10e-9
SETTLED_SPAN_S = 1e-6


def channel(log):
    """Each share's VT and each state's (phase, gain) there, from the channel's AC run."""
    tunings = tagged_lines(log, "tuning", 2)
    if [share for share, _ in tunings] != list(SHARES):
        raise MeasureError(f"{log}: the tuning points are not the shares {list(SHARES)}")
    rows = tagged_lines(log, "state", 4)
    found = {}
    for share, tuning in tunings:
        states = [row[1:] for row in rows if row[0] == share]
        if [int(state) for state, _, _ in states] != list(range(STATES)):
            raise MeasureError(f"{log}: the states at share {share} are not 0 to {STATES - 1}")
        found[share] = (tuning, [(phase, gain) for _, phase, gain in states])
    if len(rows) != STATES * len(SHARES):
        raise MeasureError(f"{log}: {len(rows)} state lines where {STATES * len(SHARES)} were expected")
    return found


def channel_runs(folder, header, netlist):
    """The channel's AC run, one ngspice run for each share side by side, their logs joined in share order."""
    def one(item):
        share, suffix = item
        return params.simulate("channel", folder, header, netlist, run=f"channel{suffix or '_mid'}",
                               lines={SHARE_LOOP: f"foreach share {share}"})

    with ThreadPoolExecutor(len(SHARES)) as pool:
        logs = list(pool.map(one, SHARES.items()))
    joined = folder / "channel.log"
    joined.write_text("".join(log.read_text(errors="replace") for log in logs))
    return joined


def model_states(table):
    """Each state's (phase, gain) from the model's last cycle of every state, fitted against the echo."""
    found = []
    for state in range(STATES):
        rows = table["state"] == state
        if not rows.any():
            raise MeasureError(f"the model wrote no cycle of state {state}")
        time, output, echo = table["time"][rows], table["out"][rows], table["src"][rows]
        phase = relative_phase(time, output, echo, FREQUENCY, time[0])
        gain = 20 * math.log10(np.ptp(output) / np.ptp(echo))
        found.append((phase, gain))
    if set(np.unique(table["state"])) != set(range(STATES)):
        raise MeasureError("the model wrote a state outside 0 to 7")
    return found


def worst_error(model, transistors):
    """Largest phase distance between the model and the transistors over the states."""
    if len(model) != len(transistors) or not model:
        raise MeasureError(f"{len(model)} model states against {len(transistors)} transistor states")
    return max(abs(wrap(mine - theirs)) for mine, theirs in zip(model, transistors))


def worst_gain_error(model, transistors):
    """Largest gain difference in dB between the model and the transistors over the states."""
    if len(model) != len(transistors) or not model:
        raise MeasureError(f"{len(model)} model states against {len(transistors)} transistor states")
    return max(abs(mine - theirs) for mine, theirs in zip(model, transistors))


def settle_time(table, step_time=STEP_TIME_S, band=SETTLE_BAND_DEG):
    """Time from a VT step until the output phase stays within band of its final value.

    The phase is fitted over one 5 MHz cycle every 10 ns and placed at the middle of its cycle; the
    final value is the last cycle's, and the run must stay settled for a microsecond before it ends.
    """
    time, output, echo = table["time"], table["out"], table["src"]
    period = 1 / FREQUENCY
    starts = np.arange(step_time, time[-1] - period, FIT_STRIDE_S)
    if len(starts) < 2:
        raise MeasureError("the run ends before a cycle after the VT step")
    phases = [relative_phase(time, output, echo, FREQUENCY, start) for start in starts]
    outside = [index for index, phase in enumerate(phases) if abs(wrap(phase - phases[-1])) > band]
    settled = starts[outside[-1] + 1] if outside else starts[0]
    if starts[-1] - settled < SETTLED_SPAN_S:
        raise MeasureError(f"the phase settles {settled - step_time:.3g} s after the VT step, too near the run's end")
    return settled + period / 2 - step_time


def compile_model(folder, bench="model_phase_tb"):
    build = subprocess.run(["iverilog", "-g2012", "-o", str(folder / f"{bench}.vvp"), str(ROOT / "model" / "rotator.sv"),
                            str(ROOT / "rtl" / "sequencer.sv"), str(ROOT / "benches" / f"{bench}.sv")],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise MeasureError(f"iverilog: {build.stderr.strip()}")


def icarus(folder, parameter_file, name, arguments, bench="model_phase_tb"):
    output = folder / f"{name}.txt"
    run = subprocess.run(["vvp", "-n", str(folder / f"{bench}.vvp"), f"+params={parameter_file}", *arguments,
                          f"+out={output}"], capture_output=True, text=True)
    (folder / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "FATAL" in run.stdout + run.stderr:
        raise MeasureError(f"the model run failed, see {folder / f'{name}.log'}")
    return read_table(output)


def measure(folder):
    header, netlist = params.corner_files()
    parameter_file = folder / "rotator.params"

    # the channel's runs need no parameter, so they go beside the block runs
    with ThreadPoolExecutor(1) as pool:
        channel_log = pool.submit(channel_runs, folder, header, netlist)
        values, table = params.parameters(folder, header, netlist)
        params.write(parameter_file, values, table, params.corner_name())
        compile_model(folder)
        compile_model(folder, "model_vt_step_tb")
        transistors = channel(channel_log.result())

    # every model run side by side, the table's last point being VDD
    vt_mid, supply = transistors[0.5][0], table[-1][0]
    runs = [(f"model{suffix}", [f"+vt={transistors[share][0]:.6f}"], "model_phase_tb") for share, suffix in SHARES.items()]
    runs += [(name, [f"+from={low:.6f}", f"+to={high:.6f}"], "model_vt_step_tb")
             for name, low, high in (("settle_zero_to_mid_us", 0.0, vt_mid), ("settle_mid_to_vdd_us", vt_mid, supply))]
    with ThreadPoolExecutor(len(runs)) as pool:
        results = dict(zip([name for name, _, _ in runs],
                           pool.map(lambda run: icarus(folder, parameter_file, *run), runs)))

    lines = ["share vt state channel_deg model_deg channel_db model_db"]
    figures = {}
    for share, suffix in SHARES.items():
        tuning, theirs = transistors[share]
        mine = model_states(results[f"model{suffix}"])
        lines += [f"{share} {tuning:.5f} {state} {their[0]:.4f} {my[0]:.4f} {their[1]:.4f} {my[1]:.4f}"
                  for state, (their, my) in enumerate(zip(theirs, mine))]
        figures[f"vt{suffix or '_mid'}"] = tuning
        figures[f"phase_error{suffix}_deg"] = worst_error([phase for phase, _ in mine], [phase for phase, _ in theirs])
        figures[f"gain_error{suffix}_db"] = worst_gain_error([gain for _, gain in mine], [gain for _, gain in theirs])
    (folder / "comparison.txt").write_text("\n".join(lines) + "\n")

    # the model's own settling after VT steps in state 1000
    for name in ("settle_zero_to_mid_us", "settle_mid_to_vdd_us"):
        figures[name] = settle_time(results[name]) * 1e6
    figures["gate_lag_mid_us"] = float(np.interp(vt_mid, [row[0] for row in table], [row[-1] for row in table])) * 1e6

    for name in ("vt_mid", "phase_error_deg", "gain_error_db", "vt_quarter", "phase_error_quarter_deg",
                 "gain_error_quarter_db", "vt_three_quarter", "phase_error_three_quarter_deg",
                 "gain_error_three_quarter_db", "gate_lag_mid_us", "settle_zero_to_mid_us", "settle_mid_to_vdd_us"):
        show(name, figures[name])


if __name__ == "__main__":
    main(measure)
