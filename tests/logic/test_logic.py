# ==============================================================================
# test_logic.py  cocotb benches of the search, run from pytest
# ==============================================================================

import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches" / "logic"))
import logic_runner  # noqa: E402
from logic_runner import BenchError, count_failures, read_unknowns  # noqa: E402

BUILD = logic_runner.BUILD / "pytest"


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

def test_search_bench():
    assert logic_runner.run_search_bench(BUILD / "search") == 0


def test_reset_bench():
    failures, unknowns = logic_runner.run_reset_bench(BUILD / "reset")
    assert unknowns == 0
    assert failures == 0


# ------------------------------------------------------------------------------
# Results reading
# ------------------------------------------------------------------------------

def results_file(path, cases):
    body = "".join(f'<testcase classname="bench" name="{name}">{inner}</testcase>' for name, inner in cases)
    path.write_text(f'<?xml version="1.0"?><testsuites><testsuite name="bench">{body}</testsuite></testsuites>')
    return path


def test_failures_counted(tmp_path):
    cases = [("test_a", ""), ("test_b", '<failure message="x"/>'), ("test_c", '<error message="y"/>')]
    path = results_file(tmp_path / "results.xml", cases)
    assert count_failures(path, ("test_a", "test_b", "test_c")) == 2
    assert count_failures(path, ("test_a",)) == 2


def test_skipped_counts_as_failure(tmp_path):
    path = results_file(tmp_path / "results.xml", [("test_a", "<skipped/>"), ("test_b", "")])
    assert count_failures(path, ("test_a", "test_b")) == 1


def test_clean_results(tmp_path):
    path = results_file(tmp_path / "results.xml", [("test_a", ""), ("test_b", "")])
    assert count_failures(path, ("test_b", "test_a")) == 0


def test_missing_test_raises(tmp_path):
    path = results_file(tmp_path / "results.xml", [("test_a", "")])
    with pytest.raises(BenchError, match="test_b"):
        count_failures(path, ("test_a", "test_b"))


def test_repeated_test_raises(tmp_path):
    path = results_file(tmp_path / "results.xml", [("test_a", ""), ("test_a", "")])
    with pytest.raises(BenchError, match="twice"):
        count_failures(path, ("test_a",))


def test_missing_results_raise(tmp_path):
    with pytest.raises(BenchError):
        count_failures(tmp_path / "absent.xml", ("test_a",))


def test_garbled_results_raise(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text("<testsuites><testsuite")
    with pytest.raises(BenchError):
        count_failures(path, ("test_a",))


def test_unknowns_read(tmp_path):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"reset_unknowns": 3}))
    assert read_unknowns(path) == 3


@pytest.mark.parametrize("text", ['{"reset_unknowns": -1}', '{"reset_unknowns": "0"}', '{"other": 0}', "{", "[]"])
def test_garbled_unknowns_raise(tmp_path, text):
    path = tmp_path / "report.json"
    path.write_text(text)
    with pytest.raises(BenchError):
        read_unknowns(path)


def test_missing_unknowns_raise(tmp_path):
    with pytest.raises(BenchError):
        read_unknowns(tmp_path / "absent.json")
