import pytest

from hawcol import timing


def test_full_scale_of_the_double_sampled_read():
    # the photocurrent integrates over T_pre + T_cds, and only T_cds of it reaches the pixel value
    assert timing.full_scale() == pytest.approx(0.5)
    assert timing.full_scale(t_pre=0.0) == pytest.approx(timing.SWING)
    assert timing.full_scale(0.44e-6, 1.0e-6) == pytest.approx(0.8 / 1.44)
