# Test set-up

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

# BLAS on one thread, before numpy loads
for name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(name, "1")

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MISSES = Path(__file__).resolve().parent / "misses.txt"


# listed misses
def listed_misses(path=MISSES):
    """Test ids that fail and stay in, with the reason of each: one 'id  reason' line each."""
    found = {}
    for line in path.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            name, _, reason = line.partition("  ")
            if not reason.strip():
                raise ValueError(f"{path}: the listed miss {name} has no reason")
            found[name.strip()] = reason.strip()
    return found


LISTED = listed_misses()
SEEN = {}


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_makereport(item, call):
    """A listed miss that fails is counted as an expected failure, and printed with its reason."""
    outcome = yield
    report = outcome.get_result()
    if item.nodeid in LISTED and report.when == "call":
        SEEN[item.nodeid] = "fails as listed" if report.failed else "passes now; take it off tests/misses.txt"
        if report.failed:
            report.outcome = "skipped"
            report.wasxfail = LISTED[item.nodeid]


def pytest_terminal_summary(terminalreporter):
    terminalreporter.section("listed misses")
    for name, reason in LISTED.items():
        terminalreporter.write_line(f"{name}: {SEEN.get(name, 'not run')}. {reason}")


def run_ngspice(folder, deck, cell, raw):
    """Run the deck text as run.sp in `folder` beside a copy of `cell`, one thread, the kit's
    set-up; the raw file it wrote. A failed or silent run fails the test."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder = Path(folder)
    (folder / "run.sp").write_text(deck)
    shutil.copy(cell, folder / Path(cell).name)
    shutil.copy(PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")

    # run on one thread, check the log
    settings = {"PDK": "ihp-sg13g2", "PDK_ROOT": str(PDK_ROOT), "OMP_NUM_THREADS": "1"}
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=60,
                         env=os.environ | settings)
    log = run.stdout + run.stderr
    (folder / "ngspice.log").write_text(log)
    if run.returncode != 0 or re.search(r"^\s*error|fatal|timestep too small", log, re.IGNORECASE | re.MULTILINE):
        pytest.fail(f"ngspice failed in {folder} with exit {run.returncode}:\n{log[-3000:]}")
    if not (folder / raw).is_file():
        pytest.fail(f"ngspice wrote no {raw} in {folder}")
    print(f"  ngspice wrote {raw}, {(folder / raw).stat().st_size} bytes")
    return folder / raw
