"""Planted: a Liberty snippet of three lines built from implicitly joined strings."""

LIB = ("library (t) {\n"
       "  cell (inv_t) { area : 1.0; }\n"
       "}\n")
