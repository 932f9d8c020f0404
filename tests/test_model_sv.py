# ----------------------------------------------------------------------------
# test_model_sv.py: SystemVerilog converter model against known answers
# ----------------------------------------------------------------------------
import re
import subprocess

import numpy as np
import pytest

from model import paramfile
from model import run as model_run

LSB = 2.0 / 1024
LSB_MV = 1e3 * LSB
LSB_UV = 1e6 * LSB
CENTRES = [0, 1, 100, 300, 510, 511, 512, 513, 700, 900, 1022, 1023]


@pytest.fixture(scope="session", autouse=True)
def model_built():
    result = subprocess.run(["make", "-s", "build/model/sar_adc_run.vvp"], cwd=model_run.ROOT,
                            capture_output=True, text=True)
    if result.returncode != 0:
        pytest.fail("cannot build the model:\n" + result.stdout + result.stderr)


def centre(code: int) -> float:
    return (code - 511.5) * LSB


def params(folder, **changes) -> object:
    values = paramfile.ideal()
    for name, value in changes.items():
        assert name in values, name
        values[name] = value
    path = folder / "params.txt"
    paramfile.write(path, values, "test parameters")
    return path


def each_cm(stem: str, value: float) -> dict[str, float]:
    return {f"{stem}{label}": value for label in paramfile.CM_LABELS}


def codes_at(folder, path, codes, **options) -> np.ndarray:
    return model_run.run_model(path, folder, inputs=[centre(code) for code in codes], **options)


# ---------------------------------------------------------------- known answers

def test_ideal_codes_and_over_range(tmp_path):
    inputs = [centre(code) for code in CENTRES] + [0.1 * LSB, -0.1 * LSB, 1.2, -1.2, 1.5, -1.5]
    codes = model_run.run_model(params(tmp_path), tmp_path, inputs=inputs)
    assert list(codes) == CENTRES + [512, 511, 1023, 0, 1023, 0]


def test_sine_is_taken_at_the_sampling_instant(tmp_path):
    amplitude, frequency, count = 0.9, 100e3 * 37 / 256, 256
    codes = model_run.run_model(params(tmp_path), tmp_path, sine=(amplitude, frequency, count))
    levels = amplitude * np.sin(2 * np.pi * frequency * np.arange(count) * 16 * 625e-9) / LSB
    clear = np.abs(levels - np.round(levels)) > 1e-6
    assert clear.sum() > count - 4
    assert np.array_equal(codes[clear], np.floor(levels[clear]).astype(int) + 512)


@pytest.mark.parametrize("delay_ns", [73.0, 500.0])
def test_aperture_delay_takes_a_sine_near_nyquist_that_much_earlier(tmp_path, delay_ns):
    amplitude, frequency, count = 0.9, 100e3 * 127 / 256, 256
    instants = np.arange(count) * 16 * 625e-9
    phases = {}
    for delay in (0.0, delay_ns):
        folder = tmp_path / f"delay{delay:g}"
        folder.mkdir()
        codes = model_run.run_model(params(folder, sample_delay_ns=delay), folder, sine=(amplitude, frequency, count))
        levels = amplitude * np.sin(2 * np.pi * frequency * (instants - delay * 1e-9)) / LSB
        clear = np.abs(levels - np.round(levels)) > 1e-6
        assert clear.sum() > count - 4
        assert np.array_equal(codes[clear], np.floor(levels[clear]).astype(int) + 512)
        phases[delay] = np.angle(np.fft.rfft(codes - codes.mean())[127])
    # a later sample of the same sine would lead; the delayed one lags by 2 pi f delay
    lag = np.angle(np.exp(1j * (phases[0.0] - phases[delay_ns])))
    assert lag == pytest.approx(2 * np.pi * frequency * delay_ns * 1e-9, rel=0.05)


def test_ramp_runs_from_first_to_last_conversion(tmp_path):
    start, stop, count = -0.8 + 0.3 * LSB, 0.6 + 0.3 * LSB, 300
    codes = model_run.run_model(params(tmp_path), tmp_path, ramp=(start, stop, count))
    levels = (start + (stop - start) * np.arange(count) / (count - 1)) / LSB
    clear = np.abs(levels - np.round(levels)) > 1e-6
    assert clear.sum() > count - 4
    assert np.array_equal(codes[clear], np.floor(levels[clear]).astype(int) + 512)
    assert codes[0] == 102 and codes[-1] == 819


# ---------------------------------------------------------------- parameter file

def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(RuntimeError, match="missing"):
        model_run.run_model(tmp_path / "none.txt", tmp_path, inputs=[0.0])


@pytest.mark.parametrize("damage", ["unknown key", "not a number", "missing key", "twice", "no equals",
                                    "empty value", "not finite"])
def test_garbled_parameter_file_fails(tmp_path, damage):
    path = params(tmp_path)
    text = path.read_text()
    if damage == "unknown key":
        text += "weight_p_mv_9 = 1\n"
    elif damage == "not a number":
        text = re.sub(r"^(vref_v\s*=).*$", r"\1 1.0V", text, flags=re.M)
    elif damage == "missing key":
        text = re.sub(r"^comp_latch_uv_cm250\s*=.*\n", "", text, flags=re.M)
    elif damage == "twice":
        text += "ktc_uv = 0\n"
    elif damage == "no equals":
        text += "ktc_uv 0\n"
    elif damage == "empty value":
        text = re.sub(r"^(temp_c\s*=).*$", r"\1", text, flags=re.M)
    else:
        text = re.sub(r"^(temp_c\s*=).*$", r"\1 1e999", text, flags=re.M)
    path.write_text(text)
    with pytest.raises(ValueError):
        paramfile.read(path)
    with pytest.raises(RuntimeError, match="model run failed"):
        model_run.run_model(path, tmp_path, inputs=[0.0])


def test_model_reads_the_keys_of_paramfile(tmp_path):
    values = {key: float(index) + 0.25 for index, key in enumerate(paramfile.KEYS)}
    path = tmp_path / "keys.txt"
    paramfile.write(path, values, "every key with its own value")
    model_run.run_model(path, tmp_path, inputs=[0.0], noise=False)
    log = (tmp_path / "model.log").read_text()
    echoed = dict(re.findall(r"^sar_adc_model: (\w+)\s+= (\S+)$", log, flags=re.M))
    assert list(echoed) == list(paramfile.KEYS)
    assert all(float(echoed[key]) == values[key] for key in paramfile.KEYS)


# ---------------------------------------------------------------- run harness

def harness(tmp_path, *plusargs) -> int:
    command = ["vvp", "-n", str(model_run.VVP), f"+params={params(tmp_path)}"] + list(plusargs)
    return subprocess.run(command, cwd=tmp_path, capture_output=True, text=True).returncode


def test_harness_reads_inputs_and_refuses_bad_ones(tmp_path):
    inputs = tmp_path / "inputs.txt"
    inputs.write_text(f"# two inputs\n{centre(700)}  # a comment\n\n{centre(20)}\n")
    assert harness(tmp_path, f"+inputs={inputs}", "+out=codes.txt") == 0
    assert (tmp_path / "codes.txt").read_text().split() == ["700", "20"]

    inputs.write_text("0.1 V\n")
    assert harness(tmp_path, f"+inputs={inputs}", "+out=codes.txt") != 0
    assert harness(tmp_path, f"+inputs={tmp_path / 'none.txt'}", "+out=codes.txt") != 0
    assert harness(tmp_path, "+sine_amplitude=0.5", "+sine_hz=1e3", "+count=4") != 0
    assert harness(tmp_path, "+sine_amplitude=0.5", "+sine_hz=1e3", "+count=4", "+ramp_from=0",
                   "+ramp_to=1", "+out=codes.txt") != 0
    assert harness(tmp_path, "+ramp_from=0", "+ramp_to=1", "+out=codes.txt") != 0
    assert harness(tmp_path, "+out=codes.txt") != 0


def test_run_model_needs_one_mode_and_the_build(tmp_path, monkeypatch):
    with pytest.raises(ValueError):
        model_run.run_model(params(tmp_path), tmp_path)
    with pytest.raises(ValueError):
        model_run.run_model(params(tmp_path), tmp_path, inputs=[0.0], ramp=(0.0, 1.0, 3))
    monkeypatch.setattr(model_run, "VVP", tmp_path / "sar_adc_run.vvp")
    with pytest.raises(FileNotFoundError):
        model_run.run_model(params(tmp_path), tmp_path, inputs=[0.0])


# ---------------------------------------------------------------- comparator

@pytest.mark.parametrize("shift", [3, -3])
def test_comparator_offset_sign_and_scale(tmp_path, shift):
    path = params(tmp_path, **each_cm("comp_offset_mv_cm", shift * LSB_MV))
    inner = [code for code in CENTRES if 3 <= code <= 1020]
    codes = codes_at(tmp_path, path, inner)
    assert list(codes) == [code - shift for code in inner]


def test_comparator_offset_follows_common_mode(tmp_path):
    # MSB decision at cm 375 mV: halfway between 4 LSB at 250 mV and 0 at 500 mV
    table = each_cm("comp_offset_mv_cm", 0.0) | {"comp_offset_mv_cm250": 4 * LSB_MV}
    path = params(tmp_path, sample_offset_p_mv=-125.0, sample_offset_n_mv=-125.0, **table)
    codes = model_run.run_model(path, tmp_path, inputs=[1.5 * LSB, 2.5 * LSB])
    assert list(codes) == [511, 514]

    # MSB decision at cm 600 mV, beyond the table: held at its 500 mV value
    table = each_cm("comp_offset_mv_cm", 0.0) | {"comp_offset_mv_cm500": 3 * LSB_MV}
    path = params(tmp_path, sample_offset_p_mv=100.0, sample_offset_n_mv=100.0, **table)
    codes = model_run.run_model(path, tmp_path, inputs=[2.5 * LSB, 3.5 * LSB])
    assert list(codes) == [511, 515]


def spread(tmp_path, path, seed=1, count=600) -> float:
    codes = model_run.run_model(path, tmp_path, inputs=[centre(600)] * count, seed=seed)
    return float(np.std(codes))


def test_comparator_noise_scale(tmp_path):
    # A SAR spreads one DC input by about 0.85 sigma: 0.53 LSB for sigma 0.5 LSB
    # and 1.45 LSB for sigma 2 LSB in the same runs.
    half = LSB_UV / np.sqrt(2)
    both = params(tmp_path, **each_cm("comp_preamp_uv_cm", half), **each_cm("comp_latch_uv_cm", half))
    assert 0.7 < spread(tmp_path, both) < 1.0
    preamp = params(tmp_path, **each_cm("comp_preamp_uv_cm", LSB_UV))
    assert 0.7 < spread(tmp_path, preamp) < 1.0
    latch = params(tmp_path, **each_cm("comp_latch_uv_cm", LSB_UV))
    assert 0.7 < spread(tmp_path, latch) < 1.0

    # preamp and latch add in power: 1.41 LSB, not 2
    path = params(tmp_path, **each_cm("comp_preamp_uv_cm", LSB_UV), **each_cm("comp_latch_uv_cm", LSB_UV))
    assert 1.0 < spread(tmp_path, path) < 1.3


def test_noise_off_seed_and_repeat(tmp_path):
    path = params(tmp_path, ktc_uv=LSB_UV, **each_cm("comp_preamp_uv_cm", LSB_UV))
    assert spread(tmp_path, path, count=50) > 0.5
    quiet = model_run.run_model(path, tmp_path, inputs=[centre(600)] * 50, noise=False)
    assert np.all(quiet == 600)
    first = model_run.run_model(path, tmp_path, inputs=[centre(600)] * 50, seed=5)
    again = model_run.run_model(path, tmp_path, inputs=[centre(600)] * 50, seed=5)
    other = model_run.run_model(path, tmp_path, inputs=[centre(600)] * 50, seed=6)
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)


# ---------------------------------------------------------------- samplers

def test_ktc_noise_scale(tmp_path):
    # kT/C of each side alone: 1 LSB in the difference
    path = params(tmp_path, ktc_uv=LSB_UV / np.sqrt(2))
    assert 0.85 < spread(tmp_path, path) < 1.2


@pytest.mark.parametrize("side, sign", [("p", 1), ("n", -1)])
def test_sampler_offset_sign(tmp_path, side, sign):
    path = params(tmp_path, **{f"sample_offset_{side}_mv": 3 * LSB_MV})
    inner = [code for code in CENTRES if 3 <= code <= 1020]
    assert list(codes_at(tmp_path, path, inner)) == [code + 3 * sign for code in inner]


def test_sampler_distortion_and_gain(tmp_path):
    # hd2 of 0.5/V puts 0.125 V, 64 LSB, on both halves of the range at 0.5 V
    path = params(tmp_path, sample_hd2_per_v=0.5)
    codes = model_run.run_model(path, tmp_path, inputs=[0.5 + 0.5 * LSB, -0.5 + 0.5 * LSB, 0.5 * LSB])
    assert list(codes) == [768 + 64, 256 + 64, 512]
    # each side carries half the difference: 0.75 of it with gains 0.5 and 1
    path = params(tmp_path, sample_gain_p=0.5, sample_gain_n=1.0)
    codes = model_run.run_model(path, tmp_path, inputs=[400.5 * LSB, -400.5 * LSB])
    assert list(codes) == [512 + 300, 511 - 300]


@pytest.mark.parametrize("side, sign", [("p", 1), ("n", -1)])
def test_droop_sign(tmp_path, side, sign):
    # 2 LSB by the last decision, 5.9375 us after the sampling instant
    path = params(tmp_path, **{f"droop_{side}_uv_per_us": 2 * LSB_UV / 5.9375})
    sweep = list(range(40, 1000, 37))
    shift = codes_at(tmp_path, path, sweep) - np.array(sweep)
    assert np.all(sign * shift >= 0)
    assert 0.5 < sign * shift.mean() < 2.5


# ---------------------------------------------------------------- arrays

def test_msb_weight_error_moves_only_upper_codes(tmp_path):
    path = params(tmp_path, weight_p_mv_8=500.0 + 2 * LSB_MV)
    every = np.arange(1024)
    expected = np.where(every < 512, every, np.maximum(every - 2, 512))
    assert np.array_equal(codes_at(tmp_path, path, every), expected)


def test_missing_n_unit_moves_codes_one_mod_four(tmp_path):
    path = params(tmp_path, weight_n_mv_0=0.0)
    every = np.arange(1024)
    expected = np.where(every % 4 == 1, every - 1, every)
    assert np.array_equal(codes_at(tmp_path, path, every), expected)
