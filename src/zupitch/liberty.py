# ----------------------------------------------------------------------------------------------
# liberty.py: read Liberty groups and look up their tables
# ----------------------------------------------------------------------------------------------

import bisect
import re
from dataclasses import dataclass, field
from pathlib import Path

from zupitch.errors import InputError

_TOKEN = re.compile(r'\s*(?:("(?:[^"\\]|\\.)*")|([{}();:,])|([^\s{}();:,"]+))', re.DOTALL)


@dataclass
class Group:
    kind:   str
    args:   list
    attrs:  dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def find(self, kind, name=None):
        return [group for group in self.groups
                if group.kind == kind and (name is None or (group.args and group.args[0] == name))]

    def one(self, kind, name=None):
        found = self.find(kind, name)
        if len(found) != 1:
            label = f"{kind} ({name})" if name else kind
            raise InputError(f"Liberty group {self.kind} ({', '.join(self.args)}): {len(found)} groups {label}")
        return found[0]


# ----------------------------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------------------------

def _tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    text = re.sub(r"\\\n", " ", text)
    position = 0
    tokens = []
    while position < len(text):
        match = _TOKEN.match(text, position)
        if match is None or match.end() == position:
            if text[position:].strip() == "":
                break
            raise InputError(f"Liberty: unreadable text at {text[position:position + 30]!r}")
        quoted, mark, word = match.groups()
        if quoted is not None:
            tokens.append(("word", quoted[1:-1]))
        elif mark is not None:
            tokens.append(("mark", mark))
        elif word is not None:
            tokens.append(("word", word))
        position = match.end()
    return tokens


def _group(tokens, start, kind):
    """Parse from after the '(' of `kind (args)`, returning the group and the next position."""
    args, position = [], start
    while tokens[position] != ("mark", ")"):
        if tokens[position][0] == "word":
            args.append(tokens[position][1])
        position += 1
    position += 1
    group = Group(kind, args)
    if tokens[position] == ("mark", ";"):
        return group, position + 1
    if tokens[position] != ("mark", "{"):
        raise InputError(f"Liberty: '{{' expected after {kind} ({', '.join(args)})")
    position += 1
    while tokens[position] != ("mark", "}"):
        name = tokens[position][1]
        mark = tokens[position + 1]
        if mark == ("mark", ":"):
            value = tokens[position + 2][1]
            group.attrs[name] = value
            position += 3
            if position < len(tokens) and tokens[position] == ("mark", ";"):
                position += 1
        elif mark == ("mark", "("):
            child, position = _group(tokens, position + 2, name)
            group.groups.append(child)
        else:
            raise InputError(f"Liberty: unexpected {mark[1]!r} after {name!r} in {kind}")
    return group, position + 1


def read(path):
    """The library group of a Liberty file."""
    try:
        tokens = _tokens(Path(path).read_text())
    except OSError as exc:
        raise InputError(f"Liberty {path}: {exc.strerror}") from None
    if len(tokens) < 3 or tokens[0][1] != "library" or tokens[1] != ("mark", "("):
        raise InputError(f"Liberty {path}: no library group")
    try:
        library, _ = _group(tokens, 2, "library")
    except IndexError:
        raise InputError(f"Liberty {path}: ends inside a group") from None
    return library


# ----------------------------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------------------------

@dataclass(frozen=True)
class Table:
    index_1: tuple
    index_2: tuple
    values:  tuple

    @classmethod
    def of(cls, group):
        def numbers(text):
            return tuple(float(item) for item in text.replace('"', " ").replace(",", " ").split())
        try:
            index_1 = numbers(group.one("index_1").args[0])
            index_2 = numbers(group.one("index_2").args[0])
            rows = [numbers(row) for row in group.one("values").args]
        except (ValueError, IndexError) as exc:
            raise InputError(f"Liberty table {group.kind}: {exc}") from None
        if len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
            raise InputError(f"Liberty table {group.kind}: {len(rows)} rows for {len(index_1)} x {len(index_2)}")
        for name, axis in (("index_1", index_1), ("index_2", index_2)):
            if any(b <= a for a, b in zip(axis, axis[1:])):
                raise InputError(f"Liberty table {group.kind}: {name} does not rise strictly")
        return cls(index_1, index_2, tuple(rows))

    def lookup(self, slew, load):
        """Bilinear value between grid points. A point outside the axes is refused."""
        for value, axis, name in ((slew, self.index_1, "index_1"), (load, self.index_2, "index_2")):
            if not axis[0] <= value <= axis[-1]:
                raise InputError(f"point {value:g} outside {name} {axis[0]:g} to {axis[-1]:g}")
        i, fi = _bracket(self.index_1, slew)
        j, fj = _bracket(self.index_2, load)
        v = self.values
        low = v[i][j] + (v[i][j + 1] - v[i][j]) * fj
        high = v[i + 1][j] + (v[i + 1][j + 1] - v[i + 1][j]) * fj
        return low + (high - low) * fi


@dataclass(frozen=True)
class Profile:
    """A table over index_1 only, such as a pulse width or a passive power."""

    index_1: tuple
    values:  tuple

    @classmethod
    def of(cls, group):
        def numbers(text):
            return tuple(float(item) for item in text.replace(",", " ").split())
        try:
            index_1 = numbers(group.one("index_1").args[0])
            rows = [numbers(row) for row in group.one("values").args]
        except (ValueError, IndexError) as exc:
            raise InputError(f"Liberty table {group.kind}: {exc}") from None
        if group.find("index_2"):
            raise InputError(f"Liberty table {group.kind}: index_2 in a table over index_1 only")
        if len(rows) != 1 or len(rows[0]) != len(index_1):
            raise InputError(f"Liberty table {group.kind}: {sum(map(len, rows))} values in {len(rows)} rows "
                             f"for {len(index_1)} points")
        if len(index_1) < 2:
            raise InputError(f"Liberty table {group.kind}: axis of one point cannot be interpolated")
        if any(b <= a for a, b in zip(index_1, index_1[1:])):
            raise InputError(f"Liberty table {group.kind}: index_1 does not rise strictly")
        return cls(index_1, rows[0])

    def lookup(self, point):
        """Linear value between axis points. A point outside the axis is refused."""
        axis = self.index_1
        if not axis[0] <= point <= axis[-1]:
            raise InputError(f"point {point:g} outside index_1 {axis[0]:g} to {axis[-1]:g}")
        index = min(bisect.bisect_right(axis, point) - 1, len(axis) - 2)
        share = (point - axis[index]) / (axis[index + 1] - axis[index])
        return self.values[index] + (self.values[index + 1] - self.values[index]) * share


def _bracket(axis, value):
    if len(axis) == 1:
        raise InputError("axis of one point cannot be interpolated")
    index = min(max(bisect.bisect_right(axis, value) - 1, 0), len(axis) - 2)
    return index, (value - axis[index]) / (axis[index + 1] - axis[index])
