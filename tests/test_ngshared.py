# Session message handling
from types import SimpleNamespace

from impscf.ngshared import Session


def listener():
    return SimpleNamespace(lines=[], errors=[], stopped=False, log=None)


def feed(session, *lines):
    for line in lines:
        Session._print(session, f"stdout {line}".encode(), 0, None)
    return session.errors


def test_pause_after_stop_is_not_an_error():
    errors = feed(listener(), "3 : condition met: stop  when time = 0.000234398",
                  "doAnalyses: Too many iterations without convergence", "tran simulation interrupted")
    assert errors == []


def test_non_convergence_without_stop_fails():
    errors = feed(listener(), "doAnalyses: Too many iterations without convergence")
    assert len(errors) == 1


def test_interrupt_without_stop_fails():
    errors = feed(listener(), "tran simulation interrupted")
    assert len(errors) == 1


def test_other_failure_after_stop_still_fails():
    errors = feed(listener(), "3 : condition met: stop  when time = 1e-4", "doAnalyses: timestep too small")
    assert len(errors) == 1
