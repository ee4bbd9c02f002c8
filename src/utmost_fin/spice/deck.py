"""Deck templates under spice/decks/."""

from pathlib import Path

FOLDER = Path(__file__).parent / "decks"


def render(name, **values):
    text = (FOLDER / f"{name}.sp").read_text()
    try:
        return text.format(**values)
    except KeyError as missing:
        raise KeyError(f"deck template {name}.sp needs {missing}") from None
