# ----------------------------------------------------------------------------------------------
# rst.py: reStructuredText tables of the generated reports
# ----------------------------------------------------------------------------------------------

from pathlib import Path

from zupitch.errors import InputError


def list_table(title, head, body):
    """Lines of a list-table with a header row."""
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for line in (head, *body):
        for index, cell in enumerate(line):
            mark = "*" if index == 0 else " "
            lines.append(f"   {mark} - {cell}".rstrip())
    return lines


def write(path, text):
    """Write a report given by --rst, or say in one line why it cannot be written."""
    try:
        Path(path).write_text(text)
    except OSError as exc:
        raise InputError(f"--rst {path}: {exc.strerror}") from None
