"""The one exception type for bad input; its message names the file, line, rule, cell, device or net."""


class UserError(Exception):
    pass
