# -----------------------------------------------------------------------------
# deck.py    parameter and marked-line edits of ngspice decks
# -----------------------------------------------------------------------------

import math
import numbers
import re
from pathlib import Path

BENCHES = Path(__file__).resolve().parents[1] / "benches"

NAME       = re.compile(r"[A-Za-z_]\w*")
VALUE      = r"\{[^{}]*\}|'[^']*'|\"[^\"]*\"|[^\s{}'\"=]+"
ASSIGNMENT = re.compile(rf"\s*({NAME.pattern})\s*=\s*({VALUE})")
PARAM      = re.compile(r"\s*\.param(?=\s|$)", re.IGNORECASE)
MARK       = re.compile(r"\$\s*mark\s+(\S+)\s*")


class DeckError(ValueError):
    pass


# -----------------------------------------------------------------------------
# reading
# -----------------------------------------------------------------------------

def read_deck(name, folder=BENCHES):
    path = Path(folder) / name
    if not path.is_file():
        raise DeckError(f"{path}: no such deck")
    return path.read_text()


def split_comment(line):
    """Code and inline comment of one line; a comment opens at ';' or at '$' after a blank."""
    depth, quote = 0, None
    for index, char in enumerate(line):
        if quote:
            quote = None if char == quote else quote
        elif char in "'\"":
            quote = char
        elif char == "{":
            depth += 1
        elif char == "}":
            depth -= 1
        elif depth == 0 and (char == ";" or (char == "$" and index > 0 and line[index - 1].isspace())):
            return line[:index], line[index:]
    return line, ""


def statements(text):
    """Lines of a deck as (number, code, comment, inside .control).

    The first line is the deck's title, which ngspice never reads as a
    statement, so it is skipped.
    """
    in_control = False
    for number, line in enumerate(text.splitlines(), start=1):
        if number == 1:
            continue
        code, comment = split_comment(line)
        word = code.strip().lower()
        if word.startswith(".control"):
            in_control = True
        elif word.startswith(".endc"):
            in_control = False
            continue
        yield number, code, comment, in_control


def assignments(text):
    """Every parameter assignment on .param lines, as (name, line number, value span)."""
    found = []
    in_param = False
    for number, code, _, in_control in statements(text):
        stripped = code.strip()
        if in_control or not stripped or stripped.startswith("*"):
            continue

        opening = PARAM.match(code)
        if opening:
            in_param, position = True, opening.end()
        elif in_param and stripped.startswith("+"):
            position = code.index("+") + 1
        else:
            in_param = False
            continue

        while code[position:].strip():
            match = ASSIGNMENT.match(code, position)
            if not match:
                raise DeckError(f"line {number}: cannot read .param text '{code[position:].strip()}'")
            found.append((match.group(1).lower(), number, match.span(2)))
            position = match.end()
    return found


def only_assignment(text, name):
    if not isinstance(name, str) or not NAME.fullmatch(name):
        raise DeckError(f"{name!r} is not a parameter name")
    hits = [(number, span) for found, number, span in assignments(text) if found == name.lower()]
    if not hits:
        raise DeckError(f"no .param line sets {name}")
    if len(hits) > 1:
        raise DeckError(f"{name} is set {len(hits)} times, on lines {', '.join(str(n) for n, _ in hits)}")
    number, span = hits[0]
    return number, span, text.splitlines()[number - 1]


def parameter(text, name):
    """Value text of parameter NAME, which must be set exactly once."""
    _, span, line = only_assignment(text, name)
    return line[span[0]:span[1]]


# -----------------------------------------------------------------------------
# editing
# -----------------------------------------------------------------------------

def value_text(name, value):
    if isinstance(value, bool):
        raise DeckError(f"{name}: a flag is not a parameter value")
    if isinstance(value, numbers.Integral):
        return str(int(value))
    if isinstance(value, numbers.Real):
        if not math.isfinite(value):
            raise DeckError(f"{name}: {value} is not a finite value")
        return f"{float(value):.12g}"
    if isinstance(value, str) and re.fullmatch(VALUE, value):
        return value
    raise DeckError(f"{name}: {value!r} cannot stand as one parameter value")


def set_parameters(text, values):
    """TEXT with each parameter of VALUES set on the one .param line that names it."""
    names = [name.lower() for name in values if isinstance(name, str)]
    if len(set(names)) != len(names):
        raise DeckError("a parameter is named twice, in different case")

    lines = text.splitlines(keepends=True)
    edits, wanted = {}, {}
    for name, value in values.items():
        number, span, _ = only_assignment(text, name)
        wanted[name] = value_text(name, value)
        edits.setdefault(number, []).append((span, wanted[name]))

    for number, changes in edits.items():
        line = lines[number - 1]
        for (start, end), new in sorted(changes, reverse=True):
            line = line[:start] + new + line[end:]
        lines[number - 1] = line
    edited = "".join(lines)

    # read the edit back
    for name, new in wanted.items():
        if parameter(edited, name) != new:
            raise DeckError(f"{name} reads back as {parameter(edited, name)}, not {new}")
    return edited


def replace_line(text, mark, line):
    """TEXT with the one line marked '$ mark MARK' replaced by LINE, the mark kept."""
    if not isinstance(mark, str) or not NAME.fullmatch(mark):
        raise DeckError(f"{mark!r} is not a mark name")
    if not isinstance(line, str) or len(line.splitlines()) != 1 or not line.strip():
        raise DeckError("the new line must be one line of text")
    if split_comment(line)[1]:
        raise DeckError("the new line must carry no comment, since the mark goes there")
    hits = []
    for number, _, comment, in_control in statements(text):
        match = MARK.fullmatch(comment.strip())
        if match and match.group(1).lower() == mark.lower():
            if in_control:
                # Inside .control '$' names a variable instead of opening a comment,
                # so a mark there would reach the command.
                raise DeckError(f"line {number}: mark {mark} lies inside .control")
            hits.append(number)
    if not hits:
        raise DeckError(f"no line is marked {mark}")
    if len(hits) > 1:
        raise DeckError(f"mark {mark} is on {len(hits)} lines: {', '.join(str(n) for n in hits)}")

    lines = text.splitlines(keepends=True)
    old = lines[hits[0] - 1]
    ending = old[len(old.rstrip("\r\n")):]
    lines[hits[0] - 1] = f"{line.rstrip()}  $ mark {mark}{ending}"
    return "".join(lines)
