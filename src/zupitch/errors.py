# ----------------------------------------------------------------------------------------------
# errors.py: input and tool failures with their exit codes
# ----------------------------------------------------------------------------------------------

import argparse


class InputError(Exception):
    """Bad input. The command prints one line naming the input and exits with 2."""

    exit_code = 2


class ToolError(Exception):
    """A tool failed. The command prints the reason and the log path and exits with 1."""

    exit_code = 1

    def __init__(self, message, log=None):
        super().__init__(message)
        self.log = log

    def __str__(self):
        text = super().__str__()
        return f"{text} (log: {self.log})" if self.log else text


class ArgumentParser(argparse.ArgumentParser):
    """Argument errors raise InputError, so they leave as one line with exit 2."""

    def error(self, message):
        raise InputError(message)
