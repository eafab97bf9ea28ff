# ----------------------------------------------------------------------------
# conftest.py : shared fixtures and the run's figure summary
# ----------------------------------------------------------------------------

import pytest

SUMMARY = []


@pytest.fixture
def summary():
    """Lines that a test wants printed at the end of the run, pass or fail."""
    return SUMMARY


def pytest_terminal_summary(terminalreporter):
    if SUMMARY:
        terminalreporter.section("figures")
        for line in SUMMARY:
            terminalreporter.write_line(line)
