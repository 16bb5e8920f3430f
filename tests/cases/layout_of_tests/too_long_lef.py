"""Planted: three lines of LEF."""

MACRO = """MACRO t_cell
  SIZE 2.4 BY 11.34 ;
END t_cell"""
