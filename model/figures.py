"""Block figures of one corner, as the model and the logic's testbench read them."""

import json
import math
from pathlib import Path

from model import pulse

SLICES = 4
COMPARATORS = 7
FINE_CODES = 64
COARSE_CELLS = 8
DAC_BITS = 5
MODES = {"long": "high", "short": "low"}
BOOSTS = ("high", "low")
BUFFERS = ("i", "q")
DUTY_KEYS = ("duty_gain_mv_per_ps", "duty_null_ps", "qbuf_duty_ps", "duty_comparator_offset_mv")


class FiguresError(ValueError):
    pass


def _number(value, key):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FiguresError(f"{key}: expected a finite number, got {value!r}")
    return float(value)


def _vector(value, key, length=None, least=1):
    if not isinstance(value, list):
        raise FiguresError(f"{key}: expected a list, got {type(value).__name__}")
    if length is not None and len(value) != length:
        raise FiguresError(f"{key}: expected {length} values, got {len(value)}")
    if len(value) < least:
        raise FiguresError(f"{key}: expected at least {least} values, got {len(value)}")
    return [_number(item, f"{key}[{index}]") for index, item in enumerate(value)]


def _matrix(value, key):
    if not isinstance(value, list) or len(value) != SLICES:
        raise FiguresError(f"{key}: expected {SLICES} rows of {COMPARATORS}")
    return [_vector(row, f"{key}[{k}]", COMPARATORS) for k, row in enumerate(value)]


def _table(value, key, names, optional=()):
    if not isinstance(value, dict):
        raise FiguresError(f"{key}: expected a table with {sorted(names)}")
    missing = sorted(set(names) - set(value))
    extra = sorted(set(value) - set(names) - set(optional))
    if missing or extra:
        raise FiguresError(f"{key}: missing {missing}, unknown {extra}")
    return value


def _positive(value, key):
    if value <= 0:
        raise FiguresError(f"{key}: must be positive, got {value}")
    return value


def _relative(values, key):
    if values[0] != 0:
        raise FiguresError(f"{key}: the first value is the reference and must be 0, got {values[0]}")
    return values


def _pulse(value, key):
    _table(value, key, ["step_ps", "mv"])
    pulse = {"step_ps": _positive(_number(value["step_ps"], f"{key}.step_ps"), f"{key}.step_ps"),
             "mv": _vector(value["mv"], f"{key}.mv", least=16)}
    if max(pulse["mv"]) <= 0:
        raise FiguresError(f"{key}.mv: the pulse response never rises above zero")
    return pulse


def _transfer(value, key):
    _table(value, key, ["input_mv", "output_mv"])
    inputs = _vector(value["input_mv"], f"{key}.input_mv", least=3)
    outputs = _vector(value["output_mv"], f"{key}.output_mv", len(inputs))
    if any(later <= earlier for earlier, later in zip(inputs, inputs[1:])):
        raise FiguresError(f"{key}.input_mv: the sweep must rise strictly")
    if not inputs[0] < 0 < inputs[-1]:
        raise FiguresError(f"{key}.input_mv: the sweep must span zero")
    return {"input_mv": inputs, "output_mv": outputs}


def _front_end_ac(value, key):
    columns = ["frequency_hz", "load_re_ohm", "load_im_ohm", "gain_re", "gain_im"]
    _table(value, key, columns)
    frequency = _vector(value["frequency_hz"], f"{key}.frequency_hz", least=10)
    table = {"frequency_hz": frequency}
    table.update({name: _vector(value[name], f"{key}.{name}", len(frequency)) for name in columns[1:]})
    try:
        pulse.FrontEnd(table)
    except pulse.PulseError as error:
        raise FiguresError(f"{key}: {error}") from error
    return table


def validate(raw):
    """A checked copy of the figures with every number as a float; raises FiguresError."""
    keys = ["corner", "seed", "wire_scale", "comparator_offset_mv", "comparator_trim_step_mv",
            "comparator_trim_range_mv", "detector_comparator_offset_mv", "detector_comparator_trim_step_mv",
            "ctle_offset_mv", "ctle_dac_mv", "detector_gain_mv_per_ps", "detector_null_ps", "qbuf_fine_ps",
            "qbuf_coarse_ps", "clock_path_skew_ps", "track_hold_carry", "track_hold_kick", "track_hold_window_ps",
            "pulse", "ctle_transfer",
            "sample_phase_ps"]
    _table(raw, "figures", keys, optional=["source", "run", "front_end_ac", *DUTY_KEYS])
    for key in [name for name in ("corner", "seed", "source", "run") if name in raw]:
        if not isinstance(raw[key], str) or not raw[key]:
            raise FiguresError(f"{key}: expected a name, got {raw[key]!r}")

    figures = {key: raw[key] for key in ("corner", "seed", "source", "run") if key in raw}
    figures["wire_scale"] = _positive(_number(raw["wire_scale"], "wire_scale"), "wire_scale")

    # comparators
    figures["comparator_offset_mv"] = _matrix(raw["comparator_offset_mv"], "comparator_offset_mv")
    figures["comparator_trim_step_mv"] = _matrix(raw["comparator_trim_step_mv"], "comparator_trim_step_mv")
    for k, row in enumerate(figures["comparator_trim_step_mv"]):
        for j, step in enumerate(row):
            _positive(step, f"comparator_trim_step_mv[{k}][{j}]")
    figures["comparator_trim_range_mv"] = _positive(
        _number(raw["comparator_trim_range_mv"], "comparator_trim_range_mv"), "comparator_trim_range_mv")
    figures["detector_comparator_offset_mv"] = _number(raw["detector_comparator_offset_mv"],
                                                       "detector_comparator_offset_mv")
    figures["detector_comparator_trim_step_mv"] = _positive(
        _number(raw["detector_comparator_trim_step_mv"], "detector_comparator_trim_step_mv"),
        "detector_comparator_trim_step_mv")

    # CTLE offset and its DAC
    offsets = _table(raw["ctle_offset_mv"], "ctle_offset_mv", BOOSTS)
    figures["ctle_offset_mv"] = {boost: _number(offsets[boost], f"ctle_offset_mv.{boost}") for boost in BOOSTS}
    dac = _table(raw["ctle_dac_mv"], "ctle_dac_mv", BOOSTS)
    figures["ctle_dac_mv"] = {}
    for boost in BOOSTS:
        table = _table(dac[boost], f"ctle_dac_mv.{boost}", ["bits", "bits_negative"])
        raising = _vector(table["bits"], f"ctle_dac_mv.{boost}.bits", DAC_BITS)
        lowering = _vector(table["bits_negative"], f"ctle_dac_mv.{boost}.bits_negative", DAC_BITS)
        if min(raising) <= 0 or max(lowering) >= 0:
            raise FiguresError(f"ctle_dac_mv.{boost}: sign 0 must raise and sign 1 must lower every bit")
        figures["ctle_dac_mv"][boost] = {"bits": raising, "bits_negative": lowering}

    # quadrature detector and clock path
    gain = _number(raw["detector_gain_mv_per_ps"], "detector_gain_mv_per_ps")
    figures["detector_gain_mv_per_ps"] = _positive(gain, "detector_gain_mv_per_ps")
    figures["detector_null_ps"] = _number(raw["detector_null_ps"], "detector_null_ps")
    figures["qbuf_fine_ps"] = _relative(_vector(raw["qbuf_fine_ps"], "qbuf_fine_ps", FINE_CODES), "qbuf_fine_ps")
    figures["qbuf_coarse_ps"] = _relative(_vector(raw["qbuf_coarse_ps"], "qbuf_coarse_ps", COARSE_CELLS + 1),
                                          "qbuf_coarse_ps")
    for key in ("qbuf_fine_ps", "qbuf_coarse_ps"):
        if figures[key][-1] <= 0:
            raise FiguresError(f"{key}: more capacitance must add delay, got {figures[key][-1]} at the top")
    figures["clock_path_skew_ps"] = _relative(_vector(raw["clock_path_skew_ps"], "clock_path_skew_ps", SLICES),
                                              "clock_path_skew_ps")

    # front end
    for key in ("track_hold_carry", "track_hold_kick"):
        share = _number(raw[key], key)
        if not -0.5 < share < 0.5:
            raise FiguresError(f"{key}: expected a share between -0.5 and 0.5, got {share}")
        figures[key] = share
    window = _number(raw["track_hold_window_ps"], "track_hold_window_ps")
    if not 125 < window < 500:
        raise FiguresError(f"track_hold_window_ps: expected more than one UI and less than the period, got {window}")
    figures["track_hold_window_ps"] = window
    pulses = _table(raw["pulse"], "pulse", MODES)
    figures["pulse"] = {mode: _pulse(pulses[mode], f"pulse.{mode}") for mode in MODES}
    transfers = _table(raw["ctle_transfer"], "ctle_transfer", BOOSTS)
    figures["ctle_transfer"] = {boost: _transfer(transfers[boost], f"ctle_transfer.{boost}") for boost in BOOSTS}
    phases = _table(raw["sample_phase_ps"], "sample_phase_ps", MODES)
    figures["sample_phase_ps"] = {}
    for mode in MODES:
        phase = _number(phases[mode], f"sample_phase_ps.{mode}")
        span = figures["pulse"][mode]["step_ps"] * (len(figures["pulse"][mode]["mv"]) - 1)
        if not 0 <= phase <= span:
            raise FiguresError(f"sample_phase_ps.{mode}: {phase} ps lies outside the pulse's {span} ps")
        figures["sample_phase_ps"][mode] = phase
    if "front_end_ac" in raw:
        tables = _table(raw["front_end_ac"], "front_end_ac", BOOSTS)
        figures["front_end_ac"] = {boost: _front_end_ac(tables[boost], f"front_end_ac.{boost}") for boost in BOOSTS}

    # duty pairs and banks, when the figures carry them
    for key in [name for name in DUTY_KEYS if name in raw]:
        table = _table(raw[key], key, BUFFERS)
        if key == "qbuf_duty_ps":
            figures[key] = {name: _vector(table[name], f"{key}.{name}", FINE_CODES) for name in BUFFERS}
            for name, values in figures[key].items():
                if values[32] != 0 or values[-1] >= 0:
                    raise FiguresError(f"{key}.{name}: expected 0 at code 32 and a shorter spacing at code 63")
        else:
            figures[key] = {name: _number(table[name], f"{key}.{name}") for name in BUFFERS}
    for name in figures.get("duty_gain_mv_per_ps", {}):
        _positive(figures["duty_gain_mv_per_ps"][name], f"duty_gain_mv_per_ps.{name}")
    return figures


def _no_constant(name):
    raise FiguresError(f"{name} is not a figure")


def load(path):
    path = Path(path)
    try:
        raw = json.loads(path.read_text(), parse_constant=_no_constant)
    except FileNotFoundError as error:
        raise FiguresError(f"{path}: no figures file") from error
    except json.JSONDecodeError as error:
        raise FiguresError(f"{path}: not JSON ({error})") from error
    try:
        return validate(raw)
    except FiguresError as error:
        raise FiguresError(f"{path}: {error}") from error


def save(figures, path):
    checked = validate(figures)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(json.dumps(checked, indent=1) + "\n")
    return checked


# codes to figures

def signed_code(word, width=6):
    """Sign-magnitude word (top bit set = positive) to a signed integer."""
    magnitude = word & ((1 << (width - 1)) - 1)
    return magnitude if word >> (width - 1) & 1 else -magnitude


def comparator_offset(figures, k, j, code=0):
    """Offset of slice k comparator j at a signed trim code, in mV; a positive code raises the threshold."""
    return figures["comparator_offset_mv"][k][j] + code * figures["comparator_trim_step_mv"][k][j]


def detector_offset(figures, code=0):
    return figures["detector_comparator_offset_mv"] + code * figures["detector_comparator_trim_step_mv"]


def ctle_offset(figures, boost, word=0):
    """CTLE offset at the hold node for a 6-bit DAC word (OFS5 set lowers OUTP - OUTN), in mV."""
    table = figures["ctle_dac_mv"][boost]
    shifts = table["bits_negative"] if word >> 5 & 1 else table["bits"]
    return figures["ctle_offset_mv"][boost] + sum(shifts[bit] for bit in range(DAC_BITS) if word >> bit & 1)


def qbuf_delay(figures, fine, coarse_cells):
    """Sampled-edge delay of one buffer against fine code 0 and no coarse cell, in ps."""
    if not 0 <= fine < FINE_CODES or not 0 <= coarse_cells <= COARSE_CELLS:
        raise ValueError(f"fine code {fine} or coarse count {coarse_cells} out of range")
    return figures["qbuf_fine_ps"][fine] + figures["qbuf_coarse_ps"][coarse_cells]
