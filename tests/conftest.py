import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
POST = ROOT / "bench" / "post"
CASES = Path(__file__).resolve().parent / "cases"

sys.path.insert(0, str(POST))
sys.path.insert(0, str(ROOT))


class Result:
    def __init__(self, process):
        self.status = process.returncode
        self.stdout = process.stdout
        self.stderr = process.stderr
        self.figures = {}
        for line in process.stdout.splitlines():
            name, _, value = line.partition(" = ")
            self.figures[name] = float(value)

    def failed(self):
        """A clean failure: status 1, one message, no figure."""
        return self.status == 1 and self.stdout == "" and self.stderr.strip() != "" \
            and "Traceback" not in self.stderr


def figures_of(module, *args):
    """Figures of a script's measure(), called in this process with absolute file names."""
    return dict(module.measure([str(argument) for argument in args]))


def run_script(script, *args, folder=None):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["OPENBLAS_NUM_THREADS"] = "1"
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    process = subprocess.run([sys.executable, str(POST / script), *map(str, args)], cwd=ROOT,
                             env=environment, capture_output=True, text=True, timeout=60)
    return Result(process)


def write_table(path, names, columns):
    """Writes columns in the layout of ngspice wrdata with wr_singlescale and wr_vecnames."""
    data = np.column_stack(columns)
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<15s}" for name in names) + "\n")
        for row in data:
            handle.write(" ".join(f"{value: .8e}" for value in row) + " \n")


# SYNTHETIC LOOP RUN
SUPPLY = 3.3
PERIOD = 1e-6
FIRST_RISE = 0.25e-6
RAMP = 5e-6
RAMP_END = 10e-6
FIRST_EDGE = 10  # clock cycle of edge 0, the first rising edge after RAMP_END
EDGE = 10e-9  # clock rise and fall time


def edge_time(k):
    return FIRST_RISE + (FIRST_EDGE + k) * PERIOD


def loop_wave(bits, settle_at=None, dips=()):
    """Columns of a loop run whose bit at edge k is bits[k].

    BS changes during the falling clock edge and is past its midpoint when the clock crosses
    VDD/2, so sampling on falling edges gives the next bit. settle_at maps 'sum', 'out' or 'x2'
    to the time at which that common mode steps from 60 mV off to its final level. A dip
    (column, time, distance, 'low' or 'high') pulls a column to that distance from a rail.
    """
    random = np.random.default_rng(1)
    cycles = FIRST_EDGE + len(bits)
    level = np.concatenate((random.choice([-1, 1], FIRST_EDGE), bits))

    rises = FIRST_RISE + np.arange(cycles) * PERIOD
    falls = rises + PERIOD / 2
    clock_points = np.column_stack((rises - EDGE / 2, rises + EDGE / 2, falls - EDGE / 2, falls + EDGE / 2)).ravel()
    clock_levels = np.tile([0, SUPPLY, SUPPLY, 0], cycles)
    bs_points = np.column_stack((falls - 2e-9, falls + 1e-9)).ravel()
    bs_levels = np.column_stack((level, np.roll(level, -1))).ravel() > 0

    end = rises[-1] + PERIOD / 4
    dip_points = [at + offset for _, at, _, _ in dips for offset in (-50e-9, 0, 50e-9)]
    grid = np.arange(0, end, 97e-9)
    grid += random.uniform(0, 40e-9, grid.size)
    time = np.concatenate((grid, clock_points, bs_points, dip_points, [0, RAMP]))
    time = np.unique(np.clip(time, 0, end))

    vdd = SUPPLY * np.clip(time / RAMP, 0, 1)
    wave = {
        "vdd": vdd,
        "clk": np.interp(time, clock_points, clock_levels),
        "bs": vdd * np.interp(time, bs_points, bs_levels.astype(float)),
    }
    ripple = 5e-3 * np.sin(2 * np.pi * time / 3.1e-6)
    common = {}
    for name, base in (("sum", 1.98), ("out", 1.65), ("x2", 1.65)):
        step = (settle_at or {}).get(name, 0.0)
        common[name] = base + ripple + 60e-3 * np.clip((step + 20e-9 - time) / 20e-9, 0, 1)
    x1 = 0.25 * np.sin(2 * np.pi * time / 7.3e-6)
    x2 = 0.1 * np.sin(2 * np.pi * time / 2.3e-6)
    summing = 0.2 * np.sin(2 * np.pi * time / 1.7e-6)
    wave.update(outp=common["out"] + x1 / 2, outn=common["out"] - x1 / 2,
                x2p=common["x2"] + x2 / 2, x2n=common["x2"] - x2 / 2,
                sump=common["sum"] + summing / 2, sumn=common["sum"] - summing / 2)

    for column, at, distance, side in dips:
        vee = distance + np.abs(time - at) * 3 / 50e-9
        if side == "low":
            wave[column] = np.minimum(wave[column], vee)
        else:
            wave[column] = np.maximum(wave[column], vdd - vee)
    return time, wave


def write_loop(path, bits, **options):
    time, wave = loop_wave(np.asarray(bits), **options)
    names = ["time", "vdd", "clk", "bs", "outp", "outn", "x2p", "x2n", "sump", "sumn"]
    write_table(path, names, [time] + [wave[name] for name in names[1:]])
    return path
