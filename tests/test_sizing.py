# ---------------------------------------------------------------------------
# test_sizing.py      gm/ID table lookup and width writer
# ---------------------------------------------------------------------------

import shutil
from pathlib import Path

import numpy as np
import pytest

from menta import sizing
from menta.sizing import SizingError, Table, width_for, rewrite_line, TableSet

CASES = Path(__file__).parent / "cases" / "sizing"

# The synthetic nfet_01v8 table follows gm/ID = 25 - 20 VGS and
# ID/W = 2 uA/um * 2^((20 - gm/ID) / 5) at l=1, w=10, |VDS|=0.9, with ID/W
# doubled at l=0.5, halved at |VDS|=0.3 and divided by 1.25 at w=2.


@pytest.fixture
def table():
    return Table(CASES / "nfet_01v8_tt.csv")


@pytest.fixture
def tables():
    return TableSet(CASES)


# ---------------------------------------------------------------------------
# Lookup
# ---------------------------------------------------------------------------

def test_width_known_answer(table):
    width, vgs, sweep = width_for(table, "nfet_01v8", 1.0, 20.0, 40e-6, 0.9)
    assert width == pytest.approx(20.0, rel=1e-6)
    assert vgs == pytest.approx(0.25, abs=1e-9)
    assert sweep == 10.0


def test_width_follows_length_and_drain_voltage(table):
    assert width_for(table, "nfet_01v8", 0.5, 20.0, 40e-6, 0.9)[0] == pytest.approx(10.0, rel=1e-6)
    assert width_for(table, "nfet_01v8", 1.0, 20.0, 40e-6, 0.3)[0] == pytest.approx(40.0, rel=1e-6)


def test_width_between_samples(table):
    width = width_for(table, "nfet_01v8", 1.0, 17.5, 40e-6, 0.9)[0]
    assert width == pytest.approx(20.0 / 2 ** 0.5, rel=1e-6)


def test_width_taken_from_sweep_in_same_bin(table):
    width, _, sweep = width_for(table, "nfet_01v8", 1.0, 20.0, 4e-6, 0.9)
    assert sweep == 2.0
    assert width == pytest.approx(2.5, rel=1e-6)


@pytest.mark.parametrize("gm_id", [30.0, 4.0])
def test_unreachable_gm_id_fails(table, gm_id):
    with pytest.raises(SizingError, match="gm/ID"):
        width_for(table, "nfet_01v8", 1.0, gm_id, 40e-6, 0.9)


def test_length_not_swept_fails(table):
    with pytest.raises(SizingError, match="l=2 was not swept"):
        width_for(table, "nfet_01v8", 2.0, 20.0, 40e-6, 0.9)


def test_width_bins_put_edges_low():
    assert sizing.width_bin(7.0, "nfet_01v8") == 5.0
    assert sizing.width_bin(7.01, "nfet_01v8") == 7.0
    assert sizing.width_bin(0.42, "nfet_01v8") == 0.42
    assert sizing.width_bin(0.6, "nfet_01v8") == 0.55
    assert sizing.width_bin(0.6, "nfet_01v8_lvt") == 0.42
    assert sizing.width_bin(1011, "pfet_01v8") is None


# ---------------------------------------------------------------------------
# Line rewrite
# ---------------------------------------------------------------------------

def test_rewrite_keeps_everything_else(tables):
    line = ("xm1 outp vb vdd vdd sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0 as=0 pd=0 ps=0 "
            "$ gm/ID 20 at 40 uA, Cin under 1 pF\r\n")
    new, change = rewrite_line(line, "x.spice:1", tables)
    assert new == ("xm1 outp vb vdd vdd sky130_fd_pr__nfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 "
                   "$ gm/ID 20 at 40 uA, Cin under 1 pF\r\n")
    assert change.old == "1" and change.new == "20"


def test_rewrite_fingers_and_copies(tables):
    # The tag gives the current of one copy
    line = "xm2 a b c d sky130_fd_pr__nfet_01v8 w=3 l=1 nf=2 m=4 mult=4 ad=1 as=1 pd=1 ps=1 $ gm/ID 20 at 40 uA, four units\n"
    new, _ = rewrite_line(line, "x.spice:2", tables)
    assert new == ("xm2 a b c d sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 m=4 mult=4 ad=2.8 as=2.8 pd=20.56 ps=20.56 "
                   "$ gm/ID 20 at 40 uA, four units\n")


def test_shared_strips_halve_junctions():
    assert sizing.junctions(20.0, 1) == pytest.approx((5.8, 40.58))
    assert sizing.junctions(20.0, 4) == pytest.approx((2.8, 21.12))


def test_untagged_lines_untouched(tables):
    for line in ["xm3 a b c d sky130_fd_pr__nfet_01v8 w=3 l=1 nf=1 ad=1 as=1 pd=1 ps=1 $ switch\n",
                 "* gm/ID 20 at 40 uA\n",
                 "xm4 a b c d sky130_fd_pr__nfet_01v8 w=3 l=1 nf=1 ad=1 as=1 pd=1 ps=1\n"]:
        assert rewrite_line(line, "x.spice:3", tables) is None


def test_finger_outside_bin_fails(tables):
    line = "xm5 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1 nf=4 ad=1 as=1 pd=1 ps=1 $ gm/ID 20 at 40 uA\n"
    with pytest.raises(SizingError, match="outside the model bin"):
        rewrite_line(line, "x.spice:5", tables)


@pytest.mark.parametrize("comment, message", [
    ("$ gm/ID twenty at 40 uA", "not 'gm/ID <value> at <current> uA'"),
    ("$ gm/ID 20 at 40 mA", "not 'gm/ID <value> at <current> uA'"),
    ("$ gm/ID 0 at 40 uA", "positive"),
])
def test_garbled_tag_fails(tables, comment, message):
    line = f"xm6 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=1 as=1 pd=1 ps=1 {comment}\n"
    with pytest.raises(SizingError, match=message):
        rewrite_line(line, "x.spice:6", tables)


def test_tagged_line_without_junctions_fails(tables):
    line = "xm7 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 $ gm/ID 20 at 40 uA\n"
    with pytest.raises(SizingError, match="no ad="):
        rewrite_line(line, "x.spice:7", tables)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

NETLIST = """\
* ---------------------------------------------------------------------------
* cell.spice      test cell
* ---------------------------------------------------------------------------
.subckt cell a b c d
xm1 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0 as=0 pd=0 ps=0 $ gm/ID 20 at 40 uA
xm2 a b c d sky130_fd_pr__nfet_01v8 w=3 l=1 nf=1 ad=1 as=1 pd=1 ps=1 $ switch
.ends
"""


def test_write_command(tmp_path, capsys):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(NETLIST)
    assert sizing.main(["write", str(netlist), "--tables", str(CASES)]) == 0
    lines = netlist.read_text().splitlines(keepends=True)
    expected = NETLIST.splitlines(keepends=True)
    assert lines[4] == "xm1 a b c d sky130_fd_pr__nfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gm/ID 20 at 40 uA\n"
    assert lines[:4] + lines[5:] == expected[:4] + expected[5:]
    assert "xm1" in capsys.readouterr().out


@pytest.mark.parametrize("model, message", [
    ("nfet_03v3_nvt", "no gm/ID table for model nfet_03v3_nvt"),
    ("pfet_01v8", "not found; run 'python3 -m menta.sizing tables'"),
])
def test_missing_table_fails(tmp_path, capsys, model, message):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(NETLIST.replace("sky130_fd_pr__nfet_01v8 w=1", f"sky130_fd_pr__{model} w=1"))
    before = netlist.read_text()
    assert sizing.main(["write", str(netlist), "--tables", str(CASES)]) == 1
    assert message in capsys.readouterr().err
    assert netlist.read_text() == before


def test_garbled_table_fails(tmp_path, capsys):
    shutil.copy(CASES / "nfet_01v8_tt.csv", tmp_path / "nfet_01v8_tt.csv")
    text = (tmp_path / "nfet_01v8_tt.csv").read_text().splitlines()
    text[5] = text[5].replace("e-06", "e-0x", 1)
    (tmp_path / "nfet_01v8_tt.csv").write_text("\n".join(text) + "\n")
    netlist = tmp_path / "cell.spice"
    netlist.write_text(NETLIST)
    assert sizing.main(["write", str(netlist), "--tables", str(tmp_path)]) == 1
    assert "not a number" in capsys.readouterr().err


def test_missing_netlist_fails(capsys):
    assert sizing.main(["write", "no/such/cell.spice", "--tables", str(CASES)]) == 1
    assert "not found" in capsys.readouterr().err


# ---------------------------------------------------------------------------
# Sweep parsing
# ---------------------------------------------------------------------------

def test_parse_sweep_pmos_magnitudes(tmp_path):
    corner = sizing.CORNERS["tt"]
    points = sizing.sweep_points("pfet_01v8_lvt", corner)
    vgs = np.array([0.5, 0.6])
    columns = [vgs]
    for k in range(len(points)):
        current = -(k + 1) * 1e-6 * np.ones(2)
        columns += [current, -20 * current, -0.1 * current, 0.2 * np.ones(2),
                    -0.4 * np.ones(2), 1e-15 * np.ones(2)]
    data = tmp_path / "sweep.txt"
    np.savetxt(data, np.column_stack(columns), header="header", comments="")
    rows = sizing.parse_sweep("pfet_01v8_lvt", "tt", data)
    length, width, vds = points[7]
    row = rows[7 * 2 + 1]
    assert row[:4] == [length, width, 0.6, vds]
    assert row[4] == pytest.approx(8e-6 / width)
    assert row[5] == pytest.approx(20.0)
    assert row[6] == pytest.approx(0.1)
    assert row[9] == pytest.approx(0.4)


def test_parse_sweep_wrong_column_count(tmp_path):
    data = tmp_path / "sweep.txt"
    np.savetxt(data, np.ones((3, 5)), header="header", comments="")
    with pytest.raises(SizingError, match="columns"):
        sizing.parse_sweep("nfet_01v8", "tt", data)
