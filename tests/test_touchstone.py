import numpy
import pytest
import skrf  # noqa: F401  a missing scikit-rf must fail here, not skip

from channel import measure, touchstone
from simulation import kit

SWEEP = "lin 81 0 8g"
TOLERANCE = 1e-9


def test_scikit_rf_is_installed():
    import importlib.metadata
    assert int(importlib.metadata.version("scikit-rf").split(".")[0]) >= 1


@pytest.fixture(scope="module")
def networks(tmp_path_factory):
    folder = tmp_path_factory.mktemp("touchstone")
    corner = kit.corners()["tt"]
    found = {}
    for name in ("long", "short"):
        network = touchstone.simulate(corner, name, folder, SWEEP)
        frequency, (s21,) = measure.simulate_s21(corner, [f"channel_{name}"], "dec 50 10meg 10g", folder,
                                                  name=f"own_{name}")
        found[name] = (network, measure.loss_at(frequency, s21, 4e9))
    return found


def checked(network, own_loss_db):
    """Problems of a channel's 4-port against passivity, reciprocity, a through pair and the project's loss."""
    problems = []
    sdd = touchstone.differential(network)
    for label, each in (("single-ended", network), ("SDD", sdd)):
        if not each.is_passive(tol=TOLERANCE):
            problems.append(f"{label} not passive")
        if not each.is_reciprocal(tol=TOLERANCE):
            problems.append(f"{label} not reciprocal")
    if network.f[0] != 0:
        problems.append("no 0 Hz point")
    if not sdd.s[0, 1, 0].real > 0.9:
        problems.append(f"SDD21 at 0 Hz is {sdd.s[0, 1, 0]:.3f}, not a through pair")
    if abs(touchstone.loss_db(sdd) - own_loss_db) > 0.05:
        problems.append(f"loss {touchstone.loss_db(sdd):.3f} dB against {own_loss_db:.3f} dB")
    return problems


@pytest.mark.parametrize("name", ["long", "short"])
def test_ladders_are_passive_reciprocal_and_keep_their_loss(networks, name):
    network, own = networks[name]
    assert own == pytest.approx({"long": 14.0, "short": 6.0}[name], abs=0.01)
    assert checked(network, own) == []


@pytest.mark.parametrize("garble", ["gain", "one_way", "swapped_pair", "half_voltage"])
def test_the_checks_catch_a_wrong_network(networks, garble):
    network, own = networks["long"]
    wrong = network.copy()
    if garble == "gain":
        wrong.s = wrong.s * 1.05
    elif garble == "one_way":
        wrong.s[:, 0, 2] *= 0.9
    elif garble == "swapped_pair":
        wrong.renumber([2, 3], [3, 2])
    else:
        wrong.s = (wrong.s + numpy.eye(4)) / 2 - numpy.eye(4)
    assert checked(wrong, own) != []


def test_an_unknown_channel_fails(tmp_path):
    with pytest.raises(kit.SimulationError):
        touchstone.simulate(kit.corners()["tt"], "nochannel", tmp_path, SWEEP)
