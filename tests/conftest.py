from pathlib import Path

import numpy as np
import pytest

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def cases():
    return CASES


@pytest.fixture
def uneven_time():
    """Time points from 0 to `stop` with steps scattered between half and one and a half `step`."""

    def make(stop, step, seed=7):
        generator = np.random.default_rng(seed)
        steps = step * generator.uniform(0.5, 1.5, int(2 * stop / step) + 10)
        time = np.concatenate([[0.0], np.cumsum(steps)])
        time = time[time < stop]
        return np.append(time, stop)

    return make
