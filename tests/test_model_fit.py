# ----------------------------------------------------------------------------
# test_model_fit.py: parameter fit of the model from plate reads
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from measure import codes
from model import paramfile, params

VREF = 1.0
UNIT = 14e-15
ARRAY = 512 * UNIT


def charge_reads(parasitic_p, parasitic_n=None, gain=(1.0, 1.0), offset=(0.0, 0.0),
                 droop=(0.0, 0.0), unit_error=None):
    """Plate reads of the steps run from charge redistribution on each side."""
    parasitic_n = parasitic_p if parasitic_n is None else parasitic_n
    groups = {side: [UNIT * 2 ** bit for bit in range(9)] for side in "pn"}
    if unit_error:
        side, bit, fraction = unit_error
        groups[side][bit] *= 1 + fraction
    total = {side: sum(groups[side]) + UNIT + extra for side, extra in (("p", parasitic_p), ("n", parasitic_n))}
    reads = []
    vcm = 0.5 * VREF
    for index, (code, pattern) in enumerate(params.CONVERSIONS):
        vd = params.code_centre(code, VREF)
        start = params.conversion_start(index)
        held = {side: vcm + g * (sign * vd / 2) + o
                for side, sign, g, o in (("p", 1, gain[0], offset[0]), ("n", -1, gain[1], offset[1]))}
        rows = []
        for read, when in enumerate(params.read_times(index)):
            moved = {"p": 0.0, "n": 0.0}
            for step, name in enumerate(pattern[:min(read, 9)]):
                moved[name[0]] += VREF * groups[name[0]][int(name[1])] / total[name[0]]
            elapsed = when - (start + 5 * params.CYCLE)
            rows.append([held[s] + d * elapsed - moved[s] for s, d in zip("pn", droop)])
        reads.append(np.array(rows))
    first, last = params.droop_times()
    final = reads[-1][-1]
    idle = np.array([final, final + np.array(droop) * (last - first)])
    return reads, idle


def fitted(reads_idle):
    values = params.fit_steps(*reads_idle, VREF)
    values["vref_v"] = VREF
    return values


def test_weights_follow_charge_sharing():
    values = fitted(charge_reads(160e-15))
    total = ARRAY + 160e-15
    for side in "pn":
        for bit in range(9):
            assert values[f"weight_{side}_mv_{bit}"] == pytest.approx(1e3 * VREF * UNIT * 2 ** bit / total, rel=1e-6)


def test_added_100ff_on_the_top_plate_moves_the_gain_by_about_1p4_percent():
    base = params.converter_gain(fitted(charge_reads(160e-15)))
    loaded = params.converter_gain(fitted(charge_reads(260e-15)))
    change = loaded / base - 1
    # 100 fF over 7.3 pF: the gain rises, by about 1.4 %
    assert change == pytest.approx(0.0137, abs=0.001)
    one_side = params.converter_gain(fitted(charge_reads(260e-15, 160e-15))) / base - 1
    assert one_side == pytest.approx(change / 2, rel=0.05)


def test_sampling_gain_offset_and_droop_are_recovered_with_sign():
    for sign in (1, -1):
        values = fitted(charge_reads(160e-15, gain=(1 + sign * 0.01, 1 - sign * 0.02),
                                     offset=(sign * 1e-3, -sign * 2e-3), droop=(sign * 20.0, -sign * 5.0)))
        assert values["sample_gain_p"] == pytest.approx(1 + sign * 0.01, abs=1e-6)
        assert values["sample_gain_n"] == pytest.approx(1 - sign * 0.02, abs=1e-6)
        assert values["sample_offset_p_mv"] == pytest.approx(sign * 1.0, abs=1e-3)
        assert values["sample_offset_n_mv"] == pytest.approx(-sign * 2.0, abs=1e-3)
        assert values["droop_p_uv_per_us"] == pytest.approx(sign * 20.0, rel=1e-6)
        assert values["droop_n_uv_per_us"] == pytest.approx(-sign * 5.0, rel=1e-6)
        # droop does not leak into the weights
        assert values["weight_p_mv_3"] == pytest.approx(1e3 * 8 * UNIT / (ARRAY + 160e-15), rel=1e-5)


def test_one_group_error_lands_on_its_own_weight():
    values = fitted(charge_reads(160e-15, unit_error=("n", 7, -1 / 128)))
    clean = fitted(charge_reads(160e-15))
    assert values["weight_n_mv_7"] / values["weight_n_mv_6"] == pytest.approx(127 / 64, rel=1e-3)
    assert values["weight_p_mv_7"] == pytest.approx(clean["weight_p_mv_7"], rel=1e-9)


def test_swapped_or_short_reads_fail():
    reads, idle = charge_reads(160e-15)
    swapped = [r[:, ::-1] for r in reads]
    with pytest.raises(ValueError):
        params.fit_steps(swapped, idle, VREF)
    with pytest.raises(ValueError):
        params.fit_steps([r[:9] for r in reads], idle, VREF)


def test_ktc_scales_with_temperature_and_capacitance():
    values = fitted(charge_reads(160e-15))
    values.update(vref_v=VREF)
    noise = params.ktc_uv(values, 27.0, "typ")
    capacitance = 256 * params.UNIT_FARAD * VREF / (1e-3 * values["weight_p_mv_8"])
    assert noise == pytest.approx(1e6 * np.sqrt(1.380649e-23 * 300.15 / capacitance), rel=1e-6)
    assert 20 < noise < 30
    assert params.ktc_uv(values, 85.0, "typ") > noise


def test_parameter_file_round_trip_and_garbage(tmp_path):
    values = paramfile.ideal()
    path = tmp_path / "params.txt"
    paramfile.write(path, values, "test")
    assert paramfile.read(path) == pytest.approx(values)
    text = path.read_text()
    for broken in (text.replace("ktc_uv", "ktc_v"), text.replace("= 1", "= one", 1),
                   "\n".join(line for line in text.splitlines() if not line.startswith("weight_p_mv_3")),
                   text + "ktc_uv = 3\n"):
        path.write_text(broken)
        with pytest.raises(ValueError):
            paramfile.read(path)
    with pytest.raises(FileNotFoundError):
        paramfile.read(tmp_path / "absent.txt")


# ---------------------------------------------------------------- dc bench comparison

def converter(inputs, gain=1.0, offset=0.0):
    positions = np.array([codes.position(vd, VREF) for vd in inputs])
    return [int(code) for code in np.clip(np.round(gain * (positions - 511.5) + 511.5 + offset), 0, 1023)]


def comparison(inputs, transistor, model_direct, model_gain=1.0, model_offset=0.0):
    from benches.dc import model_comparison
    scored = [vd for vd in inputs[1:] if not codes.over_range(vd)]
    dither = converter(codes.dithered(scored, VREF), model_gain, model_offset)
    lines = model_comparison(inputs, VREF, transistor, list(model_direct) + dither)
    return dict(line.split(" = ") for line in lines)


def test_model_error_is_the_largest_difference_over_the_sixteen():
    ideal = [700] + list(range(100, 900, 50))
    inputs = [codes.code_centre(code, VREF) for code in ideal]
    transistor = list(ideal)
    model = list(ideal)
    model[0] += 9            # the first conversion is printed, not scored
    model[3] += 2
    model[12] -= 1
    lines = comparison(inputs, transistor, model)
    assert lines["model_error_lsb"] == "2"
    assert lines["model_first_error_lsb"] == "9"
    assert lines["model_code_200"] == "202"
    # the worst is found whichever side it lies on
    model[3], model[12] = ideal[3] - 1, ideal[12] + 3
    assert comparison(inputs, transistor, model)["model_error_lsb"] == "3"
    with pytest.raises(ValueError):
        comparison(inputs, transistor, model[:16])
    with pytest.raises(ValueError):
        comparison(inputs, transistor[:16], model)


@pytest.mark.parametrize("gain, offset", [(1.002, 0.15), (0.998, -0.15), (1.0, 0.1)])
def test_model_gain_and_offset_differences_have_their_known_size(gain, offset):
    inputs = [codes.code_centre(code, VREF) for code in [700, 52, 120, 200, 252, 279, 350, 430, 509,
                                                           514, 600, 680, 745, 772, 850, 920, 972]]
    ideal = converter(inputs)
    lines = comparison(inputs, ideal, ideal, gain, offset)
    assert float(lines["model_gain_diff_pct"]) == pytest.approx(100 * abs(gain - 1), abs=0.003)
    assert float(lines["model_offset_diff_lsb"]) == pytest.approx(abs(offset), abs=0.02)
    assert float(lines["model_gain_error_pct"]) == pytest.approx(100 * (gain - 1), abs=0.003)

    # the two sides swapped: the transistors carry the error, the model is ideal
    swapped = comparison(inputs, converter(inputs, gain, offset), ideal)
    assert float(swapped["model_gain_diff_pct"]) == pytest.approx(100 * abs(gain - 1), abs=0.03)
    assert float(swapped["model_offset_diff_lsb"]) == pytest.approx(abs(offset), abs=0.15)
    assert float(swapped["model_gain_diff_pct"]) >= 0 and float(swapped["model_offset_diff_lsb"]) >= 0


def test_over_range_codes_are_compared_but_not_fitted():
    inputs = [codes.code_centre(code, VREF) for code in [700, 52, 120, 200, 252, 279, 350, 430, 509,
                                                           514, 600, 680, 745, 772, 850, 920, 972]]
    inputs = inputs[:5] + [1.05] + inputs[5:]
    transistor = converter(inputs)
    model = list(transistor)
    lines = comparison(inputs, transistor, model)
    assert lines["model_code_p1050mv"] == "1023" and lines["model_error_lsb"] == "0"
    model[5] = 1019
    assert comparison(inputs, transistor, model)["model_error_lsb"] == "4"
