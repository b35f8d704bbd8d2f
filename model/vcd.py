"""Reading value change dumps, as ngspice's eprvcd writes them for digital nodes."""

import re
from pathlib import Path

UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
SCALAR = re.compile(r"^([01xXzZuUwWlLhH-])(\S+)$")
TIMESCALE = re.compile(r"^(1|10|100)\s*(s|ms|us|ns|ps|fs)$")


def _value(text):
    """A fully known value as an int, anything with x or z as its lower-case string."""
    text = text.lower()
    if set(text) <= {"0", "1"}:
        return int(text, 2)
    return text


def read_vcd(path):
    """Value changes per signal: {name: [(time in s, value)]}.

    Values are ints when every bit is 0 or 1, floats for real variables and lower-case
    strings (such as "x" or "10z1") otherwise. Names inside scopes are joined with dots.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"VCD file {path} is missing")
    tokens = path.read_text(encoding="latin-1").split()
    if not tokens:
        raise ValueError(f"VCD file {path} is empty")

    scale = None
    signals = {}            # identifier -> [(name, width, kind)]
    scopes = []
    position = 0

    def block():
        nonlocal position
        start = position
        while position < len(tokens) and tokens[position] != "$end":
            position += 1
        if position == len(tokens):
            raise ValueError(f"{path}: {tokens[start - 1]} has no $end")
        position += 1
        return tokens[start:position - 1]

    # header
    while True:
        if position == len(tokens):
            raise ValueError(f"{path}: no $enddefinitions")
        keyword = tokens[position]
        position += 1
        if keyword == "$enddefinitions":
            block()
            break
        if keyword == "$timescale":
            match = TIMESCALE.match(" ".join(block()))
            if not match:
                raise ValueError(f"{path}: bad $timescale")
            scale = int(match.group(1)) * UNITS[match.group(2)]
        elif keyword == "$scope":
            fields = block()
            if len(fields) != 2:
                raise ValueError(f"{path}: bad $scope")
            scopes.append(fields[1])
        elif keyword == "$upscope":
            block()
            if not scopes:
                raise ValueError(f"{path}: $upscope without $scope")
            scopes.pop()
        elif keyword == "$var":
            fields = block()
            if len(fields) not in (4, 5) or not fields[1].isdigit():
                raise ValueError(f"{path}: bad $var {' '.join(fields)}")
            kind, width, identifier, name = fields[0], int(fields[1]), fields[2], fields[3]
            if len(fields) == 5:
                name += fields[4]
            name = ".".join(scopes + [name])
            signals.setdefault(identifier, []).append((name, width, kind))
        elif keyword in ("$date", "$version", "$comment"):
            block()
        else:
            raise ValueError(f"{path}: unexpected {keyword!r} in the header")
    if scale is None:
        raise ValueError(f"{path}: no $timescale")
    if not signals:
        raise ValueError(f"{path}: no variables")

    changes = {name: [] for entries in signals.values() for name, _, _ in entries}
    if len(changes) != sum(len(entries) for entries in signals.values()):
        raise ValueError(f"{path}: a signal name is declared twice")

    def record(identifier, text, real=False):
        if identifier not in signals:
            raise ValueError(f"{path}: change of undeclared identifier {identifier!r}")
        for name, width, _ in signals[identifier]:
            if real:
                value = float(text)
            else:
                if len(text) > width:
                    raise ValueError(f"{path}: value {text} is wider than {name}")
                value = _value(text)
            changes[name].append((ticks * scale, value))

    # value changes
    ticks = 0
    while position < len(tokens):
        token = tokens[position]
        position += 1
        if token.startswith("#"):
            if not token[1:].isdigit():
                raise ValueError(f"{path}: bad time {token!r}")
            if int(token[1:]) < ticks:
                raise ValueError(f"{path}: time goes back at {token}")
            ticks = int(token[1:])
        elif token in ("$dumpvars", "$dumpall", "$dumpon", "$dumpoff", "$end"):
            continue
        elif token == "$comment":
            block()
        elif token[0] in "bBrR":
            if position == len(tokens):
                raise ValueError(f"{path}: {token} has no identifier")
            identifier = tokens[position]
            position += 1
            if token[0] in "bB":
                if not re.fullmatch(r"[01xXzZ]+", token[1:]):
                    raise ValueError(f"{path}: bad vector value {token!r}")
                record(identifier, token[1:])
            else:
                try:
                    float(token[1:])
                except ValueError:
                    raise ValueError(f"{path}: bad real value {token!r}") from None
                record(identifier, token[1:], real=True)
        else:
            match = SCALAR.match(token)
            if not match:
                raise ValueError(f"{path}: unexpected {token!r}")
            record(match.group(2), match.group(1))
    return changes


def value_at(changes, time):
    """The known 0/1 value of a signal at a time; raise if it is unknown or not yet set."""
    value = None
    for change_time, change_value in changes:
        if change_time > time:
            break
        value = change_value
    if value is None:
        raise ValueError(f"signal has no value yet at {time:g} s")
    if not isinstance(value, int):
        raise ValueError(f"signal is {value!r} at {time:g} s")
    return value
