"""Trim searches on a fake tester, and the ngspice session on a small deck."""

import random
from pathlib import Path

import pytest

from trim import LSB_VOLTS, procedure, trim_all
from trim.ngspice_session import NgspiceSession, SimulationError

ROOT = Path(__file__).resolve().parents[1]
TRIM_STEP = 0.4e-3
TDC_STEP = 0.125


class FakeTester:
    """Comparator with an input offset and noise, TDC with a reading error that trim reduces."""

    def __init__(self, offset, noise, tdc_error, seed=1, noise_free=False):
        self.offset = offset
        self.noise = noise
        self.tdc_error = tdc_error
        self.random = random.Random(seed)
        self.noise_free = noise_free

    def decide(self, vin, trim_cmp, trim_tdc):
        v = vin - self.offset + trim_cmp * TRIM_STEP
        if self.noise:
            v += self.random.gauss(0.0, self.noise)
        residue = abs(v) / LSB_VOLTS
        error = self.tdc_error - trim_tdc * TDC_STEP
        code = sum(1 for k in range(1, 9) if residue < 32.0 * 2.0 ** (error - (k - 1)))
        return (1 if v > 0 else 0), code


@pytest.mark.parametrize("offset, tdc_error", [(3.1e-3, 1.3), (-5.3e-3, 0.6)])
def test_noisy_trim_ends_near_balance(offset, tdc_error):
    tester = FakeTester(offset, 0.6e-3, tdc_error, seed=11)
    result = trim_all(tester)
    balance = offset / TRIM_STEP
    tdc_best = (tdc_error - procedure.TDC_TARGET_CODES) / TDC_STEP
    print(f"offset {offset * 1e3:+.2f} mV: trim_cmp {result.trim_cmp} (balance {balance:+.2f}), "
          f"trim_tdc {result.trim_tdc} (best {tdc_best:.2f}), {result.probes} probes")
    assert abs(result.trim_cmp - balance) <= 1.0
    assert abs(result.trim_tdc - tdc_best) <= 1.0
    expected = offset - result.trim_cmp * TRIM_STEP
    assert abs(result.residual_offset_volts - expected) < 0.15e-3


def test_noise_free_tester_uses_one_decision():
    tester = FakeTester(-2.05e-3, 0.0, 1.0, noise_free=True)
    result = trim_all(tester, votes=101)
    assert result.trim_cmp == -5
    assert result.trim_tdc == 6
    assert abs(result.residual_offset_volts - (-0.05e-3)) <= procedure.RESOLUTION_VOLTS
    assert result.probes < 100


def test_single_decisions_on_a_noisy_tester_are_refused_quietly():
    # One vote a probe is allowed only where the tester says it is noise-free
    with pytest.raises(ValueError):
        procedure._Prober(FakeTester(0.0, 0.6e-3, 0.0), votes=100)


def test_threshold_target():
    assert procedure.tdc_threshold_volts(1) == pytest.approx(32 * 2 ** 0.25 * LSB_VOLTS)
    assert procedure.tdc_threshold_volts(4) == pytest.approx(4 * 2 ** 0.25 * LSB_VOLTS)
    assert procedure.reading_error_codes(procedure.tdc_threshold_volts(6), 6) == pytest.approx(0.25)


class BrokenTester:
    def __init__(self, reading):
        self.reading = reading
        self.noise_free = True

    def decide(self, vin, trim_cmp, trim_tdc):
        return self.reading


@pytest.mark.parametrize("reading", [None, (1,), (2, 3), (1, "x"), (0, 9)])
def test_missing_or_garbled_reading_fails(reading):
    with pytest.raises(ValueError):
        trim_all(BrokenTester(reading), log=lambda message: None)


def test_offset_beyond_the_bracket_fails():
    tester = FakeTester(0.0, 0.0, 0.0, noise_free=True)
    prober = procedure._Prober(tester)
    with pytest.raises(ValueError):
        procedure.residual_offset(prober, trim_cmp=-31, span=5e-3)


def test_session_rc_divider():
    session = NgspiceSession.from_file(ROOT / "tests" / "cases" / "rc_divider.sp", "tran 0.01n 30n")
    session.run()
    print("divider", session.value("mid", 5e-9), "step", session.value("out", 11e-9))
    assert session.value("mid", 5e-9) == pytest.approx(0.25, rel=1e-6)
    assert session.value("out", 11e-9) == pytest.approx(1 - 2.718281828 ** -1, rel=0.01)
    session.alter("vin", 2.0)
    session.run()
    assert session.value("mid", 20e-9) == pytest.approx(0.5, rel=1e-6)
    assert session.runs == 2
    with pytest.raises(SimulationError):
        session.value("no_such_node", 5e-9)
    with pytest.raises(SimulationError):
        session.value("mid", 1e-6)
    session.close()


def test_session_failures_raise():
    with pytest.raises(SimulationError):
        NgspiceSession("broken deck\nr1 a\n.end\n", "tran 1n 10n")
    session = NgspiceSession.from_file(ROOT / "tests" / "cases" / "rc_divider.sp", "tran 1n 0")
    with pytest.raises(SimulationError):
        session.run()
    session = NgspiceSession.from_file(ROOT / "tests" / "cases" / "rc_divider.sp", "tran 1n 10n")
    with pytest.raises(SimulationError):
        session.alter("v_missing", 1.0)


def test_simulated_trim_on_toy_core(tmp_path, monkeypatch, capsys):
    from trim.__main__ import main

    monkeypatch.chdir(ROOT)
    assert main(["tests/cases/toy_core.toml"]) == 0
    output = capsys.readouterr().out
    print(output)
    assert "trim_cmp = 6" in output
    assert "trim_tdc = 5" in output

    # A deck whose sign node does not exist must fail the command
    broken = tmp_path / "broken.toml"
    broken.write_text((ROOT / "tests/cases/toy_core.toml").read_text() + 'sign_node = "missing"\n')
    assert main([str(broken)]) == 1


@pytest.mark.parametrize("offset", [2.05e-3, -3.47e-3, 0.11e-3, 0.19e-3, 0.21e-3, -0.19e-3, -0.21e-3])
def test_quick_comparator_trim_picks_the_nearer_code(offset):
    tester = FakeTester(offset, 0.0, 1.0, noise_free=True)
    prober = procedure._Prober(tester)
    code = procedure.comparator_trim(prober, 0, log=lambda _: None, step_volts=TRIM_STEP)
    assert code == round(offset / TRIM_STEP)
    assert prober.probes <= 8


def test_quick_tdc_trim_lands_within_a_code():
    tester = FakeTester(0.0, 0.0, 1.0, noise_free=True)
    prober = procedure._Prober(tester)
    code = procedure.tdc_trim(prober, 0, log=lambda _: None, refine=False)
    best = (1.0 - procedure.TDC_TARGET_CODES) / TDC_STEP
    assert abs(code - best) <= 1.0
    assert prober.probes <= 10
