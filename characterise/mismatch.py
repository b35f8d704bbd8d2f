"""Threshold mismatch draws: subcircuit copies with a delvtrand on every device.

ASAP7 has no mismatch models, so a draw is written into the netlist. Each instance
gets its own copy of its subcircuit (and of every subcircuit below it), and every
device of a copy carries delvtrand drawn from a Gaussian of
vth_sigma_fin_mv / sqrt(fins), where fins counts nfin x nf x m.
"""

import re

import numpy as np

# Fixed, named seeds of the mismatch runs. A draw is reproduced by its name alone.
SEEDS = {"ash": 1101, "birch": 1102, "cedar": 1103, "elm": 1104,
         "hazel": 1105, "larch": 1106, "maple": 1107, "rowan": 1108}


class MismatchError(RuntimeError):
    pass


def _logical_lines(text):
    """Netlist lines with '+' continuations joined, comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip() if not raw.lstrip().startswith("*") else ""
        if not line.strip():
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise MismatchError("a continuation line opens the netlist")
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """Every .subckt of the text by lower-case name, as (header words, body lines)."""
    found, current = {}, None
    for line in _logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise MismatchError(f"subckt {current} is not closed")
            current = words[1].lower()
            found[current] = (words, [])
        elif keyword == ".ends":
            if current is None:
                raise MismatchError(".ends without .subckt")
            current = None
        elif current is not None:
            found[current][1].append(line)
    if current is not None:
        raise MismatchError(f"subckt {current} is not closed")
    return found


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
            "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"(?<![A-Za-z_0-9.])([0-9]+\.?[0-9]*(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt])?(?![A-Za-z_0-9])",
                    flags=re.I)
NAME = re.compile(r"[A-Za-z_][A-Za-z_0-9]*")


def _python(expression):
    """A SPICE expression as Python: suffixed numbers scaled, a ? b : c as a conditional."""
    text = expression.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]

    # groups first, so a conditional inside parentheses stays inside them
    flat, depth, opened = [], 0, None
    for index, character in enumerate(text):
        if character == "(":
            if depth == 0:
                opened = index
            depth += 1
        elif character == ")":
            depth -= 1
            if depth < 0:
                raise MismatchError(f"unbalanced parentheses in {expression}")
            if depth == 0:
                flat.append("(" + _python(text[opened + 1:index]) + ")")
        elif depth == 0:
            flat.append(character)
    if depth != 0:
        raise MismatchError(f"unbalanced parentheses in {expression}")
    text = "".join(flat)

    question = text.find("?")
    if question >= 0:
        colon = text.find(":", question)
        if colon < 0:
            raise MismatchError(f"a ? without its : in {expression}")
        condition, chosen, other = text[:question], text[question + 1:colon], text[colon + 1:]
        return f"(({_python(chosen)}) if ({_python(condition)}) else ({_python(other)}))"
    text = text.replace("&&", " and ").replace("||", " or ")
    return NUMBER.sub(lambda match: repr(float(match.group(1))
                                         * SUFFIXES.get((match.group(2) or "").lower(), 1.0)), text)


def evaluate(expression, parameters):
    """Value of a parameter expression; parameters maps names to expressions or numbers."""
    values = {}

    def value_of(name, seen=()):
        key = name.lower()
        if key in values:
            return values[key]
        if key not in parameters:
            raise MismatchError(f"parameter {name} is not defined where {expression} is used")
        if key in seen:
            raise MismatchError(f"parameter {name} refers to itself")
        raw = parameters[key]
        values[key] = raw if isinstance(raw, (int, float)) else calculate(raw, seen + (key,))
        return values[key]

    def calculate(text, seen=()):
        python = _python(str(text))
        names = {name: value_of(name, seen) for name in set(NAME.findall(python))
                 if name not in ("if", "else", "and", "or", "not")}
        try:
            return float(eval(python, {"__builtins__": {}}, names))
        except (SyntaxError, ZeroDivisionError, TypeError, NameError) as error:
            raise MismatchError(f"cannot evaluate {text}: {error}") from None

    return calculate(expression)


def parameter_scope(header_words, body, instance_words=()):
    """Parameters inside one copy: the subcircuit's defaults, the instance's, then .param lines."""
    scope = {}
    for word in [*header_words[2:], *instance_words[1:]]:
        name, equals, value = word.partition("=")
        if equals:
            scope[name.lower()] = value
    for line in body:
        words = line.split(None, 1)
        if words[0].lower() == ".param" and len(words) == 2:
            name, equals, value = words[1].partition("=")
            if not equals:
                raise MismatchError(f"unreadable parameter line: {line}")
            scope[name.strip().lower()] = value.strip()
    return scope


def device_fins(line, parameters=None):
    """Fins of one OSDI device line: nfin x nf x m, expressions taken in parameters."""
    values = {}
    for key in ("nfin", "nf", "m"):
        match = re.search(rf"(?:^|\s){key}\s*=\s*(\{{[^}}]*\}}|[^\s]+)", line, flags=re.I)
        if match:
            text = match.group(1)
            try:
                values[key] = float(text)
            except ValueError:
                if parameters is None:
                    raise MismatchError(f"device with {key}={text} and no parameters to take it in: "
                                        f"{line}") from None
                values[key] = evaluate(text, parameters)
    if "nfin" not in values:
        raise MismatchError(f"device without nfin: {line}")
    fins = values["nfin"] * values.get("nf", 1.0) * values.get("m", 1.0)
    if not fins >= 1:
        raise MismatchError(f"device with {fins:g} fins: {line}")
    return fins


def _instance_target(words, known):
    """Subcircuit name of an X line: the last word before any parameter."""
    names = [word for word in words[1:] if "=" not in word and word.lower() != "params:"]
    if not names:
        raise MismatchError(f"instance without a subcircuit: {' '.join(words)}")
    target = names[-1].lower()
    return target if target in known else None


def draw(text, top, tag, sigma_fin_mv, rng):
    """Copies of `top` and of every subcircuit below it, renamed `<name>_<tag>...`.

    Returns (netlist text, name of the top copy, list of (device path, fins, delvtrand V)).
    Subcircuits not defined in `text` are left as they are, so a level above can be
    drawn while the kit's own cells stay nominal.
    """
    known = subcircuits(text)
    top = top.lower()
    if top not in known:
        raise MismatchError(f"subckt {top} not found")
    if not sigma_fin_mv >= 0:
        raise MismatchError(f"sigma {sigma_fin_mv!r} mV is not a width")
    out, record = [], []

    def copy(name, new_name, path, instance_words=()):
        words, body = known[name]
        scope = parameter_scope(words, body, instance_words)
        lines = [" ".join([".subckt", new_name, *words[2:]])]
        for line in body:
            parts = line.split()
            first = parts[0][0].lower()
            if first == "n":
                fins = device_fins(line, scope)
                shift = float(rng.normal(0.0, sigma_fin_mv * 1e-3 / np.sqrt(fins)))
                record.append((f"{path}.{parts[0]}", fins, shift))
                lines.append(f"{line} delvtrand={shift:.6e}")
            elif first == "x":
                child = _instance_target(parts, known)
                if child is None:
                    lines.append(line)
                    continue
                child_name = f"{new_name}_{parts[0].lower()}"
                copy(child, child_name, f"{path}.{parts[0]}", parts)
                index = max(i for i, word in enumerate(parts) if word.lower() == child)
                parts[index] = child_name
                lines.append(" ".join(parts))
            elif first == "m":
                raise MismatchError(f"a BSIM device outside OSDI cannot take delvtrand: {line}")
            else:
                lines.append(line)
        lines.append(f".ends {new_name}")
        out.append("\n".join(lines))

    top_name = f"{top}_{tag}"
    copy(top, top_name, top_name)
    return "\n\n".join(out) + "\n", top_name, record
