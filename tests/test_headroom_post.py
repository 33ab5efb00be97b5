# ---------------------------------------------------------------------------
# test_headroom_post.py      smallest block headroom from show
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


BLOCKS = """\
     device m.xcmp.xpre_tail.msky m.xcmp.xpre_p.msky130_ m.xcmp.xtail.msky130_f
        vds                0.0400                0.5000                0.0200
      vdsat                0.0800                0.1000                0.3000

     device m.xbias.xvbn_diode.m m.xbias.xoff_vbn.msky1 m.xbias.xvbpc_switch.m
        vds                0.5000                0.9000                0.0010
      vdsat                0.1500                0.0500                0.0500

     device m.xcmp.xpre_tail.msky m.xcmp.xpre_p.msky130_
        vds                0.1200                0.3000
      vdsat                0.0700                0.1000
"""


def test_prefix_selects_the_block():
    found = headroom_post.margins(BLOCKS, "m.xcmp.xpre_")
    assert {name for name, _ in found} == {"m.xcmp.xpre_tail.msky", "m.xcmp.xpre_p.msky130_"}
    assert min(margin for _, margin in found) == pytest.approx(-0.04, abs=1e-9)


def test_worst_of_two_operating_points_in_either_order():
    first, second = BLOCKS.split("\n\n")[0], BLOCKS.split("\n\n")[2]
    for text in (first + "\n\n" + second, second + "\n\n" + first):
        found = headroom_post.margins(text, "m.xcmp.xpre_")
        tail = [margin for name, margin in found if name.startswith("m.xcmp.xpre_tail")]
        assert sorted(tail) == pytest.approx([-0.04, 0.05], abs=1e-9)


def test_skipped_devices_are_left_out():
    found = dict(headroom_post.margins(BLOCKS, "m.xbias.",
                                       ["m.xbias.xoff_", "m.xbias.xvbpc_switch"]))
    assert set(found) == {"m.xbias.xvbn_diode.m"}
    assert found["m.xbias.xvbn_diode.m"] == pytest.approx(0.35, abs=1e-9)


def test_main_takes_prefix_and_skip(tmp_path, monkeypatch, capsys):
    log = tmp_path / "run.log"
    log.write_text(BLOCKS)
    monkeypatch.setattr("sys.argv", ["headroom_post.py", str(log), "--prefix", "m.xbias.",
                                     "--skip", "m.xbias.xvbpc_switch"])
    assert headroom_post.main() == 0
    out = capsys.readouterr().out
    assert "vds_margin_devices = 2" in out
    assert "vds_margin_min_mv = 350.0000" in out


def test_main_counts_each_device_once(tmp_path, monkeypatch, capsys):
    log = tmp_path / "run.log"
    log.write_text(BLOCKS)
    monkeypatch.setattr("sys.argv", ["headroom_post.py", str(log), "--prefix", "m.xcmp.xpre_"])
    assert headroom_post.main() == 0
    out = capsys.readouterr().out
    assert "vds_margin_devices = 2" in out
    assert "vds_margin_min_mv = -40.0000" in out


@pytest.mark.parametrize("options", [
    ["--prefix", "m.xdrv."],
    ["--prefix", "m.xbias.", "--skip", "m.xcmp.xtail"],
    ["--prefix", "m.xbias.", "--skip", "m.xbias.xvbpc_switch_gate"],
], ids=["prefix absent from log", "skip outside prefix", "skip matching no device"])
def test_unmatched_option_fails(tmp_path, monkeypatch, options):
    log = tmp_path / "run.log"
    log.write_text(BLOCKS)
    monkeypatch.setattr("sys.argv", ["headroom_post.py", str(log), *options])
    assert headroom_post.main() == 1
