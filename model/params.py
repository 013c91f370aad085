"""One corner's parameter set of the link model, kept as JSON."""

import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

SAMPLERS = ("d0", "d1", "e0", "e1")
PHASE_CODES = 64
PULSE_STEP_PS = 1.0
UNIT_INTERVAL_PS = 100.0

# stated assumptions until block runs replace them
TRIM_STEP_MV = 1.3
NOISE_MV_RMS = 1.0
RJ_PS_RMS = 0.5
PHASE_STEP_PS = 3.125
LANE_LATENCY_WORDS = 1
CODE0_FROM_PEAK_PS = 0.0
ASSUMPTIONS = {
    "offsets_mv": "zero before trim, because the model has no mismatch run of its own and benches share no "
                  "results, and the eye takes the specification's 12 mV as the residual after trim",
    "trim_step_mv": "about 1.3 mV a code at 27 C, the trim DAC's figure in the datasheet's port table, "
                    "where no trim run gives it",
    "noise_mv_rms": "assumed 1 mV rms at the sampler input until a .noise run of the CTLE gives it",
    "rj_ps_rms": "assumed 0.5 ps rms until the rotator sweep and the clock source give it",
    "phase_table_ps": "ideal, 3.125 ps a code, until the rotator sweep gives it",
    "lane_latency_words": "1 word from sampler to pins, the whole word nearest to the lane bench's 0.95 words at tt, "
                          "the mean over a word's bits from the sampler input to the D pins",
    "code0_from_peak_ps": "the data sample of code 0 taken at the pulse peak, until the pulse run and the "
                          "rotator sweep place it",
}

KEYS = ("generated_by", "corner", "notes", "pulse_step_ps", "pulse_volts", "offsets_mv", "trim_step_mv",
        "noise_mv_rms", "rj_ps_rms", "phase_table_ps", "code0_from_peak_ps", "lane_latency_words")


class ParamsError(ValueError):
    pass


@dataclass
class Params:
    generated_by: str
    corner: str
    pulse_volts: np.ndarray
    offsets_mv: dict
    trim_step_mv: float = TRIM_STEP_MV
    noise_mv_rms: float = NOISE_MV_RMS
    rj_ps_rms: float = RJ_PS_RMS
    phase_table_ps: list = field(default_factory=lambda: [PHASE_STEP_PS * code for code in range(PHASE_CODES)])
    code0_from_peak_ps: float = CODE0_FROM_PEAK_PS
    lane_latency_words: int = LANE_LATENCY_WORDS
    notes: dict = field(default_factory=dict)
    pulse_step_ps: float = PULSE_STEP_PS

    def __post_init__(self):
        validate(self.as_dict())
        self.pulse_volts = np.asarray(self.pulse_volts, dtype=float)

    def as_dict(self):
        return {
            "generated_by": self.generated_by,
            "corner": self.corner,
            "notes": dict(self.notes),
            "pulse_step_ps": self.pulse_step_ps,
            "pulse_volts": [float(value) for value in self.pulse_volts],
            "offsets_mv": dict(self.offsets_mv),
            "trim_step_mv": self.trim_step_mv,
            "noise_mv_rms": self.noise_mv_rms,
            "rj_ps_rms": self.rj_ps_rms,
            "phase_table_ps": [float(value) for value in self.phase_table_ps],
            "code0_from_peak_ps": self.code0_from_peak_ps,
            "lane_latency_words": self.lane_latency_words,
        }


def _number(value, name, low=-math.inf):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParamsError(f"{name} must be a finite number, not {value!r}")
    if value < low:
        raise ParamsError(f"{name} must be at least {low:g}, not {value!r}")


def validate(data):
    """Raise ParamsError unless data is a whole parameter set."""
    if not isinstance(data, dict):
        raise ParamsError("a parameter set is a JSON object")
    missing = [key for key in KEYS if key not in data]
    unknown = [key for key in data if key not in KEYS]
    if missing:
        raise ParamsError(f"missing keys: {', '.join(missing)}")
    if unknown:
        raise ParamsError(f"unknown keys: {', '.join(unknown)}")

    for key in ("generated_by", "corner"):
        if not isinstance(data[key], str) or not data[key]:
            raise ParamsError(f"{key} must be a non-empty string")
    if not isinstance(data["notes"], dict) or not all(isinstance(v, str) for v in data["notes"].values()):
        raise ParamsError("notes must map names to strings")

    # pulse
    if data["pulse_step_ps"] != PULSE_STEP_PS:
        raise ParamsError(f"pulse_step_ps must be {PULSE_STEP_PS:g}, not {data['pulse_step_ps']!r}")
    volts = data["pulse_volts"]
    if not isinstance(volts, (list, np.ndarray)) or len(volts) < 2 * UNIT_INTERVAL_PS:
        raise ParamsError(f"pulse_volts must hold at least {2 * UNIT_INTERVAL_PS:g} samples")
    for index, value in enumerate(volts):
        _number(value, f"pulse_volts[{index}]")
    if max(volts) <= 0:
        raise ParamsError("pulse_volts has no positive cursor")

    # samplers
    offsets = data["offsets_mv"]
    if not isinstance(offsets, dict) or sorted(offsets) != sorted(SAMPLERS):
        raise ParamsError(f"offsets_mv must give exactly {', '.join(SAMPLERS)}")
    for name, value in offsets.items():
        _number(value, f"offsets_mv[{name}]")
    # A negative step is a trim DAC whose codes move the offset the other way, which the
    # logic's trim loop then walks to a rail.
    _number(data["trim_step_mv"], "trim_step_mv")
    if data["trim_step_mv"] == 0:
        raise ParamsError("trim_step_mv must not be zero")
    _number(data["noise_mv_rms"], "noise_mv_rms", 0)
    _number(data["rj_ps_rms"], "rj_ps_rms", 0)

    # rotator and pipeline
    table = data["phase_table_ps"]
    if not isinstance(table, (list, np.ndarray)) or len(table) != PHASE_CODES:
        raise ParamsError(f"phase_table_ps must hold {PHASE_CODES} entries")
    for code, value in enumerate(table):
        _number(value, f"phase_table_ps[{code}]")
    _number(data["code0_from_peak_ps"], "code0_from_peak_ps")
    if not -UNIT_INTERVAL_PS / 2 <= data["code0_from_peak_ps"] < UNIT_INTERVAL_PS / 2:
        raise ParamsError(f"code0_from_peak_ps must lie within half a unit interval of the peak, "
                          f"not {data['code0_from_peak_ps']!r}")
    latency = data["lane_latency_words"]
    if isinstance(latency, bool) or not isinstance(latency, int) or latency < 0:
        raise ParamsError(f"lane_latency_words must be a whole number of words, not {latency!r}")


def load(path):
    path = Path(path)
    if not path.is_file():
        raise ParamsError(f"{path}: no such parameter file")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ParamsError(f"{path}: not JSON ({error})") from None
    try:
        validate(data)
    except ParamsError as error:
        raise ParamsError(f"{path}: {error}") from None
    return Params(**data)


def _microvolts(value):
    text = f"{value:.6f}".rstrip("0").rstrip(".")
    return "0" if text in ("", "-0") else text


def save(params, path):
    """Write the set with generated_by on the first line and the pulse, to the microvolt, last."""
    data = params.as_dict()
    validate(data)
    lines = [f"{{\"generated_by\": {json.dumps(data.pop('generated_by'))},"]
    volts = data.pop("pulse_volts")
    for key, value in data.items():
        lines.append(f" {json.dumps(key)}: {json.dumps(value)},")
    lines.append(" \"pulse_volts\": [" + ", ".join(_microvolts(value) for value in volts) + "]}")
    Path(path).write_text("\n".join(lines) + "\n")
