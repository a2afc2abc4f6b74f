# ==============================================================================
# logicsim.py    build and run rx_logic in Icarus through cocotb
# ==============================================================================

import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = "rx_logic"
TIMESCALE = ("1ns", "1fs")


class LogicRunError(RuntimeError):
    """The logic simulation did not run, or a cocotb test in it failed."""


def sources():
    files = sorted((ROOT / "rtl").glob("*.sv"))
    if not any(path.stem == TOP for path in files):
        raise LogicRunError(f"no {TOP}.sv under {ROOT / 'rtl'}")
    return files


def results(path):
    """Names of the passed and failed tests in a cocotb results file."""
    path = Path(path)
    if not path.is_file():
        raise LogicRunError(f"cocotb wrote no results file {path}")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise LogicRunError(f"cocotb results file {path} is not XML: {error}") from None
    passed, failed = [], []
    for case in tree.iter("testcase"):
        name = case.get("name", "?")
        bad = case.find("failure") is not None or case.find("error") is not None
        (failed if bad else passed).append(name)
    if not passed and not failed:
        raise LogicRunError(f"cocotb results file {path} lists no test")
    return passed, failed


def run(folder, test_module, environment=None, testcase=None, parameters=None):
    """Builds the logic into folder and runs one cocotb test module; returns (passed, failed).

    parameters overrides parameters of the top for this image only.
    """
    from cocotb_tools.runner import get_runner

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    build = folder / "sim_build"
    runner = get_runner("icarus")
    try:
        runner.build(sources=sources(), hdl_toplevel=TOP, build_dir=build, timescale=TIMESCALE,
                     parameters=dict(parameters or {}), always=True, log_file=folder / "build.log")
    except (OSError, RuntimeError, SystemExit) as error:
        raise LogicRunError(f"Icarus build of {TOP} failed ({error}); see {folder / 'build.log'}") from None

    # The runner hands its own sys.path to the simulator as PYTHONPATH, so the
    # project root must be on it for the test module to import
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    extra = dict(environment or {})
    report = folder / "results.xml"
    report.unlink(missing_ok=True)
    try:
        runner.test(test_module=test_module, hdl_toplevel=TOP, build_dir=build, test_dir=folder,
                    extra_env=extra, results_xml=str(report), testcase=testcase, seed=1,
                    log_file=folder / "sim.log")
    except (OSError, RuntimeError, SystemExit) as error:
        raise LogicRunError(f"cocotb run of {test_module} failed ({error}); see {folder / 'sim.log'}") from None
    return results(report)
