#!/usr/bin/env python3
# ==============================================================================
# logic.py  Search logic bench and reset test in Icarus
# ==============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent / "logic"))

import logic_runner  # noqa: E402

BUILD = logic_runner.BUILD / "bench"


def main():
    try:
        search_failures = logic_runner.run_search_bench(BUILD / "search")
        reset_failures, unknowns = logic_runner.run_reset_bench(BUILD / "reset")
    except logic_runner.BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    print(f"failures = {search_failures + reset_failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
