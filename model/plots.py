# ============================================================================
# plots.py   Eye, bathtub and training plots
# ============================================================================
import numpy as np

from model import lms, pda
from model.deck import TAPS, UI

# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------
def plot_eye(corner, time, summing, reference, settled):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    period = 2 * UI
    keep = time > settled
    folded = ((time[keep] - reference + UI / 2) % period) - UI / 2
    figure, axes = pyplot.subplots(figsize=(5, 3.2), dpi=110)
    axes.plot(folded * 1e12, summing[keep] * 1e3, ",", color="tab:blue", alpha=0.4)
    axes.axvline(0, color="grey", linewidth=0.6)
    axes.axvline(UI * 1e12, color="grey", linewidth=0.6)
    axes.set_xlabel("time from sampling instant (ps)")
    axes.set_ylabel("summing node (mV)")
    axes.set_title(f"Summing node, {corner.name}, {corner.line_view()}")
    figure.tight_layout()
    figure.savefig(corner.folder / "eye.png")
    pyplot.close(figure)


def plot_bathtub(corner, combined, eye):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    phases, heights = pda.scan(combined)
    figure, axes = pyplot.subplots(figsize=(5, 3.2), dpi=110)
    axes.plot((phases - eye.phase) / UI, (heights * 1e3 - eye.margin_mv), color="tab:blue")
    axes.axhline(0, color="grey", linewidth=0.6)
    axes.set_xlim(-0.5, 0.5)
    axes.set_ylim(-60, max(10, eye.eye_height_1e6_mv + 5))
    axes.set_xlabel("sampling phase from the best (UI)")
    axes.set_ylabel("worst sub-eye at 1e-6 (mV)")
    axes.set_title(f"Model eye at 1e-6, {corner.name}, {corner.line_view()}")
    figure.tight_layout()
    figure.savefig(corner.folder / "bathtub.png")
    pyplot.close(figure)


def plot_training(corner, training):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    trace = np.array(training.trace, dtype=float)
    if trace.ndim != 2 or trace.shape[0] < 2:
        raise RuntimeError("the logic's training run left no trace to plot")
    micro = trace[:, 0] * 8 * UI * 1e6
    figure, (weights, levels) = pyplot.subplots(2, 1, figsize=(5, 4.2), dpi=110, sharex=True)
    for k in range(TAPS):
        weights.plot(micro, trace[:, 1 + k], label=f"tap {k}")
    weights.set_ylabel("weight (codes)")
    weights.legend(fontsize=7, ncol=5, loc="center")
    levels.plot(micro, trace[:, 6] * lms.DAC_STEP * 1e3, label="L+")
    levels.plot(micro, trace[:, 7] * lms.DAC_STEP * 1e3, label="L-")
    levels.set_ylabel("level (mV)")
    levels.set_xlabel("time (us of clk250)")
    levels.legend(fontsize=7)
    weights.set_title(f"Training by the logic around the model, {corner.name}")
    figure.tight_layout()
    figure.savefig(corner.folder / "training.png")
    pyplot.close(figure)


