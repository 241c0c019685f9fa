# ======================================================================
# conftest.py  Shared writers of synthetic bench outputs
# ======================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

CASES = ROOT / "tests" / "cases"


def uneven_time(stop, steps, seed=1):
    """Time points from 0 to stop with steps of 0.2 to 1.8 times the mean."""
    generator = np.random.default_rng(seed)
    widths = generator.uniform(0.2, 1.8, steps)
    return np.concatenate(([0.0], np.cumsum(widths) / widths.sum() * stop))


def write_wave(path, columns):
    """Write columns (name to array, scale first) as wrdata does."""
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    lines += [" " + "".join(f"{value: .8e} " for value in row) for row in table]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def write_flat(path, stop, points, **levels):
    """Write columns that hold one level each from time 0 to stop."""
    time = np.linspace(0, stop, points)
    return write_wave(path, {"time": time, **{name: np.full(time.size, level)
                                              for name, level in levels.items()}})


def write_points(path, points):
    Path(path).write_text("".join(f"{name} {value!r}\n" for name, value in points.items()))
    return Path(path)


@pytest.fixture
def cases():
    return CASES


@pytest.fixture(autouse=True)
def no_signoff_dir(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
