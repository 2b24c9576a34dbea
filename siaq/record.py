"""Power-factor record on the model: a rectified line times a stepped error current."""

import re
from dataclasses import dataclass

import numpy as np

from siaq import thd
from siaq.model_fit import model_card
from siaq import testbench

LINE_PEAK = 10e-6
CYCLE = 1 / thd.LINE_FREQUENCY
STEPS = (2e-6, 5e-6, 8e-6)
HOLD = 2 * CYCLE
RAMP = 100e-6
DURATION = HOLD * len(STEPS)
MAX_STEP = 5e-6

# the line is a pwl with a point every 25 us, a zero crossing on a point
LINE_POINT = 25e-6

SAVED = {"iout": "i(vmeas)"}


@dataclass(frozen=True)
class Record:
    steps: tuple
    thd_pct: tuple
    worst_pct: float
    worst_iy: float
    time: np.ndarray
    ix: np.ndarray
    iy: np.ndarray
    iout: np.ndarray
    unfolded: np.ndarray


def stimulus():
    """Times and source currents of the rectified line on ix and the stepped error current on iy."""
    time = np.arange(int(round(DURATION / LINE_POINT)) + 1) * LINE_POINT
    line = LINE_PEAK * np.abs(np.sin(2 * np.pi * thd.LINE_FREQUENCY * time))
    corners = [(0.0, 0.0)]
    for index, step in enumerate(STEPS):
        corners += [(index * HOLD + RAMP, step), ((index + 1) * HOLD, step)]
    return time, line, np.array(corners)


def stimulus_lines():
    """Deck lines of the two record sources, each in parallel with its pin's Norton source.

    They are independent pwl sources, which a dc analysis reads at their dc value of zero.
    A behavioural source with pwl(time) read its last value, 8 uA, all through the grid's dc sweep.
    """
    time, line, steps = stimulus()
    lines = ["* power-factor record, rectified line on ix and a stepped error current on iy"]
    for name, node, points in (("irecx", "ix", np.column_stack([time, line])), ("irecy", "iy", steps)):
        values = [f"{t:.9g} {value:.9g}" for t, value in points]
        lines.append(f"{name} src {node} dc 0 pwl(")
        lines += ["+ " + " ".join(values[start:start + 8]) for start in range(0, len(values), 8)]
        lines.append("+ )")
    return lines


def windows():
    """The (start, stop) of each step's THD window, the last whole line cycle of its hold."""
    return [((index + 1) * HOLD - CYCLE, (index + 1) * HOLD) for index in range(len(STEPS))]


def deck(parameters, title="SIAQ model on the testbench", extra=()):
    """Lines of a model deck with the record's sources, for a session that has loaded the OSDI file.

    A bench resistor stands for the bias pin's 10 uA sink, so the testbench's bias source has a load.
    """
    return testbench.deck(title, "N1 ix iy iout 0 siaqm", [model_card("siaqm", parameters), "rbias_model ibias 0 65k",
                                                          *stimulus_lines(), *extra], cells=False)


def _saves(spice):
    found = []
    for line in spice.command("status"):
        match = re.match(r"\s*(\d+)\s+save\s", line)
        if match:
            found.append(match.group(1))
    return found


def run(spice):
    """Run the record in a session whose deck holds the record's sources, and read each step's THD."""
    # ngspice keeps one save list for the whole session, so the entries added
    # here are deleted after the run to leave later analyses every vector
    before = _saves(spice)
    spice.command("save " + " ".join(SAVED.values()))
    try:
        spice.run(f"tran {MAX_STEP:.9g} {DURATION:.9g} 0 {MAX_STEP:.9g}")
        time = spice.vector("time")
        waves = {name: spice.vector(vector) for name, vector in SAVED.items()}
        line_time, line, steps = stimulus()
        waves["ix"] = np.interp(time, line_time, line)
        waves["iy"] = np.interp(time, steps[:, 0], steps[:, 1])
    finally:
        added = [number for number in _saves(spice) if number not in before]
        if added:
            spice.command("delete " + " ".join(added))

    # THD of each step
    by_step = {step: thd.reference_thd_pct(time, waves["iout"], window) for step, window in zip(STEPS, windows())}
    worst_iy, worst_pct = thd.worst(by_step)
    return Record(
        steps=STEPS,
        thd_pct=tuple(by_step[step] for step in STEPS),
        worst_pct=worst_pct,
        worst_iy=worst_iy,
        time=time,
        ix=waves["ix"],
        iy=waves["iy"],
        iout=waves["iout"],
        unfolded=thd.unfold(time, waves["iout"]),
    )
