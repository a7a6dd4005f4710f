"""Reader of the project's SPICE netlists: .subckt blocks, their element lines, .include files.

The one reader of netlists for python/opcheck.py (and the posts that use it), layout/ota_core.py,
python/stress_post.py and python/datasheet.py. It reads the part of ngspice's syntax that ip/
and benches/ use:

    comments       a line whose first non-blank character is '*'; the rest of a line from ';',
                   or from a '$' at its start or after a blank (ngspice's inline comments)
    continuation   a line whose first non-blank character is '+' continues the logical line
                   before it; comment and blank lines between the two are passed over
    case           everything is lower-cased, as ngspice does, but the file name of an
                   .include or .lib line
    title          read(..., title=True): the first line of the file is a deck's title, not read
    .subckt NAME PORT ... [params:] [K=V ...]   a definition up to its .ends [NAME]: ports,
                   parameter defaults, elements, its .param statements and other dot lines
    element        NAME TOKEN ... [K=V ...]: positional tokens (for an X line the nets, then
                   the subcircuit or model) and parameters; 'K = V' with blanks is one
                   parameter, and a value in braces is one token, blanks and all
    .include F, .inc F   followed (read(..., includes=True)), F relative to the including
                   file; each file is read once
    .control ... .endc   skipped (ngspice's control language)
    .end           ends the file
    other dot lines (.lib, .param and .option at the top level, ...) are kept as directives

Values are kept as written (lower-cased); number() reads one: a number with an optional SPICE
scale suffix (t g meg k mil m u n p f a), the same in braces, or {NAME}, a parameter looked up
(and read in turn) in the mapping it is given. Any other expression is an error, never a guess.

Every fault of the input is a NetlistError (a ValueError) naming the file and line: a missing
file, a continuation with no line before it, an unbalanced brace or quote, a .subckt inside a
.subckt or without its .ends, an .ends that closes nothing or names another subcircuit, an
element with no token after its name, a subcircuit defined twice, a .control without .endc.
"""
import dataclasses
import os
import re

__all__ = ["NetlistError", "Element", "Subckt", "Netlist", "logical_lines", "tokens",
           "parse_element", "read", "read_dir", "parse", "number"]


class NetlistError(ValueError):
    pass


@dataclasses.dataclass
class Element:
    """One element line: its name, positional tokens and parameters (all lower-case)."""
    name: str
    args: list
    params: dict
    path: str = "<text>"
    line: int = 0

    @property
    def nets(self):
        """The nets of an X line (every positional token but the last)."""
        return self.args[:-1]

    @property
    def cell(self):
        """The subcircuit or model of an X line (its last positional token)."""
        return self.args[-1]

    def where(self):
        return f"{self.path}:{self.line}"


@dataclasses.dataclass
class Subckt:
    name: str
    ports: list
    params: dict                    # defaults of the .subckt line
    elements: list = dataclasses.field(default_factory=list)
    local: dict = dataclasses.field(default_factory=dict)        # its .param statements
    directives: list = dataclasses.field(default_factory=list)   # its other dot lines
    path: str = "<text>"
    line: int = 0


@dataclasses.dataclass
class Netlist:
    subckts: dict = dataclasses.field(default_factory=dict)      # name -> Subckt
    elements: list = dataclasses.field(default_factory=list)     # top-level elements
    params: dict = dataclasses.field(default_factory=dict)       # top-level .param statements
    directives: list = dataclasses.field(default_factory=list)   # other top-level dot lines
    files: list = dataclasses.field(default_factory=list)        # read, in order
    order: list = dataclasses.field(default_factory=list)        # (subckt name or None, Element)

    def instances(self, cell=None):
        """X elements in reading order, top level and inside subcircuits, as (scope, element):
        scope is the name of the subcircuit holding it, None at the top level; only those of
        `cell` if given."""
        cell = cell.lower() if cell else None
        return [(scope, e) for scope, e in self.order
                if e.name.startswith("x") and (cell is None or e.cell == cell)]


# ---- lines and tokens ----------------------------------------------------------------------

_INLINE = re.compile(r";|(?:^|(?<=\s))\$")
_PATH_DIRECTIVES = (".include", ".inc", ".lib")


def _strip_inline(raw):
    m = _INLINE.search(raw)
    return raw[:m.start()] if m else raw


def _keeps_case(line):
    head = line.split(None, 1)[0].lower() if line.strip() else ""
    return head in _PATH_DIRECTIVES


def logical_lines(text, source="<text>", title=False):
    """[(line number, logical line)] of a netlist's text: comments dropped, continuations joined,
    lower-cased (an .include or .lib line keeps its file name's case)."""
    out = []
    for no, raw in enumerate(text.splitlines(), 1):
        if title and no == 1:
            continue
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        line = _strip_inline(raw).strip()
        if stripped.startswith("+"):
            if not out:
                raise NetlistError(f"{source}:{no}: continuation with no line before it")
            rest = line[1:].strip()
            if rest:
                out[-1][1] = out[-1][1] + " " + rest
            continue
        if line:
            out.append([no, line])
    return [(no, line if _keeps_case(line) else line.lower()) for no, line in out]


def _split(line, where):
    """Blank-separated tokens; a {...} group (nested) or a quoted string is kept whole."""
    toks, cur, depth, quote = [], "", 0, None
    for ch in line:
        if quote:
            cur += ch
            if ch == quote:
                quote = None
        elif ch in "'\"":
            cur += ch
            quote = ch
        elif ch == "{":
            cur += ch
            depth += 1
        elif ch == "}":
            if depth == 0:
                raise NetlistError(f"{where}: '}}' with no '{{' before it")
            cur += ch
            depth -= 1
        elif ch.isspace() and depth == 0:
            if cur:
                toks.append(cur)
            cur = ""
        else:
            cur += ch
    if quote:
        raise NetlistError(f"{where}: unclosed quote")
    if depth:
        raise NetlistError(f"{where}: unclosed '{{'")
    if cur:
        toks.append(cur)
    return toks


def tokens(line, where="<text>"):
    """Tokens of a logical line, with 'K = V', 'K= V' and 'K =V' joined into 'K=V'."""
    raw, out, i = _split(line, where), [], 0
    while i < len(raw):
        t = raw[i]
        if t.startswith("="):                       # 'K = V' or 'K =V'
            value = t[1:] or (raw[i + 1] if i + 1 < len(raw) else "")
            if not out or "=" in out[-1] or not value:
                raise NetlistError(f"{where}: '=' with no name or no value: {line}")
            out[-1] += "=" + value
            i += 1 if t[1:] else 2
        elif t.endswith("=") and _is_param(t):      # 'K= V'
            if i + 1 >= len(raw):
                raise NetlistError(f"{where}: parameter {t} with no value: {line}")
            out.append(t + raw[i + 1])
            i += 2
        else:
            out.append(t)
            i += 1
    return out


def _is_param(tok):
    return "=" in tok and not tok.startswith(("{", "'", '"'))


def _params(toks, where):
    out = {}
    for t in toks:
        k, _, v = t.partition("=")
        if not k or not v:
            raise NetlistError(f"{where}: parameter '{t}' lacks its name or value")
        out[k] = v
    return out


def parse_element(line, where="<text>", path="<text>", lineno=0):
    """An Element from a logical line (lower-case as logical_lines gives it)."""
    toks = [t for t in tokens(line, where) if t != "params:"]
    args = [t for t in toks[1:] if not _is_param(t)]
    if not args:
        raise NetlistError(f"{where}: element {toks[0]} has no token after its name")
    return Element(toks[0], args, _params([t for t in toks[1:] if _is_param(t)], where),
                   path, lineno)


# ---- files ---------------------------------------------------------------------------------

class _Reader:
    def __init__(self, includes):
        self.includes = includes
        self.net = Netlist()
        self.seen = set()

    def file(self, path, title=False):
        key = os.path.realpath(path)
        if key in self.seen:
            return
        if not os.path.isfile(path):
            raise NetlistError(f"netlist {path} not found")
        self.seen.add(key)
        self.net.files.append(str(path))
        with open(path) as f:
            text = f.read()
        self.text(text, str(path), os.path.dirname(str(path)), title)

    def text(self, text, source, base, title=False):
        net, cur, control = self.net, None, None
        for no, line in logical_lines(text, source, title):
            where = f"{source}:{no}"
            head = line.split(None, 1)[0].lower()
            if control is not None:
                if head == ".endc":
                    control = None
                continue
            if head == ".control":
                control = no
            elif head == ".end":
                break
            elif head in (".include", ".inc"):
                parts = line.split(None, 1)
                if len(parts) < 2:
                    raise NetlistError(f"{where}: {head} with no file")
                if self.includes:
                    self.file(os.path.join(base, parts[1].strip().strip("'\"")))
                else:
                    (cur.directives if cur else net.directives).append(line)
            elif head == ".subckt":
                if cur is not None:
                    raise NetlistError(f"{where}: .subckt inside .subckt {cur.name} "
                                       f"(line {cur.line})")
                toks = [t for t in tokens(line, where)[1:] if t != "params:"]
                if not toks or _is_param(toks[0]):
                    raise NetlistError(f"{where}: .subckt with no name")
                name = toks[0]
                if name in net.subckts:
                    old = net.subckts[name]
                    raise NetlistError(f"{where}: .subckt {name} defined again (first at "
                                       f"{old.path}:{old.line})")
                cur = Subckt(name, [t for t in toks[1:] if not _is_param(t)],
                             _params([t for t in toks[1:] if _is_param(t)], where),
                             path=source, line=no)
            elif head == ".ends":
                if cur is None:
                    raise NetlistError(f"{where}: .ends with no .subckt open")
                named = line.split()[1:2]
                if named and named[0] != cur.name:
                    raise NetlistError(f"{where}: .ends {named[0]} closes .subckt {cur.name}")
                net.subckts[cur.name] = cur
                cur = None
            elif head == ".param":
                params = _params(tokens(line, where)[1:], where)
                (cur.local if cur else net.params).update(params)
            elif head.startswith("."):
                (cur.directives if cur else net.directives).append(line)
            else:
                el = parse_element(line, where, source, no)
                (cur.elements if cur else net.elements).append(el)
                net.order.append((cur.name if cur else None, el))
        if control is not None:
            raise NetlistError(f"{source}:{control}: .control with no .endc")
        if cur is not None:
            raise NetlistError(f"{source}:{cur.line}: .subckt {cur.name} with no .ends")


def read(*paths, includes=True, title=False):
    """One Netlist of the files (in order) and, with includes, of the files they include.
    title: the first line of each file given here is a deck's title."""
    r = _Reader(includes)
    for p in paths:
        r.file(p, title)
    return r.net


def read_dir(folder, suffix=".sp", includes=True):
    """One Netlist of every file of a folder whose name ends in suffix, in name order."""
    if not os.path.isdir(folder):
        raise NetlistError(f"netlist folder {folder} not found")
    names = sorted(n for n in os.listdir(folder) if n.endswith(suffix))
    if not names:
        raise NetlistError(f"no *{suffix} netlist in {folder}")
    return read(*(os.path.join(folder, n) for n in names), includes=includes)


def parse(text, source="<text>", base=".", includes=True, title=False):
    """A Netlist of a netlist's text; .include files relative to base."""
    r = _Reader(includes)
    r.text(text, source, base, title)
    return r.net


# ---- values --------------------------------------------------------------------------------

_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpfa])?")
_NAME = re.compile(r"[a-z_][a-z0-9_]*")


def number(text, params=None, _depth=0):
    """The value of a number or parameter reference (see the module's text) as a float."""
    t = str(text).strip().lower()
    inner = t[1:-1].strip() if t.startswith("{") and t.endswith("}") else None
    body = inner if inner is not None else t
    m = _NUMBER.fullmatch(body)
    if m:
        return float(m.group(1)) * _SCALE.get(m.group(2), 1.0)
    if inner is not None and _NAME.fullmatch(inner):
        if params is None or inner not in params:
            raise NetlistError(f"'{text}': parameter {inner} is not defined here")
        if _depth > 20:
            raise NetlistError(f"'{text}': parameter {inner} refers to itself")
        return number(params[inner], params, _depth + 1)
    raise NetlistError(f"'{text}' is not a number or a {{parameter}} (expressions are not "
                       "evaluated)")
