# ---------------------------------------------------------------------------
# test_loop_bench.py      loop command bench outside the simulator
# ---------------------------------------------------------------------------

import pytest

from menta import loop_bench
from menta.model import ModelError

LOG = """Total analysis time (seconds) = 812.3
power_mw = 2.841234e-01
heater_mw = 1.002710e+00
"""


def test_power_figures_read_as_printed():
    assert loop_bench.power_figures(LOG) == [("power_mw", "0.284123"), ("heater_mw", "1.00271")]


def test_power_figures_keep_their_names_apart():
    swapped = LOG.replace("power_mw", "other").replace("heater_mw", "power_mw").replace("other", "heater_mw")
    assert loop_bench.power_figures(swapped) == [("power_mw", "1.00271"), ("heater_mw", "0.284123")]


@pytest.mark.parametrize("text, missing", [
    (LOG.replace("power_mw = 2.841234e-01\n", ""), "power_mw"),
    (LOG.replace("1.002710e+00", "nan"), "heater_mw"),
    (LOG.replace("2.841234e-01", "x"), "power_mw"),
    ("", "power_mw, heater_mw"),
])
def test_power_figures_missing_or_garbled_fail(text, missing):
    with pytest.raises(ModelError, match=f"printed no {missing}"):
        loop_bench.power_figures(text)


def test_bench_outside_signoff_fails(capsys, monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert loop_bench.main() == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
