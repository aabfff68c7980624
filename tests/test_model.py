"""Tests of the error model."""

import numpy as np
import pytest

from virel import model
from virel.measure import MeasureError


def test_equal_units_have_no_inl():
    assert np.allclose(model.static_inl(model.levels(np.full(32, 20e-6))), 0, atol=1e-12)


def test_bow_gives_known_inl():
    # a quadratic bow of 0.5 LSB peak to peak about its best-fit line
    codes = np.arange(33)
    bow = 0.5 * ((codes - 16) ** 2 / 256 - 1 / 3)
    inl = model.static_inl(codes * 20e-6 * (1 + 0) + bow * 20e-6)
    assert inl.max() - inl.min() == pytest.approx(bow.max() - bow.min(), rel=0.02)


def test_halves_give_tent():
    currents = np.r_[np.full(16, 1.05), np.full(16, 0.95)]
    inl = model.static_inl(model.levels(currents))
    assert inl[16] > 0.35 and inl[0] < 0 and inl[32] < 0


@pytest.mark.parametrize("currents", [np.full(31, 1.0), np.r_[np.full(31, 1.0), np.nan], np.zeros(32)])
def test_garbled_currents_fail(currents):
    with pytest.raises(MeasureError):
        model.levels(currents)
