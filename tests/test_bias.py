import pytest

from benches.blocks import bias

LOG = """Index   v-sweep         total           resistor
0\t6.65e-01\t2.0e-05\t1.6e-05\t
1\t7.00e-01\t2.2e-05\t1.8e-05\t
2\t7.35e-01\t2.4e-05\t1.9e-05\t
"""


def test_parse_reads_three_points_in_order():
    assert bias.parse(LOG) == [(2.0e-05, 1.6e-05), (2.2e-05, 1.8e-05), (2.4e-05, 1.9e-05)]


def test_sensitivity_known_answer():
    share, per_percent = bias.sensitivity([(2.0e-05, 0.0), (2.2e-05, 1.8e-05), (2.4e-05, 0.0)])
    assert share == pytest.approx(1.8 / 2.2)
    # 4 uA over 22 uA for 10 % of supply
    assert per_percent == pytest.approx(0.4 / 2.2 / 0.1)


def test_sensitivity_sign_follows_the_supply():
    _, rising = bias.sensitivity([(1.0, 0.5), (2.0, 1.0), (3.0, 0.0)])
    _, falling = bias.sensitivity([(3.0, 0.5), (2.0, 1.0), (1.0, 0.0)])
    assert rising == pytest.approx(10.0) and falling == pytest.approx(-10.0)


def test_missing_point_fails():
    with pytest.raises(bias.MeasurementError):
        bias.parse("\n".join(LOG.splitlines()[:3]))


def test_garbled_row_fails():
    with pytest.raises(bias.MeasurementError):
        bias.parse(LOG.replace("2.2e-05", "nan(x)"))


def test_dead_bias_fails():
    with pytest.raises(bias.MeasurementError):
        bias.sensitivity([(0.0, 0.0), (0.0, 0.0), (0.0, 0.0)])
