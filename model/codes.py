"""Codes an ideal training would reach, for model runs made without the logic."""

import itertools

from model import figures as block_figures
from model import link

TRIM_LIMIT = 31


def nearest_trim(offset_mv, step_mv):
    return max(-TRIM_LIMIT, min(TRIM_LIMIT, round(-offset_mv / step_mv)))


def ctle_word(figures, boost):
    """The DAC word that leaves the least CTLE offset, from the measured bit table."""
    return min(range(64), key=lambda word: (abs(block_figures.ctle_offset(figures, boost, word)), word))


def duty(figures):
    """Duty codes that bring each I-to-Ib and Q-to-Qb spacing closest to its pair's null, from 32 on a tie."""
    found = {}
    for pair in block_figures.PAIRS:
        def error(code):
            codes = {"duty_i": 32, "duty_q": 32, f"duty_{pair}": code}
            instants = link.clock_instants_ps(figures, 32, 4, 4, **codes)
            return abs(link.pair_errors_ps(instants)[pair] - figures["duty_null_ps"][pair])

        found[f"duty_{pair}"] = min(range(block_figures.DUTY_CODES), key=lambda code: (round(error(code), 3),
                                                                                         abs(code - 32)))
    return found


def quadrature(figures, skew_ps, duty_i=32, duty_q=32):
    """Fine code and coarse cells that bring the fine pair closest to its null; coarse split kept near even."""
    def error(choice):
        fine, coarse_i = choice
        instants = link.clock_instants_ps(figures, fine, coarse_i, 8 - coarse_i, duty_i, duty_q, skew_ps)
        return abs(link.pair_errors_ps(instants)["fine"] - figures["detector_null_ps"])

    choices = itertools.product(range(64), range(9))
    fine, coarse_i = min(choices, key=lambda choice: (round(error(choice), 3), abs(choice[1] - 4), abs(choice[0] - 32)))
    return {"fine": fine, "coarse_i": coarse_i, "coarse_q": 8 - coarse_i}


def nearest(figures, mode, skew_ps):
    """Codes in the form the logic's harness returns them."""
    boost = block_figures.MODES[mode]
    trims = [[nearest_trim(figures["comparator_offset_mv"][k][j], figures["comparator_trim_step_mv"][k][j])
              for j in range(7)] for k in range(4)]
    detector = nearest_trim(figures["detector_comparator_offset_mv"], figures["detector_comparator_trim_step_mv"])
    pairs = [nearest_trim(figures["duty_comparator_offset_mv"][pair], figures["duty_comparator_trim_step_mv"][pair])
             for pair in block_figures.PAIRS]
    duties = duty(figures)
    return {"trims": trims, "det_trim": detector, "det_trims": [detector, *pairs], "ctle_word": ctle_word(figures, boost),
            "boost": boost, **duties, **quadrature(figures, skew_ps, duties["duty_i"], duties["duty_q"])}
