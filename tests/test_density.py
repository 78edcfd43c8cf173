import math

import numpy as np
import pytest

from hawcol import noise


def test_density_between_points_a_decade_apart_follows_the_power_law():
    # 1/f at 10 kHz and 100 kHz: at 31.6 kHz a straight line on a log-log grid reads 1/f exactly,
    # where a straight line on a linear grid would read 2.5 times too high
    frequency = np.array([1e3, 1e4, 1e5, 1e6])
    density = 1e-3 / frequency
    at = 10 ** 4.5
    assert noise.density_at(frequency, density, at) == pytest.approx(1e-3 / at, rel=1e-9, abs=0)
    assert noise.density_at(frequency, np.sqrt(1e-3 / frequency), at) == pytest.approx(math.sqrt(1e-3 / at),
                                                                                       rel=1e-9, abs=0)
