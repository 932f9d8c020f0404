# ----------------------------------------------------------------------------
# test_comp_noise.py: tests of the comparator noise weighting
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from measure import comp_noise


def white(density, points_per_decade=50):
    frequency = np.logspace(3, 11, 8 * points_per_decade + 1)
    return frequency, np.full_like(frequency, density)


def write_case(folder, label, window=(10e-9, 1e-9, 10.0, 0.4), preamp=10e-9, latch=100e-9):
    (folder / f"comp_noise_window_cm{label}.txt").write_text(" ".join(str(v) for v in window) + "\n")
    for name, density in (("pre", preamp), ("latch", latch)):
        frequency, values = white(density)
        np.savetxt(folder / f"comp_noise_{name}_cm{label}.txt", np.column_stack([frequency, values]))


# ---------------------------------------------------------------- known answers

def test_white_noise_bandwidth_is_half_over_window():
    rms = comp_noise.windowed_rms(*white(10e-9), 10e-9)
    assert rms == pytest.approx(10e-9 / np.sqrt(2 * 10e-9), rel=0.02)


def test_longer_window_lowers_noise_by_root_two():
    short = comp_noise.windowed_rms(*white(10e-9), 5e-9)
    long = comp_noise.windowed_rms(*white(10e-9), 10e-9)
    assert short / long == pytest.approx(np.sqrt(2), rel=0.02)


def test_latch_term_is_divided_by_gain(tmp_path):
    write_case(tmp_path, "0")
    result = comp_noise.evaluate(tmp_path, "0")
    assert result.preamp_uv == pytest.approx(70.71, rel=0.02)
    assert result.latch_uv == pytest.approx(223.6, rel=0.02)
    assert result.total_uv == pytest.approx(np.hypot(70.71, 223.6), rel=0.02)
    assert result.gain == pytest.approx(10.0)
    assert result.window_ns == pytest.approx(10.0)


def test_main_prints_every_common_mode(tmp_path, monkeypatch, capsys):
    for label, gain in zip(comp_noise.LABELS, (5.0, 6.0, 7.0, 8.0, 9.0)):
        write_case(tmp_path, label, window=(10e-9, 1e-9, gain, 0.4))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert comp_noise.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert sum(line.startswith("noise_uv = ") for line in lines) == 5
    assert "gain_cm62 = 6.000" in lines
    latch = [float(line.split("=")[1]) for line in lines if line.startswith("latch_uv_cm0 ")]
    assert latch == [pytest.approx(447.2, rel=0.02)]


# ---------------------------------------------------------------- bad input

def test_missing_file_raises(tmp_path):
    write_case(tmp_path, "0")
    (tmp_path / "comp_noise_latch_cm0.txt").unlink()
    with pytest.raises(OSError):
        comp_noise.evaluate(tmp_path, "0")


@pytest.mark.parametrize("text", ["1e-8 1e-9 10", "1e-8 1e-9 nan 0.4", "-1e-8 1e-9 10 0.4",
                                  "1e-8 1e-9 -10 0.4", "window 1e-9 10 0.4"])
def test_garbled_window_raises(tmp_path, text):
    path = tmp_path / "window.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        comp_noise.read_window(path)


def test_garbled_spectrum_raises(tmp_path):
    path = tmp_path / "spectrum.txt"
    path.write_text("1e3 1e-8\n1e4 nan\n" * 10)
    with pytest.raises(ValueError):
        comp_noise.read_density(path)


def test_short_spectrum_raises():
    frequency = np.logspace(3, 8, 51)
    with pytest.raises(ValueError):
        comp_noise.windowed_rms(frequency, np.full_like(frequency, 1e-8), 10e-9)


def test_missing_signoff_dir_raises(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit):
        comp_noise.main()
