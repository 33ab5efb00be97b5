# ---------------------------------------------------------------------------
# test_headroom_post.py      smallest transconductor headroom from show
# ---------------------------------------------------------------------------

import pytest

from menta import headroom_post

SHOW = """\
 BSIM4v5: Berkeley Short Channel IGFET Model-4
     device m.xgm.x0.msky130_fd_p m.xgm.x1.msky130_fd_p m.xcmfb.xreset.msky13
      model xgm.x0:pshort_model xgm.x1:plowvt_model xcmfb.xreset:nlowvt_m
        vds               -0.4000               -0.3000                0.0100
      vdsat               -0.1000               -0.2500                0.2000

 BSIM4v5: Berkeley Short Channel IGFET Model-4
     device m.xgm.x2.msky130_fd_n m.xgm.x3.msky130_fd_n
      model xgm.x2:nshort_model xgm.x3:nshort_model
        vds                0.6000           1.0e-12
      vdsat                0.2000            0.3000
"""


def test_smallest_margin_known_answer():
    found = dict(headroom_post.margins(SHOW))
    assert set(found) == {"m.xgm.x0.msky130_fd_p", "m.xgm.x1.msky130_fd_p",
                          "m.xgm.x2.msky130_fd_n"}
    assert min(found.values()) == pytest.approx(0.05, abs=1e-9)
    assert found["m.xgm.x0.msky130_fd_p"] == pytest.approx(0.3, abs=1e-9)


def test_smallest_margin_in_either_order():
    swapped = SHOW.replace("-0.4000               -0.3000", "-0.3000               -0.4000")
    swapped = swapped.replace("-0.1000               -0.2500", "-0.2500               -0.1000")
    found = dict(headroom_post.margins(swapped))
    assert found["m.xgm.x0.msky130_fd_p"] == pytest.approx(0.05, abs=1e-9)
    assert found["m.xgm.x1.msky130_fd_p"] == pytest.approx(0.3, abs=1e-9)


def test_shorted_devices_are_left_out():
    assert "m.xgm.x3.msky130_fd_n" not in dict(headroom_post.margins(SHOW))


def test_unequal_columns_fail():
    garbled = SHOW.replace("-0.2500                0.2000", "-0.2500")
    with pytest.raises(ValueError):
        headroom_post.margins(garbled)


def test_missing_show_output_fails(tmp_path, monkeypatch, capsys):
    log = tmp_path / "run.log"
    log.write_text("op done\n")
    monkeypatch.setattr("sys.argv", ["headroom_post.py", str(log)])
    assert headroom_post.main() == 1


def test_main_prints_millivolts(tmp_path, monkeypatch, capsys):
    log = tmp_path / "run.log"
    log.write_text(SHOW)
    monkeypatch.setattr("sys.argv", ["headroom_post.py", str(log)])
    assert headroom_post.main() == 0
    assert "vds_margin_min_mv = 50.0000" in capsys.readouterr().out
