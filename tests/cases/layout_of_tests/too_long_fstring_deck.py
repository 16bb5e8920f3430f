"""Planted: an ngspice deck written as an f-string, three lines."""


def deck(models, vh):
    return f"""* own deck
{models}
VH h 0 {vh}
"""
