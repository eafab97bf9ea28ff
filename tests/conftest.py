# ----------------------------------------------------------------------------
# conftest.py : shared fixtures and the run's figure summary
# ----------------------------------------------------------------------------

import pytest

SUMMARY = []


@pytest.fixture
def summary():
    """Lines that a test wants printed at the end of the run, pass or fail."""
    return SUMMARY


@pytest.fixture
def prediction_check(summary):
    """Runs the prediction check at every corner, adds its figures to the summary under label,
    and returns the comparisons. A difference above 20 % is marked MISS and fails nothing."""
    from umbis import checks
    from umbis.blocks.csa import model
    from umbis.blocks.csa import prediction as predictions

    def run(label, sizing, corners, tables, netlist, folder, conditions):
        comparisons = []
        for corner in corners:
            found = predictions.check(sizing, corner, model.load_tables(sizing, corner, tables), netlist,
                                      folder / corner.name, conditions)[1]
            comparisons += found
            for item in found:
                if item.kind != "gm" or item.missed:
                    summary.append(f"{label} at {corner.name}: {item.item} model {item.predicted:.4g}, ngspice "
                                   f"{item.simulated:.4g} {item.unit} ({item.error:+.1%})"
                                   + ("  MISS" if item.missed else ""))
        for kind, (median, worst) in checks.error_summary(comparisons).items():
            summary.append(f"{label} {kind}: median {median:.2%}, worst {worst.error:+.2%} "
                           f"({worst.item} at {worst.corner})")
        return comparisons

    return run


def pytest_terminal_summary(terminalreporter):
    if SUMMARY:
        terminalreporter.section("figures")
        for line in SUMMARY:
            terminalreporter.write_line(line)
