"""Phase margin and loop gain of the ota's differential loop, from the ota_loop bench."""

from loop import phase_margin, sweep
from run import main, show


def measure(folder):
    frequency, gain_db, phase_deg = sweep(folder / "ota_loop_diff.txt", "tdb", "tph")
    margin, crossing = phase_margin(frequency, gain_db, phase_deg)
    show("loop_gain_db", gain_db[0])
    show("pm_diff_deg", margin)
    show("crossover_mhz", crossing / 1e6)


if __name__ == "__main__":
    main(measure)
