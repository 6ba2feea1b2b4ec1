import sys

from stability import MINIMUM_POINTS, worst_crossing
from wrdata import main, read_wrdata, run_file

STATES = {"0": "loopgain_bal.txt", "p": "loopgain_pos.txt", "n": "loopgain_neg.txt"}


def measure_states(paths):
    """Loop corner and phase margin in each state, and the worst margin of the three."""
    figures = {}
    for state, path in paths.items():
        frequency, columns = read_wrdata(path, ["tre", "tim"], MINIMUM_POINTS)
        fc, pm = worst_crossing(frequency, columns["tre"] + 1j * columns["tim"])
        figures[f"fc{state}_khz"] = fc / 1e3
        figures[f"pm{state}_deg"] = pm
    figures["pm_deg"] = min(figures[f"pm{state}_deg"] for state in paths)
    return figures


def measure(folder):
    return measure_states({state: folder / name for state, name in STATES.items()})


if __name__ == "__main__":
    sys.exit(main("loopstab.py", measure, "."))
