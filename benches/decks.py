# ==============================================================================
# decks.py  Placeholder filling of the bench decks
# ==============================================================================
# A placeholder is @{name}. Plain @ (device parameters) and braces (ngspice
# parameter expressions) are left alone.

import re
from pathlib import Path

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
