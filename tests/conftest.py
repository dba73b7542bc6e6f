"""pytest set-up for the EGAL tests.

The CI's work ledger ($EGAL_WORK_LEDGER, egal/work.py) is kept out of the tests: some of them stand a
fake in for ngspice, which prints no counts, and the tests of egal.work name a ledger of their own. The
tests' real ngspice runs are then timed with the rest of pytest's CPU (the gate's uncounted part).
"""

import pytest


@pytest.fixture(autouse=True)
def _no_work_ledger(monkeypatch):
    monkeypatch.delenv("EGAL_WORK_LEDGER", raising=False)
