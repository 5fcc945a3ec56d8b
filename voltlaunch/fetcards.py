"""Kit transistors on shared model cards."""

import re
from dataclasses import dataclass, field
from pathlib import Path

# The kit wraps each transistor type in a subcircuit that holds its 40 to 48 binned cards, so
# ngspice builds a private copy of every card for every instance (about 1 MB an instance, and a
# device load that walks thousands of scattered models). A deck's instances whose geometry is
# written in numbers become plain M elements on one card set per type, width and finger count,
# the only instance values that the kit's cards read. Cards, instance parameters and their
# expressions are the kit's own.
FETS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8",
        "sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_hvt")
MODELS_FILE = "models_fet.spice"
FOLDER = "fetcards"

TOKEN = re.compile(r"(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?|[A-Za-z_]\w*|.", re.DOTALL)
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|[^\s=]+)")
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15}
INCLUDE = re.compile(r"^\s*\.include\s+(\"[^\"]+\"|'[^']+'|\S+)\s*$", re.IGNORECASE)
MISMATCH_ON = re.compile(r"^\s*\.param\s+mc_mm_switch\s*=\s*1\b", re.IGNORECASE | re.MULTILINE)


class CardError(RuntimeError):
    pass


def number(text):
    """Value of a SPICE number with its scale suffix, or None."""
    found = NUMBER.match(text.strip())
    if not found:
        return None
    value = float(found.group(1))
    suffix = (found.group(2) or "").lower()
    return value * SCALE[suffix] if suffix else value


def statements(lines):
    """Logical lines: continuations joined, comments and blanks dropped."""
    out = []
    for line in lines:
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                raise CardError("continuation line before any statement")
            out[-1] += " " + line[1:]
        else:
            out.append(line)
    return out


# the kit's transistor subcircuits

@dataclass
class KitFet:
    name: str
    defaults: dict
    instance: str
    model: str
    cards: list = field(default_factory=list)

    def __post_init__(self):
        needed, todo = set(), [name.lower() for card in self.cards for name in identifiers(card)]
        while todo:
            name = todo.pop()
            if name in self.defaults and name not in needed:
                needed.add(name)
                todo += [word.lower() for word in identifiers("{" + self.defaults[name] + "}")]
        self.params = sorted(needed)

    def card_params(self):
        """Subcircuit parameters that the model cards depend on, through the parameter lines."""
        return self.params


def identifiers(text):
    """Names inside the braces of a statement."""
    names = []
    for braces in re.findall(r"\{[^}]*\}", text):
        names += [match.group(0) for match in TOKEN.finditer(braces[1:-1])
                  if match.group(0)[0].isalpha() or match.group(0)[0] == "_"]
    return names


def unbrace(text):
    return text[1:-1] if text.startswith("{") and text.endswith("}") else text


def read_kit(models_path, names=FETS):
    """The transistor subcircuits of the kit's continuous model file."""
    lines = Path(models_path).read_text(errors="replace").splitlines()
    fets = {}
    for name in names:
        start = next((k for k, line in enumerate(lines)
                      if re.match(rf"\.subckt\s+{name}\s", line, re.IGNORECASE)), None)
        if start is None:
            raise CardError(f"{name} not in {models_path}")
        stop = next(k for k in range(start, len(lines)) if lines[k].lower().startswith(".ends"))
        body = statements(lines[start:stop])
        defaults = {key.lower(): unbrace(value) for key, value in ASSIGNMENT.findall(body[0])}
        instance, cards = None, []
        for statement in body[1:]:
            head = statement.split(None, 1)[0].lower()
            if head == ".param":
                defaults.update((key.lower(), unbrace(value)) for key, value in ASSIGNMENT.findall(statement[6:]))
            elif head == ".model":
                cards.append(statement)
            elif head.startswith("m") and instance is None:
                instance = statement
            else:
                raise CardError(f"unexpected line in {name}: {statement[:60]}")
        if instance is None or not cards:
            raise CardError(f"{name} in {models_path} has no transistor or no model card")
        fields = instance.split(None, 6)
        fets[name] = KitFet(name, defaults, fields[6], fields[5], cards)
    return fets


def resolve(text, values, defaults, depth=0):
    """An expression with the subcircuit's parameters replaced by their values for one instance."""
    if depth > 20:
        raise CardError(f"parameters nest too deep in {text[:60]}")
    out = []
    for match in TOKEN.finditer(text):
        word = match.group(0)
        key = word.lower()
        if key in values:
            out.append(f"({values[key]!r})")
        elif key in defaults:
            out.append("(" + resolve(defaults[key], values, defaults, depth + 1) + ")")
        else:
            out.append(word)
    return "".join(out)


def resolve_braces(text, values, defaults):
    return re.sub(r"\{[^}]*\}", lambda found: "{" + resolve(found.group(0)[1:-1], values, defaults) + "}", text)


# card sets and instances

class Cards:
    """Card sets of one deck, one for each transistor type and the parameters its cards read."""

    def __init__(self, fets):
        self.fets = fets
        self.sets = {}
        self.shared = 0
        self.kept = 0

    def set_name(self, fet, values):
        key = tuple((name, values[name]) for name in fet.card_params() if name in values)
        tag = "_".join(f"{name}{value:g}" for name, value in key).replace(".", "p").replace("-", "m").replace("+", "")
        if (fet.name, key) not in self.sets:
            name = f"vl_{fet.name.removeprefix('sky130_fd_pr__')}_{tag or 'default'}"
            if name in self.sets.values():
                name += f"_{len(self.sets)}"
            self.sets[(fet.name, key)] = name
        return self.sets[(fet.name, key)]

    def instance(self, statement):
        """The M element of a kit transistor instance, or None where its geometry is not in numbers."""
        fields = statement.split()
        names = [k for k, word in enumerate(fields) if "=" in word]
        first = names[0] if names else len(fields)
        if first != 6 or fields[5].lower() not in self.fets:
            return None
        fet = self.fets[fields[5].lower()]
        values, multiplier = {}, None
        for key, value in ASSIGNMENT.findall(" ".join(fields[6:])):
            key = key.lower()
            if key == "m":
                multiplier = value
            elif key in fet.defaults and number(value) is not None:
                values[key] = number(value)
            else:
                return None
        card = self.set_name(fet, values)
        line = f"M{fields[0]} {' '.join(fields[1:5])} {card} {resolve_braces(fet.instance, values, fet.defaults)}"
        return line + (f" m={multiplier}" if multiplier else "")

    def netlist(self, text):
        """A netlist with its kit transistors on the shared cards; other lines as written."""
        out, pending = [], []

        def flush():
            if not pending:
                return
            statement = " ".join([pending[0]] + [line[1:] for line in pending[1:]])
            element = self.instance(statement) if pending[0][:1] in "xX" else None
            if element is None:
                if pending[0][:1] in "xX" and re.search(r"\bsky130_fd_pr__[np]fet_", statement, re.IGNORECASE):
                    self.kept += 1
                out.extend(pending)
            else:
                self.shared += 1
                out.append(element)
            pending.clear()

        held = []
        for line in text.splitlines():
            if pending and line.startswith("+"):
                pending.append(line)
                continue
            if pending and (not line.strip() or line.lstrip().startswith("*")):
                held.append(line)
                continue
            flush()
            out.extend(held)
            held.clear()
            if line[:1] in "xX":
                pending.append(line)
            else:
                out.append(line)
        flush()
        out.extend(held)
        return "\n".join(out) + "\n"

    def text(self):
        lines = [f"* kit transistors on shared model cards: {self.shared} instances on {len(self.sets)} card sets, "
                 f"{self.kept} left on the kit's subcircuits (voltlaunch.fetcards)"]
        for (fet_name, key), name in self.sets.items():
            fet = self.fets[fet_name]
            values = dict(key)
            for card in fet.cards:
                fields = card.split(None, 2)
                bin_name = fields[1].lower().replace(fet.model.lower() + ".", name + ".", 1)
                if bin_name == fields[1].lower():
                    raise CardError(f"card {fields[1]} of {fet_name} is not a bin of {fet.model}")
                lines.append(f".model {bin_name} {resolve_braces(fields[2], values, fet.defaults)}")
        return "\n".join(lines) + "\n"


# decks

def include_path(line, folder):
    found = INCLUDE.match(line)
    if not found:
        return None
    path = Path(found.group(1).strip("\"'"))
    return path if path.is_absolute() else folder / path


def header_models(path):
    """The kit model file that a corner header includes, and whether it turns mismatch on; None
    where the file is no corner header."""
    text = path.read_text(errors="replace")
    for line in text.splitlines():
        included = include_path(line, path.parent)
        if included is not None and included.name == MODELS_FILE:
            return included, bool(MISMATCH_ON.search(text))
    return None


def share(deck):
    """Rewrites a deck in place so that its kit transistors use shared model cards; the netlists
    that it includes are copied, rewritten, into a folder beside it. Returns the Cards, or None
    where the deck has no corner header or its header turns mismatch on, and it is left as written."""
    deck = Path(deck)
    lines = deck.read_text().splitlines()
    header = None
    for index, line in enumerate(lines[1:], start=1):
        path = include_path(line, deck.parent)
        if path is not None and path.is_file():
            found = header_models(path)
            if found is not None:
                header = (index, found)
                break
    if header is None or header[1][1]:
        return None

    cards = Cards(read_kit(header[1][0]))
    folder = (deck.parent / FOLDER / deck.stem).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    copies = {}

    def rewrite(text, where):
        out = []
        for line in text.splitlines():
            path = include_path(line, where)
            if path is None:
                out.append(line)
                continue
            if not path.is_file():
                raise CardError(f"missing include {path}")
            if path not in copies:
                copies[path] = folder / f"{len(copies)}_{path.name}"
                copies[path].write_text(cards.netlist(rewrite(path.read_text(errors="replace"), path.parent)))
            out.append(f".include {copies[path]}")
        return "\n".join(out)

    before = rewrite("\n".join(lines[:header[0]]), deck.parent)
    after = cards.netlist(rewrite("\n".join(lines[header[0] + 1:]), deck.parent))
    card_file = folder / "cards.spice"
    card_file.write_text(cards.text())
    deck.write_text("\n".join(filter(None, [before, lines[header[0]], f".include {card_file}", after])) + "\n")
    return cards
