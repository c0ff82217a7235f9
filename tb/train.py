# ============================================================================
# train.py    Tap weights and slicer codes found by the logic
# ============================================================================
import json
import pathlib
import sys
import tempfile
from dataclasses import dataclass

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import lms, pulses  # noqa: E402
from model.deck import CODE_MAX, CODE_MIN  # noqa: E402
from tb import simulate  # noqa: E402

ROUND_CYCLES  = 10240          # 160 windows of 256 even samples, as a round of the model
ROUNDS        = 3
TRIM_CYCLES   = 2000
ADAPT_MINIMUM = 4096
CHECK_LIMIT   = 16384

# Flags of the training result: the logic's status bits, and threshold_range,
# set here when a threshold the training found is one the slicer DAC cannot
# give (beyond_range), so that the lane cannot apply it.
LOGIC_FLAGS   = ("cal_fail", "trim_timeout", "lms_timeout", "check_timeout", "prbs_lock")


@dataclass(frozen=True)
class Training:
    weights:        tuple      # tap codes 0..4
    codes:          dict       # slicer name to its 8-bit code, trim included
    trims:          dict
    level_high:     float      # L+, codes
    level_low:      float      # L-, codes
    phase:          float      # s, on the pulses' time axis
    phase_settled:  bool
    link_up:        bool
    state:          str
    flags:          dict
    main_tap_range: tuple
    cycles:         int
    trace:          tuple      # (cycle, w0..w4, L+, L-) every few hundred cycles

    @property
    def level(self):
        return 0.5 * (self.level_high - self.level_low)

    @property
    def centre(self):
        return 0.5 * (self.level_high + self.level_low)

    @property
    def thresholds(self):
        """Codes less each slicer's own trim, for slicers with other offsets.

        Refused under the flag threshold_range: a threshold beyond the DAC's
        range has no code, and a clipped one is not what the logic found."""
        beyond = beyond_range(self.codes, self.trims)
        if beyond:
            raise ValueError("training flag threshold_range: " + "; ".join(beyond.values()))
        return thresholds(self.codes, self.trims)


def thresholds(codes, trims):
    """Each slicer's code less its trim, in DAC codes."""
    return {name: int(code) - int(trims[name]) for name, code in codes.items()}


def beyond_range(codes, trims):
    """Slicers whose threshold the DAC cannot give, each with the reason.

    The threshold is the code less the trim, both 8-bit, and their
    difference can leave the DAC's range. The logic also saturates each
    threshold from the levels (lms_thresholds) and then the threshold plus
    trim (rx_logic) at the DAC's rails, so that a threshold or a code at a
    rail may stand for a threshold beyond it, and the code less the trim is
    then not the threshold the logic found."""
    rails = (CODE_MIN, CODE_MAX)
    reasons = {}
    for name, value in thresholds(codes, trims).items():
        code, trim = int(codes[name]), int(trims[name])
        if not CODE_MIN <= value <= CODE_MAX:
            reasons[name] = (f"{name} threshold {value} (code {code} less trim {trim}) is beyond "
                             f"the 8-bit DAC's range {CODE_MIN}..{CODE_MAX}")
        elif value in rails or code in rails:
            what = "threshold" if value in rails else "code"
            reasons[name] = (f"{name} {what} {value if value in rails else code} (code {code} "
                             f"less trim {trim} is {value}) sits at a rail of the 8-bit DAC's "
                             f"range {CODE_MIN}..{CODE_MAX}, where the logic saturates, so the "
                             f"threshold it found may lie beyond {value}")
    return reasons


def train(tap_pulses, level_reference, order=7, phase=None, rounds=ROUNDS,
          round_cycles=ROUND_CYCLES, slicer_offsets=None, path_offset=0.0, folder=None,
          main=lms.MAIN_TAP, main_target=0):
    """Runs the logic around the model on tap_pulses and returns what it found.

    level_reference is L_ref in DAC codes. Without a phase the sampling phase
    starts at the peak of the main tap at 16 and moves to the centre of the
    adapted pulse's open eye between rounds, as model.lms.adapt does; a given
    phase holds for one round. Codes include each slicer's trim on the model's
    offsets, and Training.thresholds gives them without. main is the main
    tap's position, written to its register. A main_target other than 0 lets
    the logic move L_ref from level_reference until the main weight sits at
    that target."""
    taps = pulses.check_taps(tap_pulses)
    if len(taps) != pulses.TAPS:
        raise ValueError(f"expected {pulses.TAPS} tap pulses, got {len(taps)}")
    if order not in (7, 15):
        raise ValueError("order must be 7 or 15")
    if not (0 < level_reference <= 127 and int(level_reference) == level_reference):
        raise ValueError("level reference must be a whole count of codes within 1..127")
    if not (0 <= main_target <= pulses.FULL_SCALE and int(main_target) == main_target):
        raise ValueError(f"main target must be a whole code within 0..{pulses.FULL_SCALE}")
    offsets = [0.0] * 7 if slicer_offsets is None else [float(v) for v in slicer_offsets]
    if len(offsets) != 7:
        raise ValueError("expected seven slicer offsets")

    request = {
        "level_reference": int(level_reference),
        "order":           order,
        "phase":           None if phase is None else float(phase),
        "rounds":          int(rounds),
        "round_cycles":    int(round_cycles),
        "trim_cycles":     TRIM_CYCLES,
        "bias_cycles":     64,
        "adapt_minimum":   int(rounds) * int(round_cycles),
        "adapt_limit":     int(rounds) * int(round_cycles) + 4 * ADAPT_MINIMUM,
        "check_limit":     CHECK_LIMIT,
        "main_tap":        int(main),
        "main_target":     int(main_target),
        "slicer_offsets":  offsets,
        "path_offset":     float(path_offset),
    }
    with tempfile.TemporaryDirectory(prefix="logic_train_") if folder is None else _keep(folder) as path:
        path = pathlib.Path(path)
        path.mkdir(parents=True, exist_ok=True)
        (path / "request.json").write_text(json.dumps(request))
        np.savez(path / "taps.npz", volts=np.array([p.volts for p in taps]),
                 step=taps[0].step, start=taps[0].start)
        tests, failed = simulate.run_cocotb(path / "sim", "tb.training",
                                            environment={"LOGIC_TRAIN": str(path)})
        if failed or not (path / "result.json").exists():
            raise simulate.SimulationError(f"training run stopped with an error; see {path / 'sim' / 'sim.log'}")
        result = json.loads((path / "result.json").read_text())

    return from_result(result)


def from_result(result):
    """Training from the logic's result, with the flag threshold_range."""
    flags = {name: bool(result[name]) for name in LOGIC_FLAGS}
    flags["threshold_range"] = bool(beyond_range(result["codes"], result["trims"]))
    return Training(
        weights        = tuple(result["weights"]),
        codes          = result["codes"],
        trims          = result["trims"],
        level_high     = result["level_high"],
        level_low      = result["level_low"],
        phase          = result["phase"],
        phase_settled  = result["phase_settled"],
        link_up        = result["link_up"],
        state          = result["state"],
        flags          = flags,
        main_tap_range = tuple(result["main_tap_range"]),
        cycles         = result["cycles"],
        trace          = tuple(tuple(row) for row in result["trace"]),
    )


class _keep:
    """A caller's folder, kept after the run."""

    def __init__(self, folder):
        self.folder = folder

    def __enter__(self):
        return self.folder

    def __exit__(self, *exception):
        return False
