"""Planted: a three-line YAML document (a template edit) inline."""

TEMPLATE = "site:\n  height: 11.50\n  width: 0.48\n"
