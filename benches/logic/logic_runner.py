# ==============================================================================
# logic_runner.py  Build and run the cocotb benches of the search
# ==============================================================================

import json
import shutil
import sys
from pathlib import Path
from xml.etree import ElementTree

ROOT     = Path(__file__).resolve().parents[2]
HERE     = Path(__file__).resolve().parent
BUILD    = ROOT / "build" / "logic"
SOURCES  = (ROOT / "rtl" / "niscal_search.sv",)
TOPLEVEL = "niscal_search"
SEED     = 2440

SEARCH_TESTS = (
    "test_skewed_curve",
    "test_single_peaked_curves",
    "test_range_end",
    "test_dead_band",
    "test_offset_draws",
    "test_stuck_comparator",
    "test_alternating_comparator",
    "test_random_comparator",
    "test_every_answer_sequence",
    "test_edge_timing",
    "test_reset_mid_search",
)
RESET_TESTS = ("test_reset_unknowns",)


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Tools and build
# ------------------------------------------------------------------------------

def build(build_dir):
    """Compile the logic for cocotb and return the runner."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise BenchError(f"cocotb is not installed: {error}") from error

    # cocotb hands sys.path to the simulator as PYTHONPATH. The root goes to
    # its front, so that the model package is found ahead of anything of the
    # same name under benches/.
    for path in (str(HERE), str(ROOT)):
        while path in sys.path:
            sys.path.remove(path)
        sys.path.insert(0, path)

    build_dir = Path(build_dir).resolve()
    build_dir.mkdir(parents=True, exist_ok=True)
    runner = get_runner("icarus")
    try:
        runner.build(
            sources=list(SOURCES),
            hdl_toplevel=TOPLEVEL,
            build_dir=build_dir,
            always=True,
            log_file=build_dir / "build.log",
        )
    except (RuntimeError, SystemExit) as error:
        raise BenchError(f"build failed, see {build_dir / 'build.log'}: {error}") from error
    return runner


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run(runner, module, tests, build_dir, extra_env=None):
    """Run one cocotb module and return the number of tests that failed."""
    build_dir = Path(build_dir).resolve()
    results = build_dir / f"{module}.xml"
    results.unlink(missing_ok=True)
    stopped = None
    try:
        runner.test(
            test_module=module,
            hdl_toplevel=TOPLEVEL,
            build_dir=build_dir,
            test_dir=build_dir,
            results_xml=str(results),
            extra_env=dict(extra_env or {}),
            log_file=build_dir / f"{module}.log",
            seed=SEED,
        )
    except (RuntimeError, SystemExit) as error:
        stopped = error

    failures = count_failures(results, tests)
    if stopped is not None and failures == 0:
        raise BenchError(f"{module} stopped abnormally ({stopped}), see {build_dir / (module + '.log')}")
    return failures


def run_search_bench(build_dir):
    runner = build(build_dir)
    return run(runner, "search_bench", SEARCH_TESTS, build_dir)


def run_reset_bench(build_dir):
    runner = build(build_dir)
    report = Path(build_dir).resolve() / "reset_unknowns.json"
    report.unlink(missing_ok=True)
    failures = run(runner, "reset_bench", RESET_TESTS, build_dir, {"NISCAL_RESET_REPORT": str(report)})
    return failures, read_unknowns(report)


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

def count_failures(results, tests):
    """Failed, errored or skipped tests in a cocotb results file.

    Every test in `tests` must appear exactly once.
    """
    results = Path(results)
    if not results.is_file():
        raise BenchError(f"no results file {results}")
    try:
        root = ElementTree.parse(results).getroot()
    except ElementTree.ParseError as error:
        raise BenchError(f"unreadable results file {results}: {error}") from error

    outcomes = {}
    for case in root.iter("testcase"):
        name = case.get("name")
        if name in outcomes:
            raise BenchError(f"{name} appears twice in {results}")
        outcomes[name] = any(case.find(tag) is not None for tag in ("failure", "error", "skipped"))

    missing = [name for name in tests if name not in outcomes]
    if missing:
        raise BenchError(f"{results} has no result for {', '.join(missing)}")
    return sum(outcomes.values())


def read_unknowns(report):
    report = Path(report)
    if not report.is_file():
        raise BenchError(f"the reset test wrote no report {report}")
    try:
        value = json.loads(report.read_text())["reset_unknowns"]
    except (ValueError, KeyError, TypeError) as error:
        raise BenchError(f"unreadable reset report {report}: {error}") from error
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise BenchError(f"reset report {report} holds {value!r}")
    return value
