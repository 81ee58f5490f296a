# ==============================================================================
# decks.py  Edits of bench deck text that several benches share
# ==============================================================================
"""Deck edits for the benches that derive a deck from another, standard library only."""

import re


class DeckError(ValueError):
    """A deck does not hold what the edit expects."""


def set_parameter(lines, name, value):
    """lines with the one .param name set to value."""
    pattern = re.compile(rf"^\.param\s+{name}\s*=")
    found = [index for index, line in enumerate(lines) if pattern.match(line)]
    if len(found) != 1:
        raise DeckError(f"the deck sets .param {name} {len(found)} times, not once")
    lines[found[0]] = f".param {name:<17} = {value}"
    return lines


def parameter(lines, name):
    """The value of the one .param name, as written."""
    pattern = re.compile(rf"^\.param\s+{name}\s*=\s*(\S+)")
    found = [match.group(1) for line in lines if (match := pattern.match(line))]
    if len(found) != 1:
        raise DeckError(f"the deck sets .param {name} {len(found)} times, not once")
    return found[0]
