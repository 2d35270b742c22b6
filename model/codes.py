"""Codes an ideal training would reach, for model runs made without the logic."""

import itertools

from model import figures as block_figures

TRIM_LIMIT = 31


def nearest_trim(offset_mv, step_mv):
    return max(-TRIM_LIMIT, min(TRIM_LIMIT, round(-offset_mv / step_mv)))


def ctle_word(figures, boost):
    """The DAC word that leaves the least CTLE offset, from the measured bit table."""
    return min(range(64), key=lambda word: (abs(block_figures.ctle_offset(figures, boost, word)), word))


def quadrature(figures, skew_ps):
    """Fine code and coarse cells that bring Q closest to the detector's null; coarse split kept near even."""
    def error(choice):
        fine, coarse_i = choice
        delay_i = block_figures.qbuf_delay(figures, fine, coarse_i)
        delay_q = block_figures.qbuf_delay(figures, 63 - fine, 8 - coarse_i)
        return abs(delay_q - delay_i + skew_ps - figures["detector_null_ps"])

    choices = itertools.product(range(64), range(9))
    fine, coarse_i = min(choices, key=lambda choice: (round(error(choice), 3), abs(choice[1] - 4), abs(choice[0] - 32)))
    return {"fine": fine, "coarse_i": coarse_i, "coarse_q": 8 - coarse_i}


def nearest(figures, mode, skew_ps):
    """Codes in the form the logic's harness returns them."""
    boost = block_figures.MODES[mode]
    trims = [[nearest_trim(figures["comparator_offset_mv"][k][j], figures["comparator_trim_step_mv"][k][j])
              for j in range(7)] for k in range(4)]
    detector = nearest_trim(figures["detector_comparator_offset_mv"], figures["detector_comparator_trim_step_mv"])
    return {"trims": trims, "det_trim": detector, "ctle_word": ctle_word(figures, boost), "boost": boost,
            **quadrature(figures, skew_ps)}
