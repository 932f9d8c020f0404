# ----------------------------------------------------------------------------
# test_weights.py: group weights against binary
# ----------------------------------------------------------------------------
import pytest

from measure import weights


def binary(scale_p=1.953, scale_n=1.953):
    values = {}
    for bit in range(9):
        values[f"weight_p_mv_{bit}"] = scale_p * 2 ** bit
        values[f"weight_n_mv_{bit}"] = scale_n * 2 ** bit
    return values


def test_binary_steps_have_no_error_whatever_the_attenuation():
    values = binary(1.90, 1.95)
    assert weights.group_units(values, "p") == pytest.approx([2 ** bit for bit in range(9)])
    assert weights.worst_error(values)[1] == pytest.approx(0.0, abs=1e-9)


def test_one_long_group_by_hand():
    # the 4-unit group 1% long: 515.04 units of span share 511
    values = binary()
    values["weight_p_mv_2"] *= 1.01
    group, error = weights.worst_error(values)
    assert group == "p2"
    assert error == pytest.approx(4 * 1.01 * 511 / 511.04 - 4, rel=1e-6)
    assert weights.weight_errors(values)["p8"] < 0


def test_crossed_groups_read_as_64_units():
    values = binary()
    values["weight_p_mv_7"], values["weight_p_mv_6"] = values["weight_p_mv_6"], values["weight_p_mv_7"]
    group, error = weights.worst_error(values)
    assert group in ("p6", "p7")
    assert error == pytest.approx(64.0)


@pytest.mark.parametrize("worse", ["p", "n"])
def test_worst_is_taken_from_either_side(worse):
    values = binary()
    better = "n" if worse == "p" else "p"
    values[f"weight_{worse}_mv_3"] *= 1.02
    values[f"weight_{better}_mv_3"] *= 1.01
    group, error = weights.worst_error(values)
    assert group == f"{worse}3"
    assert error == pytest.approx(8 * 1.02 * 511 / (511 + 8 * 0.02) - 8, rel=1e-6)


def test_missing_or_bad_step_fails():
    values = binary()
    del values["weight_n_mv_4"]
    with pytest.raises(ValueError):
        weights.worst_error(values)
    values = binary()
    values["weight_p_mv_0"] = -1.9
    with pytest.raises(ValueError):
        weights.worst_error(values)
    values = binary()
    values["weight_p_mv_5"] = float("nan")
    with pytest.raises(ValueError):
        weights.worst_error(values)
