"""Filling of bench decks"""

import pathlib
import re

from measure import MeasurementError

FIELD = re.compile(r"\$\{(\w+)\}")


def fill_deck(path, values):
    """Return the deck at path with each ${NAME} replaced by values[NAME].

    A field without a value, a value without a field and a field that is not a plain name
    raise MeasurementError, so that a deck and its caller cannot drift apart.
    """
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read the deck {path}: {error}") from error
    fields = set(FIELD.findall(text))
    missing = sorted(fields - set(values))
    if missing:
        raise MeasurementError(f"{path.name}: no value for {', '.join(missing)}")
    unused = sorted(set(values) - fields)
    if unused:
        raise MeasurementError(f"{path.name}: no field for {', '.join(unused)}")
    filled = FIELD.sub(lambda match: str(values[match.group(1)]), text)
    if "${" in filled:
        raise MeasurementError(f"{path.name}: unreadable field at {filled[filled.index('${'):][:20]!r}")
    return filled
