"""Shared helpers of the measurement tests: synthetic records written as ngspice's wrdata does."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))


def uneven_time(t_end, step=10e-12, seed=7):
    """A transient's time points: steps between 40% and 100% of the maximum step."""
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.4, 1.0, int(t_end / step / 0.5) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= t_end + step]


def write_record(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as out:
        out.write(" ".join(names) + "\n")
        np.savetxt(out, data, fmt="%.12e")
    return path


@pytest.fixture
def record(tmp_path):
    def make(name, columns):
        return write_record(tmp_path / name, columns)

    return make
