import ast
import hashlib
import math
import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from gumsar_sizer.kit.devices import MODELS

KIT = "sky130A"
LIMITS = "signoff/sar_adc.limits.toml"

NFET, PFET, MIM, RES = (MODELS[kind][0] for kind in ("nfet", "pfet", "mim", "res"))
DEVICES = {"nfet": NFET, "pfet": PFET}

# the passive corners that the kit pairs with each transistor corner, by the names of its files
PASSIVES = {"typ": ("nom", "typical"), "high": ("high", "high"), "low": ("low", "low")}

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER_SUFFIX = re.compile(r"(?<![\w.])(\d+\.?\d*(?:e[+-]?\d+)?|\.\d+(?:e[+-]?\d+)?)(meg|[fpnumkgt])(?![a-z0-9_])")
ASSIGNMENT = re.compile(r"([a-z_]\w*)\s*=(?!=)")


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    params: tuple = ()


def corners(path=LIMITS):
    """The corners of a limits file, in its order."""
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise KitError(f"{path}: no such limits file") from None
    except tomllib.TOMLDecodeError as error:
        raise KitError(f"{path}: not TOML ({error})") from None
    found = []
    for entry in table.get("corner", []):
        try:
            corner = Corner(str(entry["name"]), str(entry["process"]), float(entry["vdd"]), float(entry["temp"]),
                            str(entry.get("res", "typ")), str(entry.get("cap", "typ")),
                            tuple(sorted(entry.get("params", {}).items())))
        except (KeyError, TypeError, ValueError) as error:
            raise KitError(f"{path}: corner {entry.get('name', '?')} lacks or garbles {error}") from None
        if corner.res not in PASSIVES or corner.cap not in PASSIVES:
            raise KitError(f"{path}: corner {corner.name} has passives {corner.res}/{corner.cap}, not typ, high or low")
        found.append(corner)
    if not found:
        raise KitError(f"{path}: no [[corner]] entries")
    return found


def strip_comment(line):
    for mark in (";", "$ "):
        if mark in line:
            line = line[:line.index(mark)]
    return line.rstrip()


def cards(path):
    """The lines of a SPICE file with continuations joined and comments dropped, each with its first line number."""
    path = Path(path)
    try:
        text = path.read_text(errors="strict")
    except FileNotFoundError:
        raise KitError(f"{path}: no such model file") from None
    except (UnicodeDecodeError, OSError) as error:
        raise KitError(f"{path}: cannot be read ({error})") from None
    joined = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        line = strip_comment(line)
        if line.startswith("+"):
            if not joined:
                raise KitError(f"{path}:{number}: continuation with no card before it")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:].strip())
        elif line:
            joined.append((number, line))
    return joined


def assignments(text, where):
    """name = expression pairs of a .param card or of a parameter list, split at the top level only."""
    text = text.lower()
    marks, depth = [], 0
    for match in ASSIGNMENT.finditer(text):
        depth = sum(text[:match.start()].count(o) - text[:match.start()].count(c) for o, c in ("()", "{}"))
        depth += text[:match.start()].count("'") % 2
        if depth == 0:
            marks.append(match)
    if not marks:
        if text.strip():
            raise KitError(f"{where}: no parameter assignment in '{text.strip()[:80]}'")
        return []
    if text[:marks[0].start()].strip():
        raise KitError(f"{where}: garbled parameter list '{text.strip()[:80]}'")
    pairs = []
    for k, match in enumerate(marks):
        end = marks[k + 1].start() if k + 1 < len(marks) else len(text)
        expression = text[match.end():end].strip()
        if not expression:
            raise KitError(f"{where}: {match[1]} has no value")
        pairs.append((match[1], expression))
    return pairs


def nominal_random(mean, *rest):
    return mean


FUNCTIONS = {"agauss": nominal_random, "gauss": nominal_random, "aunif": nominal_random, "unif": nominal_random,
             "exp": math.exp, "sqrt": math.sqrt, "abs": abs, "max": max, "min": min, "log": math.log,
             "ln": math.log, "pow": math.pow, "floor": math.floor, "ceil": math.ceil, "int": int}
OPERATORS = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b, ast.Mult: lambda a, b: a * b,
             ast.Div: lambda a, b: a / b, ast.Pow: lambda a, b: a ** b}


class Scope:
    """Named expressions of the model files, evaluated when asked for, with random functions at their mean."""

    def __init__(self, parent=None):
        self.parent = parent
        self.raw = {}
        self.done = {}

    def define(self, name, expression, where):
        self.raw[name.lower()] = (expression, where)
        self.done.pop(name.lower(), None)

    def set(self, name, value):
        self.raw[name.lower()] = (repr(value), "set")
        self.done[name.lower()] = float(value)

    def knows(self, name):
        return name in self.raw or (self.parent is not None and self.parent.knows(name))

    def value(self, name, stack=()):
        name = name.lower()
        if name in self.done:
            return self.done[name]
        if name not in self.raw:
            if self.parent is not None and self.parent.knows(name):
                return self.parent.value(name, stack)
            raise KitError(f"parameter {name} is not defined in the kit's model files")
        if name in stack:
            raise KitError(f"parameter {name} is defined through itself")
        expression, where = self.raw[name]
        self.done[name] = self.evaluate(expression, where, stack + (name,))
        return self.done[name]

    def evaluate(self, expression, where="expression", stack=()):
        text = expression.strip().lower().replace("{", "(").replace("}", ")").replace("'", " ").replace('"', " ")
        text = text.strip().replace("^", "**")
        text = NUMBER_SUFFIX.sub(lambda match: f"({match[1]}*{SUFFIX[match[2]]!r})", text)
        try:
            tree = ast.parse(text, mode="eval")
        except SyntaxError:
            raise KitError(f"{where}: cannot read the expression '{expression.strip()[:80]}'") from None
        try:
            return float(self.node(tree.body, where, stack))
        except (ArithmeticError, ValueError, TypeError) as error:
            raise KitError(f"{where}: '{expression.strip()[:80]}' cannot be evaluated ({error})") from None

    def node(self, item, where, stack):
        if isinstance(item, ast.Constant) and isinstance(item.value, (int, float)):
            return item.value
        if isinstance(item, ast.Name):
            return self.value(item.id, stack)
        if isinstance(item, ast.UnaryOp) and isinstance(item.op, (ast.USub, ast.UAdd)):
            value = self.node(item.operand, where, stack)
            return -value if isinstance(item.op, ast.USub) else value
        if isinstance(item, ast.BinOp) and type(item.op) in OPERATORS:
            return OPERATORS[type(item.op)](self.node(item.left, where, stack), self.node(item.right, where, stack))
        if isinstance(item, ast.Call) and isinstance(item.func, ast.Name) and item.func.id in FUNCTIONS and not item.keywords:
            return FUNCTIONS[item.func.id](*(self.node(argument, where, stack) for argument in item.args))
        raise KitError(f"{where}: unexpected term '{ast.unparse(item)[:60]}' in an expression")


@dataclass
class Subcircuit:
    name: str
    pins: tuple
    params: list
    body: list
    where: str

    def scope(self, parent, **given):
        scope = Scope(parent)
        for name, expression in self.params:
            scope.define(name, expression, self.where)
        for name, value in given.items():
            scope.set(name, value)
        for kind, pairs in self.body:
            if kind == "param":
                for name, expression in pairs:
                    scope.define(name, expression, self.where)
        return scope

    def elements(self, prefix):
        return [pairs for kind, pairs in self.body if kind == prefix]

    def models(self):
        return {name: dict(pairs) for kind, (name, pairs) in ((k, p) for k, p in self.body if k == "model")}


def subcircuit(path, name):
    """A .subckt block of a model file: its pins, default parameters, .param cards, elements and models."""
    found = None
    for number, line in cards(path):
        words = line.split()
        head = words[0].lower()
        where = f"{path}:{number}"
        if head == ".subckt" and found is not None:
            break
        if head == ".subckt" and len(words) > 1 and words[1].lower() == name:
            pins = [word for word in words[2:] if "=" not in word]
            rest = line.split(None, 2 + len(pins))[-1] if len(words) > 2 + len(pins) else ""
            found = Subcircuit(name, tuple(pins), assignments(rest, where) if "=" in rest else [], [], where)
        elif found is None:
            continue
        elif head == ".ends":
            return found
        elif head == ".param":
            found.body.append(("param", assignments(line[len(".param"):], where)))
        elif head == ".model":
            if len(words) < 3:
                raise KitError(f"{where}: garbled .model card")
            found.body.append(("model", (words[1].lower(), assignments(line.split(None, 3)[3] if len(words) > 3 else "", where))))
        elif head[0] in "rc":
            words = re.sub(r"\s*=\s*", "=", line).split()
            nodes = [word for word in words[:4] if "=" not in word]
            rest = " ".join(words[len(nodes):])
            found.body.append((head[0], (words[0].lower(), tuple(nodes[1:]), dict(assignments(rest, where)))))
    if found is None:
        raise KitError(f"{path}: no subcircuit {name}")
    raise KitError(f"{path}: subcircuit {name} has no .ends")


class ModelFiles:
    """The kit's model files, read at a corner. Nothing here is a constant of the code."""

    def __init__(self, name=KIT, root=None):
        root = root or os.environ.get("PDK_ROOT")
        if not root:
            raise KitError("PDK_ROOT is not set")
        self.name = name
        self.root = Path(root) / name
        if not self.root.is_dir():
            raise KitError(f"kit {name} is not installed under {root}")
        self.combined = self.root / "libs.tech" / "combined"
        self.library = self.combined / "sky130.lib.spice"
        self.magic = self.root / "libs.tech" / "magic" / f"{name}.tcl"
        for path in (self.library, self.magic):
            if not path.is_file():
                raise KitError(f"kit {name} under {root} has no {path.relative_to(self.root)}")
        self.scopes = {}

    def section(self, corner, mismatch=False):
        """The .param and .include cards of the kit library's section for a corner, with whole paths.

        The legacy discrete models of the section (rf devices, special cells) are left out, because no device of the
        design uses them and they take most of the load time; the 3.3 V devices and passives are in the continuous
        files.
        """
        name = corner.process + ("_mm" if mismatch else "")
        text = self.library.read_text(errors="replace")
        match = re.search(rf"^\.lib {re.escape(name)}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
        if not match:
            raise KitError(f"{self.library}: no section {name}")
        res, rescap_res = PASSIVES[corner.res]
        cap, rescap_cap = PASSIVES[corner.cap]
        if (corner.res == "typ") != (corner.cap == "typ"):
            raise KitError(f"corner {corner.name}: the kit moves res and cap together, so both are typ or neither")
        lines = []
        for line in match[1].splitlines():
            words = [word.strip("\"'") for word in line.split()]
            if not words or words[0].startswith("*"):
                continue
            if words[0] == ".param":
                lines.append(line.strip())
            elif words[0] == ".include" and len(words) == 2:
                if words[1].startswith("corners/"):
                    continue
                include = words[1].replace("parameters_res_nom", f"parameters_res_{res}")
                include = include.replace("parameters_cap_nom", f"parameters_cap_{cap}")
                include = include.replace("res_typical__cap_typical", f"res_{rescap_res}__cap_{rescap_cap}")
                path = self.combined / include
                if not path.is_file():
                    raise KitError(f"{self.library}: section {name} includes {include}, which is missing")
                lines.append(f".include {path}")
            elif words[0].startswith("."):
                raise KitError(f"{self.library}: unexpected card '{line.strip()[:60]}' in section {name}")
        return lines

    def header(self, corner, mismatch=False, seed=None):
        lines = self.section(corner, mismatch)
        lines += [f".option seed={seed or 1}", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
        lines += [f".param {name}={value}" for name, value in corner.params]
        return "\n".join(lines) + "\n"

    def files(self, corner):
        return [Path(line.split()[1]) for line in self.section(corner) if line.startswith(".include")]

    def scope(self, corner):
        """Every .param of the corner's model files, and the switches of its section (mismatch off)."""
        key = (corner.process, corner.res, corner.cap)
        if key in self.scopes:
            return self.scopes[key]
        scope = Scope()
        for line in self.section(corner):
            words = line.split()
            if words[0] == ".param":
                for name, expression in assignments(line[len(".param"):], str(self.library)):
                    scope.define(name, expression, str(self.library))
            else:
                inside = False
                for number, card in cards(words[1]):
                    head = card.split()[0].lower()
                    if head in (".subckt", ".ends"):
                        inside = head == ".subckt"
                    elif head == ".param" and not inside:
                        for name, expression in assignments(card[len(".param"):], f"{words[1]}:{number}"):
                            scope.define(name, expression, f"{words[1]}:{number}")
        scope.set("mc_mm_switch", 0)
        scope.set("mc_pr_switch", 0)
        self.scopes[key] = scope
        return scope

    def value(self, corner, name):
        return self.scope(corner).value(name)

    def model_file(self, corner, stem):
        for path in self.files(corner):
            if path.name == stem:
                return path
        raise KitError(f"the section of corner {corner.name} includes no {stem}")

    def mim(self, corner):
        """MIM capacitance per area, the width offset of the plates and the matching coefficient."""
        return {"ca_ff_um2": self.value(corner, "sw_cap_mim_ca") * 1e15,
                "dw_um": self.value(corner, "sw_cap_mim_dw") * 1e6,
                "matching_pct_um": self.value(corner, "sw_mm_cmim") * 100}

    def mim_capacitance(self, corner, w, l):
        """Capacitance in F of one cap_mim_m3_1 of w by l um, from the kit's own expression for it."""
        block = subcircuit(self.model_file(corner, "models_capacitors.spice"), MIM)
        scope = block.scope(self.scope(corner), w=w, l=l)
        total = 0.0
        for name, nodes, params in block.elements("c"):
            if "c" not in params:
                raise KitError(f"{block.where}: capacitor {name} has no value")
            total += scope.evaluate(params["c"], block.where)
        if total <= 0:
            raise KitError(f"{block.where}: {MIM} has no capacitor")
        return total

    def resistor_parts(self, corner, w, l):
        """Ohms of each resistor of one res_high_po of w by l um at the corner's temperature, head first."""
        block = subcircuit(self.model_file(corner, "models_resistors.spice"), RES)
        scope = block.scope(self.scope(corner), w=w, l=l)
        models = block.models()
        parts = {}
        for name, nodes, params in block.elements("r"):
            model = models.get(nodes[-1]) if len(nodes) == 3 else None
            if model is None or "rsh" not in model or "w" not in params or "l" not in params:
                raise KitError(f"{block.where}: resistor {name} of {RES} is not a sheet resistor with w and l")
            sheet = scope.evaluate(model["rsh"], block.where)
            ohms = sheet * scope.evaluate(params["l"], block.where) / scope.evaluate(params["w"], block.where)
            nominal = scope.evaluate(model.get("tnom", "27"), block.where)
            rise = corner.temp - nominal
            tc1 = scope.evaluate(model["tc1"], block.where) if "tc1" in model else 0.0
            tc2 = scope.evaluate(model["tc2"], block.where) if "tc2" in model else 0.0
            parts[name] = ohms * (1 + tc1 * rise + tc2 * rise * rise)
        if not parts:
            raise KitError(f"{block.where}: {RES} has no resistor")
        return parts

    def resistance(self, corner, w, l):
        return sum(self.resistor_parts(corner, w, l).values())

    def res_high_po(self, corner):
        """Sheet and head resistance, and the matching coefficients of body and head."""
        return {"sheet_ohm": self.value(corner, f"sw_{RES}_rs"),
                "head_ohm_um": self.value(corner, "sw_poly_head_res") * self.res_head_sheet(corner),
                "matching_pct_um": self.value(corner, f"sw_mm_{RES}") * 100,
                "head_matching_pct_um": self.value(corner, "sw_mm_sky130_fd_pr__res_generic_po_head") * 100}

    def res_head_sheet(self, corner):
        block = subcircuit(self.model_file(corner, "models_resistors.spice"), RES)
        return block.scope(self.scope(corner), w=1.0, l=1.0).value("rhead_ps")

    def vt_matching(self, corner, device):
        return self.value(corner, f"sw_mm_vth0_{DEVICES[device]}") * 1e3

    def fingerprint(self, corners_used, decks=()):
        """A short digest of the corners, of every model file their decks include and of the decks themselves."""
        digest = hashlib.sha256()
        for corner in corners_used:
            digest.update(repr(corner).encode())
            for path in self.files(corner):
                digest.update(path.read_bytes())
        for deck in decks:
            digest.update(deck.encode())
        return digest.hexdigest()[:16]

