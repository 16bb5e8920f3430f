"""Planted: a Markdown report table of three lines."""

REPORT = b"| cell | tPLH ps |\n|---|---|\n| a | 491 |\n"
