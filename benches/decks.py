# ==============================================================================
# decks.py  Filling and running of the bench decks
# ==============================================================================
# A placeholder is @{name}. Plain @ (device parameters) and braces (ngspice
# parameter expressions) are left alone.

import os
import re
import subprocess
from pathlib import Path

import measure

PLACEHOLDER = re.compile(r"@\{([A-Za-z_]\w*)\}")


class DeckError(ValueError):
    pass


def fill(template, values):
    """Text of a deck file with every placeholder replaced by str(value).

    Every placeholder needs a value and every value a placeholder.
    """
    path = Path(template)
    try:
        text = path.read_text()
    except OSError as error:
        raise DeckError(f"cannot read deck {path}: {error}") from error

    for number, line in enumerate(text.splitlines(), start=1):
        if "@{" in PLACEHOLDER.sub("", line):
            raise DeckError(f"{path.name}, line {number}: malformed placeholder in {line.strip()!r}")

    names = set(PLACEHOLDER.findall(text))
    missing = sorted(names - set(values))
    unknown = sorted(set(values) - names)
    if missing:
        raise DeckError(f"{path.name}: no value for {', '.join(missing)}")
    if unknown:
        raise DeckError(f"{path.name} has no placeholder {', '.join(unknown)}")
    return PLACEHOLDER.sub(lambda match: str(values[match.group(1)]), text)


def spiceinit(folder):
    """ngspice start-up file of a run folder: one thread and the kit's models."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise measure.MeasureError("PDK_ROOT is not set")
    osdi = Path(pdk) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {osdi / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_ngspice(folder, name, deck):
    """Write the deck into the folder, run it in batch and return its output."""
    path = folder / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise measure.MeasureError(f"ngspice exited with {result.returncode} on {name}.sp, see {name}.log")
    problems = ngspice_problems(result.stdout + "\n" + result.stderr)
    if problems:
        raise measure.MeasureError(f"ngspice failed on {name}.sp ({problems[0]}), see {name}.log")
    return result.stdout


# ngspice exits 0 after a failed measure or analysis and writes the error to
# stderr, and a failed measure keeps its old value, so every line is read. An
# operating point reached only through ngspice's transient fallback is not
# failed here, because one mismatch seed of the closed loop needs it; such
# runs are found with operating_point_fallbacks.
PROBLEM = re.compile(r"\berror\b|\bfailed!|timestep too small", re.IGNORECASE)
FALLBACK = re.compile(r"stepping failed|transient op started", re.IGNORECASE)


def ngspice_problems(text):
    """Lines of ngspice output that report an error or a failed measure."""
    lines = [line.strip() for line in text.splitlines()]
    return [line for line in lines if PROBLEM.search(line.replace("errors: 0", ""))]


def operating_point_fallbacks(text):
    """Lines of ngspice output where gmin or source stepping failed or the transient fallback began."""
    return [line.strip() for line in text.splitlines() if FALLBACK.search(line)]
