# ----------------------------------------------------------------------------
# test_logic_bench.py: figures and failures of the logic bench
# ----------------------------------------------------------------------------
import shutil

import pytest

from benches import logic


def test_figures_read():
    text = "FAIL at 1.0 ns, power-up, cycle 3: done is 1\nfailures = 2\nunknown_outputs = 0\n"
    assert logic.read_figures(text) == {"failures": 2, "unknown_outputs": 0}


@pytest.mark.parametrize("text", [
    "failures = 0\n",
    "unknown_outputs = 0\n",
    "failures = x\nunknown_outputs = 0\n",
    "failures = -1\nunknown_outputs = 0\n",
    "failures = 0\nfailures = 1\nunknown_outputs = 0\n",
    "",
])
def test_missing_or_garbled_figures_fail(text):
    with pytest.raises(ValueError):
        logic.read_figures(text)


@pytest.fixture
def tree(tmp_path):
    for name in logic.SOURCES + (logic.PARAMS,):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(logic.ROOT / name, tmp_path / name)
    return tmp_path


def test_clean_tree_passes(tree, capsys):
    assert logic.run(tree, tree / "run") == 0
    figures = logic.read_figures(capsys.readouterr().out)
    assert figures == {"failures": 0, "unknown_outputs": 0}


def test_swapped_data_bits_are_counted(tree, capsys):
    rtl = tree / "rtl" / "sar_ctrl.sv"
    text = rtl.read_text()
    assert "data <= {dp, outp};" in text
    rtl.write_text(text.replace("data <= {dp, outp};", "data <= {outp, dp};"))
    assert logic.run(tree, tree / "run") == 0
    assert logic.read_figures(capsys.readouterr().out)["failures"] > 0


def test_broken_source_or_parameters_fail(tree):
    (tree / logic.PARAMS).unlink()
    assert logic.run(tree, tree / "run") == 1
    shutil.copy(logic.ROOT / logic.PARAMS, tree / logic.PARAMS)
    rtl = tree / "rtl" / "sar_ctrl.sv"
    rtl.write_text(rtl.read_text().replace("endmodule", ""))
    assert logic.run(tree, tree / "run") == 1
