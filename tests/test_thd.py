import subprocess
from pathlib import Path

import numpy as np
import pytest

from siaq import record
from siaq.spice import NgSpice
from siaq.testbench import local_environment
from siaq.thd import RecordError, harmonics, reference_thd_pct, thd_pct, worst

MODEL = Path(__file__).resolve().parents[1] / "model" / "siaq.va"

TIME = np.linspace(0, 0.04, 20001)
PHASE = 2 * np.pi * 50 * TIME
LINE = np.sin(PHASE)
WINDOW = (0.02, 0.04)


# synthetic records

def test_pure_sine():
    assert thd_pct(TIME, LINE, WINDOW) < 0.01


def test_third_harmonic():
    signal = 5e-6 * (LINE + 0.03 * np.sin(3 * PHASE))
    assert thd_pct(TIME, signal, WINDOW) == pytest.approx(3.0, abs=0.005)
    assert harmonics(TIME, signal, WINDOW)[0] == pytest.approx(5e-6, rel=1e-4)


def test_fifth_and_seventh():
    signal = LINE + 0.03 * np.sin(5 * PHASE + 0.4) + 0.04 * np.cos(7 * PHASE)
    assert thd_pct(TIME, signal, WINDOW) == pytest.approx(5.0, abs=0.005)


def test_rectified_sine_unfolds():
    assert reference_thd_pct(TIME, 8e-6 * np.abs(LINE), WINDOW) < 0.01

    # the third harmonic folded with the line comes back whole
    folded = np.sign(LINE) * (LINE - 0.03 * np.sin(3 * PHASE))
    assert reference_thd_pct(TIME, folded, WINDOW) == pytest.approx(3.0, abs=0.005)

    # unfolded a quarter cycle late, the same record is far from a sine
    late = np.abs(np.sin(PHASE - np.pi / 2))
    assert reference_thd_pct(TIME, late, WINDOW) > 30


def test_window_anywhere_in_whole_cycles():
    signal = LINE + 0.02 * np.sin(3 * PHASE)
    assert thd_pct(TIME, signal, (0.0013, 0.0213)) == pytest.approx(2.0, abs=0.005)
    assert thd_pct(TIME, signal, (0.0, 0.04)) == pytest.approx(2.0, abs=0.005)


# records that must fail

def test_truncated_record():
    cut = TIME <= 0.035
    with pytest.raises(RecordError, match="does not cover"):
        thd_pct(TIME[cut], LINE[cut], WINDOW)
    late = TIME >= 0.021
    with pytest.raises(RecordError, match="does not cover"):
        thd_pct(TIME[late], LINE[late], WINDOW)


def test_window_not_whole_cycles():
    with pytest.raises(RecordError, match="not a whole number"):
        thd_pct(TIME, LINE, (0.02, 0.035))
    with pytest.raises(RecordError, match="empty"):
        thd_pct(TIME, LINE, (0.04, 0.02))


def test_garbled_values():
    broken = LINE.copy()
    broken[15000] = np.nan
    with pytest.raises(RecordError, match="not finite"):
        thd_pct(TIME, broken, WINDOW)
    broken[15000] = np.inf
    with pytest.raises(RecordError, match="not finite"):
        reference_thd_pct(TIME, broken, WINDOW)
    words = LINE.astype(object)
    words[100] = "1.2.3"
    with pytest.raises(RecordError, match="numbers"):
        reference_thd_pct(TIME, words, WINDOW)
    with pytest.raises(RecordError, match="one length"):
        thd_pct(TIME, LINE[:-1], WINDOW)


def test_time_must_increase():
    time = TIME.copy()
    time[12000] = time[11999]
    with pytest.raises(RecordError, match="does not increase"):
        thd_pct(time, LINE, WINDOW)


def test_too_few_points():
    # 80 us steps leave harmonic 40 (2 kHz) about six points a period
    time = np.linspace(0, 0.04, 501)
    with pytest.raises(RecordError, match="too coarse"):
        thd_pct(time, np.sin(2 * np.pi * 50 * time), WINDOW)


def test_zero_fundamental():
    with pytest.raises(RecordError, match="fundamental is zero"):
        thd_pct(TIME, np.zeros_like(TIME), WINDOW)
    with pytest.raises(RecordError, match="fundamental is zero"):
        thd_pct(TIME, np.sin(3 * PHASE), WINDOW)


def test_worst_step_both_orders():
    assert worst({2e-6: 0.41, 5e-6: 0.17, 8e-6: 0.09}) == (2e-6, 0.41)
    assert worst({2e-6: 0.09, 5e-6: 0.17, 8e-6: 0.41}) == (8e-6, 0.41)
    assert worst({2e-6: 0.17, 5e-6: 0.41, 8e-6: 0.09}) == (5e-6, 0.41)
    with pytest.raises(RecordError):
        worst({2e-6: 0.41, 5e-6: float("nan")})
    with pytest.raises(RecordError):
        worst({})
    assert issubclass(RecordError, ValueError)


# the record on the compiled model

PLAIN = {"gain": 1.0, "kx3": 0.0, "rout": 100e6}


@pytest.fixture(scope="module")
def model_record(tmp_path_factory):
    folder = tmp_path_factory.mktemp("record")
    osdi = folder / "siaq.osdi"
    # a missing openvaf or kit library fails here, it is never skipped
    subprocess.run(["openvaf", str(MODEL), "-o", str(osdi)], check=True, capture_output=True)
    with pytest.MonkeyPatch.context() as patch:
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
            patch.delenv(name, raising=False)
        local_environment(folder, sources=[])
        session = NgSpice()
        session.command(f"osdi {osdi}")
        session.load_lines(record.deck(PLAIN))

        # One load serves every run, since each further load of the kit takes longer
        # than the last. altermod gets one parameter a command because ngspice 45
        # silently applies only the first of several to an OSDI model.
        def run(**changes):
            session.alter("iix", 0.0, "dc")
            session.alter("iiy", 0.0, "dc")
            for name, value in changes.items():
                session.command(f"altermod siaqm {name}={float(value)!r}")
            try:
                return record.run(session)
            finally:
                for name in changes:
                    session.command(f"altermod siaqm {name}={PLAIN[name]!r}")

        yield run


def test_record_plain_model(model_record):
    result = model_record()
    assert len(result.thd_pct) == 3
    assert max(result.thd_pct) < 0.1
    assert result.worst_pct == max(result.thd_pct)

    # stimulus and product, with 0.3 % of each input lost in its 1 Mohm
    share = 1e6 / (1e6 + 3e3)
    assert result.ix.max() == pytest.approx(10e-6, rel=1e-6)
    for (start, stop), step in zip(record.windows(), record.STEPS):
        inside = (result.time >= start) & (result.time <= stop)
        assert np.all(np.abs(result.iy[inside] - step) < 1e-12)
        assert result.iout[inside].max() == pytest.approx(step * share**2, rel=1e-3)

    # The record sources read zero at the operating point, and the run must
    # leave no save list behind, so the same deck serves a dc point after it.
    session = NgSpice()
    session.alter("iix", 10e-6, "dc")
    session.alter("iiy", -5e-6, "dc")
    session.op()
    assert session.value("i(vmeas)") == pytest.approx(-5e-6 * share**2, abs=2e-9)
    assert session.value("v(ix)") == pytest.approx(0.65 + 10e-6 * 3e3 * share, abs=1e-6)


def test_record_cubic_input_bend(model_record):
    # Each input loses a share a = 1 / (1 + 3k / 1M) to its 1 Mohm, so x = a |sin t|
    # and the bend gives a y (x + kx3 x^3). Unfolded, with sin^3 = (3 sin t - sin 3t) / 4,
    # A1 = a^2 y (1 + 0.75 kx3 a^2) and A3 = a^2 y |kx3| a^2 / 4, so for kx3 = -0.03
    # THD = 0.75 % a^2 / (1 - 0.0225 a^2) = 0.7626 %. A bend of +0.03 would read 0.7292 %.
    # rout is raised so that the offset current set by the load's pin voltage, which
    # unfolds into a square wave, stays out of the figure.
    share = 1e6 / (1e6 + 3e3)
    expected = 0.75 * share**2 / (1 - 0.0225 * share**2)
    result = model_record(kx3=-0.03, rout=1e12)
    for value in result.thd_pct:
        assert value == pytest.approx(expected, abs=0.001)
