# ============================================================================
# taps.py    Tap pulses of the logic bench from the channel model
# ============================================================================
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import channel, pulses  # noqa: E402
from model.pulses import TAP_SPACING, TAPS, UI, Waveform  # noqa: E402

# ----------------------------------------------------------------------------
# Front end between pads and summing node
# ----------------------------------------------------------------------------
STEP          = 5e-12
POINTS        = 8192           # 41 ns record, past every tail
CTLE_GAIN     = 0.7            # DC, near -3 dB
CTLE_ZERO     = 700e6          # Hz
CTLE_POLES    = (2.0e9, 4.0e9)
MAIN_CURSOR   = 50e-3          # V a unit at full main weight
BEFORE        = 6e-9           # record kept before the main tap's peak
AFTER         = 9e-9           # and after it

# Mode groups spread over 2 ns put cursors at +2 and +4 UI that no tap reaches
BEYOND_REACH  = ((0.30, 100e-12), (0.35, 1100e-12), (0.35, 2100e-12))


def ctle(f):
    s = 2j * np.pi * f
    response = CTLE_GAIN * (1 + s / (2 * np.pi * CTLE_ZERO))
    for pole in CTLE_POLES:
        response = response / (1 + s / (2 * np.pi * pole))
    return response


def line_pulse(groups=channel.MODE_GROUPS):
    """CTLE output for one isolated unit symbol at the photoreceiver."""
    f      = np.fft.rfftfreq(POINTS, STEP)
    ramp   = channel.ramp_time()
    unit   = channel.OUTER_LEVEL / 3
    source = unit * UI * np.sinc(f * UI) * np.sinc(f * ramp) * np.exp(-1j * np.pi * f * UI)
    pads   = channel.channel_s21(f, groups=groups, coupled=False) * source / 2
    volts  = np.fft.irfft(pads * ctle(f), POINTS) / STEP
    return np.arange(POINTS) * STEP, volts


def tap_pulses(groups=channel.MODE_GROUPS, main_cursor=MAIN_CURSOR):
    """Five tap pulses at the summing node, each at full weight.

    Tap k sees the line's input delayed by k sections of 375 ps on an ideal
    line, and the set is scaled so that the main tap's peak is main_cursor."""
    time, volts = line_pulse(groups)
    peak  = time[int(np.argmax(volts))] + 2 * TAP_SPACING
    grid  = np.arange(peak - BEFORE, peak + AFTER, STEP)
    scale = main_cursor / volts.max()
    return [Waveform(scale * np.interp(grid - k * TAP_SPACING, time, volts, left=0.0, right=0.0),
                     STEP, grid[0] - peak)
            for k in range(TAPS)]


def nine_db():
    return tap_pulses()


def beyond_reach():
    return tap_pulses(BEYOND_REACH)


if __name__ == "__main__":
    for name, taps in (("nine_db", nine_db()), ("beyond_reach", beyond_reach())):
        main = taps[2]
        phase = pulses.peak_time(main)
        cursors = pulses.cursors(main, phase)
        shown = " ".join(f"{1e3 * cursors.at(i):6.1f}" for i in range(-3, 6))
        print(f"{name}: main-tap cursors -3..+5 (mV) {shown}")
