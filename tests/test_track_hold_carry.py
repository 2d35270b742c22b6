import numpy
import pytest

from benches.blocks import track_hold
from benches.lane_measure import MeasurementError

VDD = 0.7
STEP = 1e-12
FIRST_FALL = 480e-12
WINDOW = 217e-12
PERIODS = 5
KICK_TIME = FIRST_FALL + 2 * 500e-12 + 120e-12
AFFECTED_AFTER = FIRST_FALL + 3 * 500e-12 - WINDOW - 62.5e-12
FIRING = 20e-12


def clock(k, window=WINDOW):
    """Slice k's switch clock, high while tracking and falling at its sample every 500 ps, and its
    comparator clock, which rises 20 ps after the sample and falls as tracking starts again."""
    time = numpy.arange(0.0, FIRST_FALL + PERIODS * 500e-12, STEP)
    phase = (time - FIRST_FALL - k * 125e-12) % 500e-12
    switch = numpy.where(phase >= 500e-12 - window, VDD, 0.0)
    firing = numpy.where((phase >= FIRING) & (phase < 500e-12 - window), VDD, 0.0)
    return time, switch, firing


def held_waves(shares, kick, droop=0.004, base=(-0.008, 0.012, 0.003, -0.02)):
    """Held differentials in which the kick on slice 0 reaches each slice's next sample by its share.

    Each hold phase droops by the same amount, the comparators pull the held value 5 % towards zero
    10 ps after they start to fire, and slice 0 takes the kick during its hold after KICK_TIME.
    """
    switches, firings, helds = [], [], []
    for k in range(4):
        time, switch, firing = clock(k)
        sample = FIRST_FALL + k * 125e-12
        held = numpy.full_like(time, base[k])
        while sample < time[-1]:
            reopen = sample + 500e-12 - WINDOW
            hold = (time >= sample) & (time < reopen)
            value = base[k]
            if sample > AFFECTED_AFTER:
                value += shares[k] * kick
            held[hold] = value + droop * (time[hold] - sample) / (reopen - sample)
            held[hold & (time > sample + FIRING + 10e-12)] *= 0.95
            if k == 0 and sample < KICK_TIME < reopen:
                held[hold & (time > KICK_TIME)] += kick
            sample += 500e-12
        switches.append(switch)
        firings.append(firing)
        helds.append(held)
    return time, switches, firings, helds


def test_known_shares_and_kick():
    shares = [0.05, 0.001, 0.0, 0.014]
    time, clocks, firings, helds = held_waves(shares, 0.24)
    found, kick = track_hold.carry_shares(time, clocks, firings, helds, VDD, KICK_TIME)
    assert kick == pytest.approx(0.24, rel=1e-3)
    assert found == pytest.approx(shares, abs=2e-4)


def test_a_negative_kick_gives_the_same_shares():
    shares = [0.02, 0.0, 0.003, 0.03]
    time, clocks, firings, helds = held_waves(shares, -0.2)
    found, kick = track_hold.carry_shares(time, clocks, firings, helds, VDD, KICK_TIME)
    assert kick == pytest.approx(-0.2, rel=1e-3)
    assert found == pytest.approx(shares, abs=2e-4)


def test_inverted_clocks_do_not_give_the_shares():
    shares = [0.05, 0.001, 0.0, 0.014]
    time, clocks, firings, helds = held_waves(shares, 0.24)
    inverted = [VDD - wave for wave in clocks]
    try:
        found, _ = track_hold.carry_shares(time, inverted, firings, helds, VDD, KICK_TIME)
    except MeasurementError:
        return
    assert found != pytest.approx(shares, abs=2e-3)


def test_no_kick_fails():
    time, clocks, firings, helds = held_waves([0.05, 0.0, 0.0, 0.01], 0.0)
    with pytest.raises(MeasurementError):
        track_hold.carry_shares(time, clocks, firings, helds, VDD, KICK_TIME)


def test_kick_before_two_samples_fails():
    time, clocks, firings, helds = held_waves([0.05, 0.0, 0.0, 0.01], 0.24)
    with pytest.raises(MeasurementError):
        track_hold.carry_shares(time, clocks, firings, helds, VDD, FIRST_FALL + 100e-12)


def test_garbled_waveform_fails():
    time, clocks, firings, helds = held_waves([0.05, 0.0, 0.0, 0.01], 0.24)
    helds[2] = helds[2].copy()
    helds[2][100] = numpy.nan
    with pytest.raises(MeasurementError):
        track_hold.carry_shares(time, clocks, firings, helds, VDD, KICK_TIME)


def test_carry_deck_ends_after_the_last_sample_the_shares_read(tmp_path):
    from simulation import kit
    context = kit.Context(kit.Corner("tt", "tt", 0.7, 25.0, ()), "* header\n", kit.cell_netlist(), tmp_path, False)
    tran = next(line for line in track_hold.carry_deck(context).splitlines() if line.startswith(".tran"))
    stop = float(tran.split()[2])
    assert stop == pytest.approx(track_hold.CARRY_FIRST_FALL + 4 * 500e-12, rel=1e-3)
    # slice 1 samples last after slice 0 tracks again, and its comparators fire within 100 ps
    last = track_hold.CARRY_FIRST_FALL + 125e-12 + 3 * 500e-12
    assert stop > last + 100e-12 + 150e-12


def test_carry_shares_from_a_run_of_four_periods():
    time, clocks, firings, helds = held_waves([0.05, 0.0, 0.0, 0.01], 0.24)
    end = time < FIRST_FALL + 4 * 500e-12
    shares, kick = track_hold.carry_shares(time[end], [wave[end] for wave in clocks], [wave[end] for wave in firings],
                                           [wave[end] for wave in helds], VDD, KICK_TIME)
    assert shares == pytest.approx([0.05, 0.0, 0.0, 0.01], abs=2e-3)


def test_carry_deck_kicks_slice_zero_between_its_samples(tmp_path):
    from simulation import kit
    context = kit.Context(kit.Corner("tt", "tt", 0.7, 25.0, ()), "* header\n", kit.cell_netlist(), tmp_path, False)
    deck = track_hold.carry_deck(context)
    kick = next(line for line in deck.splitlines() if line.startswith("Ikick"))
    assert kick.split()[1:3] == ["hn0", "hp0"]
    start = float(kick.split("PULSE(")[1].split()[2])
    assert FIRST_FALL < start - 2 * 500e-12 < FIRST_FALL + 250e-12
    assert sum(1 for line in deck.splitlines() if line.startswith("alter ")) > 0
    assert all(f"xth{k} CTP CTN hp{k} hn{k} ck{k} ckb{k}" in deck for k in range(4))
    written = next(line for line in deck.splitlines() if line.startswith("wrdata"))
    assert all(f"v(ckcmp{k})" in written and f"v(hp{k})" in written for k in range(4))
