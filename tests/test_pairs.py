# ----------------------------------------------------------------------------
# test_pairs.py: matched-pair capacitance from an extracted netlist
# ----------------------------------------------------------------------------
import pytest

from measure import pairs

NETLIST = """* cell, extracted by Magic
.subckt cell inp inn vss
X0 din inp tail vdd sg13_lv_pmos w=3u l=1u
X1 din vss cap_cmim l=5.7u w=5.7u
C0 inp vss 2e-15
C1 inn vss 3.5e-15
C2 inp inn 0.5f
C3 din dip 1.0e-15
C4 din vss 4e-15
C5 dip vss 2.5e-15
C6 vss vss 9e-15
.ends
.subckt other a b
C0 a b 1e-12
.ends
"""


def rows(pair_list):
    return pairs.pair_table(pairs.capacitors(NETLIST, "cell"), pair_list)


def test_known_totals_and_difference():
    first, second = rows([("inp", "inn"), ("din", "dip")])
    assert first["first_ff"] == pytest.approx(2.5) and first["second_ff"] == pytest.approx(4.0)
    assert first["difference_ff"] == pytest.approx(-1.5) and first["coupling_ff"] == pytest.approx(0.5)
    assert second["first_ff"] == pytest.approx(5.0) and second["second_ff"] == pytest.approx(3.5)
    assert second["difference_ff"] == pytest.approx(1.5)


def test_order_of_a_pair_flips_only_the_sign():
    forward, backward = rows([("inp", "inn"), ("inn", "inp")])
    assert forward["difference_ff"] == pytest.approx(-backward["difference_ff"])
    assert forward["coupling_ff"] == pytest.approx(backward["coupling_ff"])


def test_other_subcircuits_and_devices_are_left_out():
    elements = pairs.capacitors(NETLIST, "cell")
    assert len(elements) == 7
    assert all(value < 1e-13 for _, _, value in elements)


def test_units():
    assert pairs.farads("1.5f") == pytest.approx(1.5e-15)
    assert pairs.farads("300a") == pytest.approx(3e-16)
    assert pairs.farads("2e-15") == pytest.approx(2e-15)
    for text in ("abc", "1.5q", ""):
        with pytest.raises(ValueError):
            pairs.farads(text)


def test_missing_or_garbled_input_fails():
    with pytest.raises(ValueError):
        rows([("inp", "outp")])
    with pytest.raises(ValueError):
        pairs.capacitors(NETLIST, "nocell")
    with pytest.raises(ValueError):
        pairs.capacitors(NETLIST.replace("C4 din vss 4e-15", "C4 din vss four"), "cell")
    with pytest.raises(ValueError):
        pairs.capacitors(".subckt cell a b\nR0 a b 1k\n.ends\n", "cell")


def test_command_line(tmp_path, capsys):
    path = tmp_path / "cell.spice"
    path.write_text(NETLIST)
    assert pairs.main([str(path), "inp/inn"]) == 0
    out = capsys.readouterr().out
    assert "inp/inn" in out and "-1.500" in out
    with pytest.raises(SystemExit):
        pairs.main([str(path), "inp-inn"])
    with pytest.raises(FileNotFoundError):
        pairs.main([str(tmp_path / "none.spice"), "inp/inn"])
