"""The figures that a bench deck printed as 'name = value' lines into deck.log of its run folder."""

from pathlib import Path


def figures(folder):
    printed = {}
    for line in (Path(folder) / "deck.log").read_text().splitlines():
        name, separator, value = line.partition(" = ")
        if separator and name.isidentifier():
            printed[name] = float(value)
    return printed
