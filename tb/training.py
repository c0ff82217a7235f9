# ============================================================================
# training.py    Training run of the logic on given tap pulses
# ============================================================================
import json
import os

import cocotb
import numpy as np

from model import lms, prbs, pulses
from model.deck import SLICERS
from tb import loop as bench
from tb.front_end import FrontEnd

TRACE_CYCLES = 256        # clk250 cycles between two points of the training trace


@cocotb.test()
async def train_case(dut):
    folder   = os.environ["LOGIC_TRAIN"]
    request  = json.loads(open(os.path.join(folder, "request.json")).read())
    stored   = np.load(os.path.join(folder, "taps.npz"))
    taps     = [pulses.Waveform(volts, float(stored["step"]), float(stored["start"]))
                for volts in stored["volts"]]
    symbols  = prbs.prbs_symbols(request["order"], 2 ** request["order"] - 1)
    offsets  = request["slicer_offsets"]
    front    = FrontEnd(taps, symbols, phase=request["phase"], slicer_offsets=offsets,
                        path_offset=request["path_offset"], main=request["main_tap"])
    lane     = bench.Loop(dut, front)

    await lane.reset()
    control = bench.AUTO_START | (bench.LONG_SEQUENCE if request["order"] == 15 else 0)
    await lane.write(bench.CONTROL, control & ~bench.AUTO_START)
    reference = request["level_reference"] | request["main_target"] << bench.TARGET_SHIFT
    await lane.configure({bench.LEVEL_REFERENCE: reference,
                          bench.BIAS_CYCLES:     request["bias_cycles"],
                          bench.ADAPT_MINIMUM:   request["adapt_minimum"],
                          bench.CHECK_LIMIT:     request["check_limit"],
                          bench.ADAPT_LIMIT:     request["adapt_limit"],
                          bench.MAIN_TAP:        request["main_tap"]})
    await lane.write(bench.CONTROL, control | bench.RESTART)
    await lane.run(request["trim_cycles"], until=lambda p: p.state >= bench.STATES.index("adapt"))

    # Rounds of adaptation at one phase each, the phase moved to the centre
    # of the open eye of the adapted pulse between rounds, as the model does.
    phases  = [front.phase]
    settled = request["phase"] is not None
    trace = []

    async def traced(cycles, until=None):
        while cycles > 0:
            cycles -= await lane.run(min(TRACE_CYCLES, cycles), until=until)
            high, low = await lane.levels()
            trace.append([lane.cycles, *lane.probe.weights, high, low])
            if until is not None and until(lane.probe):
                break

    for round_index in range(request["rounds"]):
        await traced(request["round_cycles"])
        if lane.probe.state == bench.STATES.index("halt") or request["phase"] is not None:
            break
        # The phase follows the mean weights of the round's last 4096 cycles,
        # as the hand-over takes them. Taken from the last weights, the centre
        # moved 15 ps and back between rounds on the nine-dB pulses.
        recent = [row[1:6] for row in trace[-(bench.HAND_OVER_CYCLES // TRACE_CYCLES):]]
        best = lms.phase_centre(taps, recent)
        settled = abs(best - front.phase) <= taps[0].step
        if settled:
            break
        if round_index < request["rounds"] - 1:
            front.set_phase(best)
            phases.append(best)

    # Adapt lasts its minimum, which spans the rounds, and ends once a block
    # holds the main weight at its target and the checker runs clean; the
    # loop then hands over the mean of its weights, which the check and run
    # hold.
    await traced(request["adapt_limit"] + request["check_limit"],
                 until=lambda p: p.state in (bench.STATES.index("run"), bench.STATES.index("halt")))

    probe = lane.probe
    high, low = await lane.levels()
    main_low, main_high = await lane.main_range()
    trims = [await lane.read(bench.TRIM_BASE + s, 32) for s in range(7)]
    result = {
        "weights":        list(probe.weights),
        "codes":          dict(zip(SLICERS, probe.codes)),
        "trims":          dict(zip(SLICERS, trims)),
        "level_high":     high,
        "level_low":      low,
        "phase":          front.phase,
        "phases":         phases,
        "phase_settled":  bool(settled),
        "state":          probe.state_name,
        "link_up":        bool(probe.link_up),
        "prbs_lock":      bool(probe.prbs_lock),
        "cal_fail":       bool(probe.cal_fail),
        "lms_timeout":    bool(probe.lms_timeout),
        "trim_timeout":   bool(probe.trim_timeout),
        "check_timeout":  bool(probe.check_timeout),
        "main_tap_range": [main_low, main_high],
        "cycles":         lane.cycles,
        "trace":          trace,
    }
    with open(os.path.join(folder, "result.json"), "w") as handle:
        json.dump(result, handle, indent=1)
