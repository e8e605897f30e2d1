import importlib.util
import pathlib

import pytest

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "tools" / "coupling_table.py"
spec = importlib.util.spec_from_file_location("coupling_table", SCRIPT)
table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(table)

PAIRS = [("smp", "smn"), ("csp", "csn")]
SHARED = ["p2", "vdd", "vss"]

# a mirror-image core but for p2, which reaches smp 6 aF more than smn
NETLIST = """\
* tiny, extracted by Magic
.subckt tiny smp smn csp csn p2 vdd vss
X0 csp p2 smp vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X1 csn p2 smn vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X2 smp csp sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X3 smn csn sky130_fd_pr__cap_mim_m3_1 l=11 w=11
Cw0 p2 smp 3.6e-17
Cw1 p2 smn 3.0e-17
Cw2 csp smp 1.2e-17
Cw3 csn smn 1.2e-17
Cw4 csp smn 2.0e-18
Cw5 csn smp 2.0e-18
Cw6 smp vss 4.0e-16
Cw7 smn vss 3.95e-16
Cw8 smp vdd 1.0e-17
Cw9 vdd smp 1.0e-17
Cw10 smn vdd 2.0e-17
.ends tiny
"""


def test_parse_sums_both_orders_in_af():
    coupling, nets, floating = table.parse(NETLIST.splitlines())
    assert coupling[("smp", "vdd")] == pytest.approx(20.0)
    assert coupling[("p2", "smp")] == pytest.approx(36.0)
    assert {"smp", "smn", "csp", "csn", "p2", "vdd", "vss"} == nets
    assert floating == set()


def test_pairing_compares_each_net_with_its_mirror():
    coupling, nets, _ = table.parse(NETLIST.splitlines())
    rows = {}
    for left, right, c_left, c_right, limit in table.rows(coupling, nets, PAIRS, SHARED):
        rows[(left, right)] = (c_left, c_right, limit)
        rows[(right, left)] = (c_right, c_left, limit)
    assert len(rows) == 2 * 5
    # a half's own net against its mirror, both ways round
    assert rows[(("csn", "smn"), ("csp", "smp"))] == pytest.approx((12.0, 12.0, 10.0))
    assert rows[(("csn", "smp"), ("csp", "smn"))] == pytest.approx((2.0, 2.0, 10.0))
    # a clock against both members, at the clock's limit
    assert rows[(("p2", "smp"), ("p2", "smn"))] == pytest.approx((36.0, 30.0, 5.0))
    assert rows[(("vdd", "smp"), ("vdd", "smn"))] == pytest.approx((20.0, 20.0, 10.0))
    # the pair with itself is no comparison
    assert not any({"smp", "smn"} == {left[0], right[0]} for left, right in rows)


def test_misses_are_counted():
    coupling, nets, _ = table.parse(NETLIST.splitlines())
    lines, misses = table.format_table("tiny", table.rows(coupling, nets, PAIRS, SHARED))
    assert misses == 1
    assert [line for line in lines if line.endswith("MISS")][0].split()[:2] == ["p2", "smp"]


@pytest.mark.parametrize("line", ["Cw0 p2 smp 3.6e-17f", "L1 smp smn 1n", "+ w=2", "Cw0 p2 smp"])
def test_unread_line_fails(line):
    with pytest.raises(table.TableError):
        table.parse(NETLIST.replace("Cw0 p2 smp 3.6e-17", line).splitlines())


def test_capacitance_to_ground_node_fails():
    with pytest.raises(table.TableError):
        table.parse(["C1 smp 0 1e-15"])


def test_net_missing_from_either_side_fails():
    coupling, nets, _ = table.parse(NETLIST.splitlines())
    with pytest.raises(table.TableError, match="no mirror"):
        table.rows(coupling, nets | {"bias_p"}, PAIRS, SHARED)
    with pytest.raises(table.TableError, match="not in the netlist"):
        table.rows(coupling, nets, PAIRS + [("fbp", "fbn")], SHARED)


def test_floating_pieces_pair_by_height_and_layer():
    pairs = table.floating_pairs({"net_n48_355_93_69_m3", "net_22_6_93_69_m3"})
    assert pairs == [("net_n48_355_93_69_m3", "net_22_6_93_69_m3")]
    with pytest.raises(table.TableError):
        table.floating_pairs({"net_n48_355_93_69_m3", "net_22_6_94_81_m3"})


def test_exit_status(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(table, "CELLS", {"tiny": (PAIRS, SHARED)})
    (tmp_path / "tiny.spice").write_text(NETLIST)
    assert table.main(["--dir", str(tmp_path)]) == 1
    assert capsys.readouterr().out.splitlines()[-1] == "1 misses in 5 comparisons"
    (tmp_path / "tiny.spice").write_text(NETLIST.replace("3.6e-17", "3.2e-17"))
    assert table.main(["--dir", str(tmp_path)]) == 0
    (tmp_path / "tiny.spice").unlink()
    assert table.main(["--dir", str(tmp_path)]) == 2
