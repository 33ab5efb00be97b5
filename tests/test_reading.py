# ---------------------------------------------------------------------------
# test_reading.py      ETF law, its inverse and the ladder EMF
# ---------------------------------------------------------------------------

import pytest

from menta import blocks, reading
from menta.reading import ModelError


# ---------------------------------------------------------------------------
# Law and its inverse
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("celsius", [-40.0, 27.0, 125.0])
def test_temperature_inverts_etf_reading(celsius):
    assert reading.temperature(reading.etf_reading(celsius)) == pytest.approx(celsius, abs=1e-3)


def test_etf_reading_rises_with_temperature():
    assert reading.etf_reading(-40) < reading.etf_reading(27) < reading.etf_reading(125)


def test_reading_outside_law_fails():
    with pytest.raises(ModelError, match="outside"):
        reading.temperature(120.0)


# ---------------------------------------------------------------------------
# EMF of the bench ETF
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("celsius, lag, amplitude", [(27, 75.44, 80e-6), (125, 97.29, 54.6e-6)])
def test_ladder_emf_fundamental(celsius, lag, amplitude):
    found_amplitude, found_lag = blocks.emf_fundamental(reading.ladder_emf(celsius))
    assert found_lag == pytest.approx(lag, abs=0.01)
    assert found_amplitude == pytest.approx(amplitude, rel=0.01)
