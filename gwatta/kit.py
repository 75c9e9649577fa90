# Kit data


from __future__ import annotations

import ast
import difflib
import functools
import json
import math
import operator
import os
import re
import xml.etree.ElementTree as ET
from dataclasses import dataclass, replace
from pathlib import Path

import pypdf


class KitError(Exception):
    """A kit value is missing or unparsable; the message names file, key and line."""


_MODELS = "libs.tech/ngspice/models"

# Where each kind of value lives inside a kit. Paths and names only, no values.
_KITS = {
    "ihp-sg13g2": {
        "layers": "libs.tech/klayout/tech/sg13g2.lyp",
        "rules": "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json",
        "rules_key": "drc_rules",
        "lef": "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef",
        # Current limits: the process specification's table, by row label and kind of layer.
        "currents": {
            "document": "libs.doc/doc/SG13G2_os_process_spec.pdf",
            "title": "SG13G2 Process Specification",
            "section": "2.15",
            "heading": "Maximum Current Densities",
            "rows": {
                "Metal1": ("Metal1", "metal"),
                "Metal2": ("Metal2", "metal"),
                "Metal3": ("Metal3", "metal"),
                "Metal4": ("Metal4", "metal"),
                "Metal5": ("Metal5", "metal"),
                "TopMetal1": ("TopMetal1", "metal"),
                "TopMetal2": ("TopMetal2", "metal"),
                "Cont": ("Contact", "cut"),
                "Via1": ("Via1", "cut"),
                "Via2": ("Via2", "cut"),
                "Via3": ("Via3", "cut"),
                "Via4": ("Via4", "cut"),
                "TopVia1": ("TopVia1", "cut"),
                "TopVia2": ("TopVia2", "cut"),
            },
        },
        # device -> (parameter file, model card)
        "devices": {
            "sg13_lv_nmos": (f"{_MODELS}/sg13g2_moslv_parm.lib", "sg13g2_lv_nmos_psp"),
            "sg13_lv_pmos": (f"{_MODELS}/sg13g2_moslv_parm.lib", "sg13g2_lv_pmos_psp"),
            "sg13_hv_nmos": (f"{_MODELS}/sg13g2_moshv_parm.lib", "sg13g2_hv_nmos_psp"),
            "sg13_hv_pmos": (f"{_MODELS}/sg13g2_moshv_parm.lib", "sg13g2_hv_pmos_psp"),
        },
        # group -> (corner file, section prefix)
        "corners": {
            "mos_lv": (f"{_MODELS}/cornerMOSlv.lib", "mos_"),
            "mos_hv": (f"{_MODELS}/cornerMOShv.lib", "mos_"),
            "res": (f"{_MODELS}/cornerRES.lib", "res_"),
            "cap": (f"{_MODELS}/cornerCAP.lib", "cap_"),
        },
        # rppd subcircuit and its card; the MIM card is found through the cap corner's includes
        "rppd": f"{_MODELS}/resistors_mod.lib",
        "cmim_card": "cmim_core",
    },
}

VOLTAGE_KEYS = ("vds", "vgs", "vgd", "vgb", "vdb", "vsb")
_TERMINAL = {"drain": "d", "gate": "g", "source": "s", "bulk": "b", "body": "b", "substrate": "b"}

_SOURCE_RE = re.compile(r"^\s*(\d+)\s*/\s*(\d+)\s*$")
_SOA_RE = re.compile(r"\bV([DGSB])([DGSB])_MAX\s*=\s*('[^']*'|\{[^}]*\}|[^\s=]+)", re.I)
_HEADER_RE = re.compile(
    r"^\*\s*maximum\s+(drain|gate|source|bulk|body|substrate)\s*-\s*"
    r"(drain|gate|source|bulk|body|substrate)\s+voltage\s*:\s*(.*?)\s*$",
    re.I,
)
_HEADER_VALUE_RE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*V?$")


def _close(word, choices):
    """' (close: a, b)' for an error message, or ''."""
    near = difflib.get_close_matches(word, list(choices), n=4, cutoff=0.6)
    return f" (close: {', '.join(near)})" if near else ""


def _voltage_key(a, b):
    """Canonical key ('vds', ...) for terminals a, b, or None."""
    for key in ("v" + a + b, "v" + b + a):
        if key in VOLTAGE_KEYS:
            return key
    return None


def _number(raw):
    """float(raw) if raw is a finite number, else None."""
    try:
        value = float(raw)
    except (TypeError, ValueError):
        return None
    return value if math.isfinite(value) else None


# -- current limits ----------------------------------------------------------

UNIT_KIND = {"mA/um": "metal", "mA/cut": "cut"}

_ROW_RE = re.compile(
    r"^(?P<label>\S+)\s+(?P<parameter>[A-Z][A-Z0-9]+)\s+(?P<unit>\S+)\s+(?P<value>\S+)\s+"
    r"(?P<condition>A\.[a-z]+)(?:\s+(?P<comment>.*?))?\s*$"
)
_NARROW_RE = re.compile(r"^w\s*=\s*(\S+)\s*(?:\.\.\.|\u2026)\s*(\S+)\s*[\u00b5\u03bc]m$")
_WIDE_RE = re.compile(r"^w\s*>\s*(\S+)\s*[\u00b5\u03bc]m$")


def _unit(raw):
    """The table's unit as "mA/um", "mA/cut" or "mA"; any other unit comes back as written."""
    text = raw.replace("\u03bc", "u").replace("\u00b5", "u")
    if text == "mA/um":
        return "mA/um"
    if text.lower() in ("ma/cnt", "ma/via", "ma/cut"):
        return "mA/cut"
    return "mA" if text == "mA" else raw


@dataclass(frozen=True)
class CurrentLimit:
    """DC current limit of one layer, as the process specification gives it.

    ``value`` is in mA/um for a metal and in mA per cut for Cont and the vias. A metal with a
    narrow-line figure carries ``narrow_ma`` at any width within ``narrow_width`` (um), and
    ``value`` times its width above that. ``lef`` is the technology LEF's figure where it has one.
    """

    layer: str
    value: float
    unit: str
    document: str
    section: str
    parameter: str
    narrow_ma: float | None = None
    narrow_width: tuple[float, float] | None = None
    narrow_parameter: str | None = None
    lef: float | None = None

    @property
    def source(self):
        parameters = ", ".join(p for p in (self.narrow_parameter, self.parameter) if p)
        return f"{self.document}, section {self.section}, {parameters}"

    def carried(self, width):
        """Current in mA that a line of this metal ``width`` um wide may carry."""
        if self.unit != "mA/um":
            raise KitError(f"{self.layer} is a cut layer ({self.value:g} {self.unit}); it has no line width")
        if self.narrow_width and width <= self.narrow_width[1] + 1e-9:
            return self.narrow_ma if width >= self.narrow_width[0] - 1e-9 else 0.0
        return self.value * width


def pdf_text(path):
    """Text of every page of a PDF, pages joined by newlines."""
    path = Path(path)
    try:
        reader = pypdf.PdfReader(path)
        return "\n".join(page.extract_text() or "" for page in reader.pages)
    except FileNotFoundError:
        raise KitError(f"kit document missing: {path}") from None
    except (OSError, pypdf.errors.PyPdfError, ValueError) as err:
        raise KitError(f"kit document unreadable: {path}: {err}") from None


def current_section(text, where, origin):
    """Lines of the current-limit section of the process specification's text.

    ``where`` holds title, section and heading; ``origin`` names the file in messages.
    """
    lines = text.splitlines()
    title = where["title"]
    first = next((line.strip() for line in lines if line.strip()), "")
    if not first.startswith(title):
        raise KitError(f"{origin}: not the {title}; its first line reads {first!r}")

    # find the heading, then read up to the next numbered section
    heading = f"{where['section']} {where['heading']}"
    starts = [n for n, line in enumerate(lines) if " ".join(line.split()) == heading]
    name = f"{title}, section {heading}"
    if not starts:
        raise KitError(f"{origin}: {name}: no such section heading")
    if len(starts) > 1:
        raise KitError(f"{origin}: {name}: the heading appears {len(starts)} times")
    section = []
    for line in lines[starts[0] + 1:]:
        if re.match(r"^\s*\d+(\.\d+)+\s+[A-Z]", line):
            break
        section.append(line)
    return section


def parse_current_limit(section, layer, label, kind, where, origin):
    """CurrentLimit of ``layer`` from the rows labelled ``label`` in the section's lines.

    A missing, unparsed or doubled row, or a value that is not a positive number, raises a
    KitError naming ``origin``, the section and the row. A unit that is neither per um nor per
    cut comes back as written, for ``settle`` to refuse.
    """
    name = f"{where['title']}, section {where['section']} {where['heading']}"
    lines = [line.strip() for line in section if line.split()[:1] == [label]]
    if not lines:
        raise KitError(f"{origin}: {name}: row {label} (for {layer}) is missing")

    # read each row of the label
    main, narrow = [], []
    for line in lines:
        m = _ROW_RE.match(line)
        if not m:
            raise KitError(f"{origin}: {name}: row {label} is unparsed: {line!r}")
        value = _number(m["value"])
        if value is None or value <= 0:
            raise KitError(f"{origin}: {name}: row {label} {m['parameter']}: "
                           f"{m['value']!r} is not a positive number: {line!r}")
        unit = _unit(m["unit"])
        if unit == "mA" and kind == "metal":
            widths = _NARROW_RE.match(m["comment"] or "")
            low, high = (_number(widths[1]), _number(widths[2])) if widths else (None, None)
            if low is None or high is None or not 0 < low < high:
                raise KitError(f"{origin}: {name}: row {label} {m['parameter']}: "
                               f"no width range 'w = low ... high um' in {line!r}")
            narrow.append((m["parameter"], value, (low, high)))
        else:
            main.append((m["parameter"], value, unit, m["comment"] or "", line))
    if len(main) != 1 or len(narrow) > 1:
        raise KitError(f"{origin}: {name}: row {label} is given {len(lines)} times, "
                       f"expected one limit{' and at most one narrow-line figure' if kind == 'metal' else ''}")

    parameter, value, unit, comment, line = main[0]
    limit = CurrentLimit(layer, value, unit, where["title"], f"{where['section']} {where['heading']}", parameter)
    if narrow:
        narrow_parameter, narrow_ma, widths = narrow[0]
        wide = _WIDE_RE.match(comment)
        if wide and _number(wide[1]) != widths[1]:
            raise KitError(f"{origin}: {name}: row {label} {parameter} starts at w > {wide[1]} um, "
                           f"not at the {widths[1]:g} um where {narrow_parameter} ends: {line!r}")
        limit = replace(limit, narrow_ma=narrow_ma, narrow_width=widths, narrow_parameter=narrow_parameter)
    return limit


def settle(limit, kind, lef, lef_where, origin=None):
    """The limit with the LEF's figure, refused when its unit is not that of its kind or the LEF disagrees.

    The LEF gives one figure for each layer, without a unit for cuts: a cut figure equal to the
    specification's per-cut value is read per cut. ``lef`` is None where the LEF has no figure.
    """
    stated = f"{limit.value:g} {limit.unit} ({limit.source}{f', in {origin}' if origin else ''})"
    given = "the LEF gives no figure" if lef is None else f"{lef_where} gives DCCURRENTDENSITY AVERAGE {lef:g}"
    if UNIT_KIND.get(limit.unit) != kind:
        wanted = "per um of width (mA/um)" if kind == "metal" else "per cut (mA/cut)"
        raise KitError(f"{limit.layer}: the specification states {stated}, "
                       f"which is not {wanted}; {given}")
    if lef is not None and not math.isclose(lef, limit.value, rel_tol=1e-9):
        raise KitError(f"{limit.layer}: the specification states {stated}, but {given}")
    return replace(limit, lef=lef)


# -- passive device models ---------------------------------------------------

RPPD_LEFF = "(b+1)*l+(2/kappa*weff+ps)*b"

_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
_NUMBER_RE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?$", re.I)
_OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}


@dataclass(frozen=True)
class RppdFigures:
    """The rppd model's figures at one corner, in ohm and um."""

    sheet: float
    kappa: float
    width_offset: float
    card_offset: float
    head: float

    def resistance(self, width, leg, legs, space):
        """Model value in ohm of `legs` legs of `leg` um, `width` wide, `space` apart."""
        bends = legs - 1
        weff = width + self.width_offset
        length = legs * leg + (2 / self.kappa * weff + space) * bends
        return self.sheet * length / (weff + self.card_offset) + 2 * self.head / width

    def leg(self, resistance, width, legs, space):
        """Leg length in um that gives `resistance` with `legs` legs."""
        bends = legs - 1
        weff = width + self.width_offset
        squares = (resistance - 2 * self.head / width) * (weff + self.card_offset) / self.sheet
        return (squares - (2 / self.kappa * weff + space) * bends) / legs


@dataclass(frozen=True)
class CmimModel:
    """Area and perimeter terms of the kit's MIM card, in F/um^2 and F/um."""

    area: float
    perimeter: float
    where: str

    def capacitance(self, width, length):
        """Capacitance of one unit of width x length um, in F."""
        return self.area * width * length + 2 * self.perimeter * (width + length)


def _statements(text, start, path):
    """key -> (raw value, line) of the .param and + lines from line index `start` to the next other line."""
    found = {}
    lines = text.splitlines()
    for index in range(start, len(lines)):
        body = lines[index].strip()
        if index > start and not body.startswith("+"):
            break
        body = re.sub(r"^(\.param|\+)", "", body, flags=re.I)
        body = re.sub(r"(;|\$).*$", "", body)
        for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", body):
            if key.lower() in found:
                raise KitError(f"{path}:{index + 1}: {key} is given twice")
            found[key.lower()] = (value, index + 1)
    return found


def _figure(found, key, path, where):
    if key not in found:
        raise KitError(f"{path}: {where} states no {key}")
    raw, line = found[key]
    value = _number(raw)
    if value is None or value <= 0:
        raise KitError(f"{path}:{line}: {key} of {where} is {raw!r}, not a positive number")
    return value


def _line_of(text, pattern, path, what):
    for index, line in enumerate(text.splitlines()):
        if re.match(pattern, line, re.I):
            return index
    raise KitError(f"{path}: no {what}")


def parse_rppd_figures(model_text, corner_text, section, model_path="model file", corner_path="corner file"):
    """RppdFigures of the subcircuit rppd, its card res_rppd and rsh_rppd of the corner section."""
    # read the subcircuit parameters
    start = _line_of(model_text, r"^\s*\.subckt\s+rppd\s", model_path, ".subckt rppd")
    found = _statements(model_text, start + 1, model_path)
    where = ".subckt rppd"
    if "leff" not in found or found["leff"][0].replace(" ", "") != RPPD_LEFF:
        raise KitError(f"{model_path}: {where} gives leff as {found.get('leff', ('nothing',))[0]!r}, "
                       f"not {RPPD_LEFF}")
    weff = found.get("weff", ("nothing", None))
    offset = re.fullmatch(r"w\+(.+)", weff[0])
    if not offset:
        raise KitError(f"{model_path}:{weff[1]}: {where} gives weff as {weff[0]!r}, not w plus a number")
    found["weff_offset"] = (offset[1], weff[1])
    kappa = _figure(found, "kappa", model_path, where)
    width_offset = _figure(found, "weff_offset", model_path, where) * 1e6
    head = _figure(found, "rzspec", model_path, where) * 1e6

    # read the card parameters
    card = _line_of(model_text, r"^\s*\.model\s+res_rppd\s", model_path, ".model res_rppd")
    found = _statements(model_text, card + 1, model_path)
    if found.get("rsh", ("",))[0].lower() != "rsh_rppd":
        raise KitError(f"{model_path}: .model res_rppd takes rsh from {found.get('rsh', ('nothing',))[0]!r}, "
                       f"not rsh_rppd")
    # The r3_cmc card applies xw in um: ngspice matched the formula at w = 0.5 and 2 um only so.
    card_offset = _figure(found, "xw", model_path, ".model res_rppd")

    # read the corner's sheet resistance
    _line_of(corner_text, rf"^\s*\.lib\s+{re.escape(section)}\s*$", corner_path, f".LIB {section}")
    params, _, lines = section_params(corner_text, section)
    found = {key: (params[key], lines[key]) for key in params}
    sheet = _figure(found, "rsh_rppd", corner_path, f".LIB {section}")
    return RppdFigures(sheet, kappa, width_offset, card_offset, head)


def _spice_number(word):
    m = _NUMBER_RE.match(word.strip())
    if not m:
        return None
    return float(m[1]) * _SUFFIX.get((m[2] or "").lower(), 1.0)


def _evaluate(text, params, where):
    """A parameter expression of numbers, names and + - * /, in SI units."""

    def walk(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id.lower() in params:
            return _evaluate(params[node.id.lower()], params, where)
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            value = walk(node.operand)
            return -value if isinstance(node.op, ast.USub) else value
        if isinstance(node, ast.BinOp) and type(node.op) in _OPERATORS:
            return _OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        raise ValueError

    plain = text.strip().strip("'{}")
    number = _spice_number(plain)
    if number is not None:
        return number
    try:
        value = walk(ast.parse(plain, mode="eval").body)
    except (SyntaxError, ValueError, ZeroDivisionError, RecursionError):
        raise KitError(f"{where}: {text!r} is not a number or a known parameter") from None
    if not math.isfinite(value):
        raise KitError(f"{where}: {text!r} is not finite")
    return value


def section_params(text, section):
    """Parameters (name -> expression), included file names and the line of each parameter, of one .LIB section."""
    params, includes, lines, inside = {}, [], {}, False
    for number, line in enumerate(text.splitlines(), 1):
        if re.match(rf"^\s*\.lib\s+{re.escape(section)}\s*$", line, re.I):
            inside = True
        elif inside and re.match(r"^\s*\.endl\b", line, re.I):
            break
        elif inside:
            param = re.match(r"^\s*\.param\s+(\w+)\s*=\s*(.+?)\s*$", line, re.I)
            include = re.match(r"^\s*\.include\s+['\"]?([^'\"\s]+)", line, re.I)
            if param:
                params[param[1].lower()] = param[2]
                lines[param[1].lower()] = number
            elif include:
                includes.append(include[1])
    return params, includes, lines


def parse_cmim_card(text, card, params, path):
    """(CJ, CJSW) of the first ``.model card`` in a model file's text, or None where it has none."""
    lines = text.splitlines()
    for number, line in enumerate(lines, 1):
        if not re.match(rf"^\s*\.model\s+{card}\s", line, re.I):
            continue

        # join the continuation lines
        statement = line
        for more in lines[number:]:
            if not more.lstrip().startswith("+"):
                break
            statement += " " + more.lstrip()[1:]

        # evaluate CJ and CJSW in the section's parameters
        where = f"{path}:{number}: .model {card}"
        values = dict((key.upper(), value) for key, value in re.findall(r"(\w+)\s*=\s*([^\s()]+)", statement))
        missing = [key for key in ("CJ", "CJSW") if key not in values]
        if missing:
            raise KitError(f"{where} has no {' or '.join(missing)}")
        area = _evaluate(values["CJ"], params, f"{where} CJ")
        perimeter = _evaluate(values["CJSW"], params, f"{where} CJSW")
        if area <= 0 or perimeter < 0:
            raise KitError(f"{where}: CJ {area:g} and CJSW {perimeter:g} must be positive")
        # The card takes w and l in um as plain numbers (sf = 1e-6), so CJ is per um^2 and CJSW per um.
        return area, perimeter
    return None


class Kit:
    """One process kit, read from ``pdk_root/name`` (default ``$PDK_ROOT/ihp-sg13g2``)."""

    def __init__(self, name="ihp-sg13g2", pdk_root=None):
        if name not in _KITS:
            raise KitError(f"unknown kit {name!r}: gwatta reads only {', '.join(sorted(_KITS))}")
        if pdk_root is None:
            pdk_root = os.environ.get("PDK_ROOT", "")
            if not pdk_root.strip():
                raise KitError(
                    f"PDK_ROOT is not set: set it to the folder that holds {name} "
                    f"(the kit is read from $PDK_ROOT/{name}), or pass pdk_root"
                )
        root = Path(pdk_root).expanduser() / name
        if not root.is_dir():
            raise KitError(f"kit folder {root} does not exist (pdk_root {pdk_root})")
        self.name = name
        self.root = root
        self._where = _KITS[name]
        self._texts = {}  # path -> file text, each file read once
        self._parsed = {}  # (kind, path) -> parsed table

    def __repr__(self):
        return f"Kit({self.name!r}, root={str(self.root)!r})"

    # -- files ---------------------------------------------------------------

    def _path(self, rel):
        return self.root / rel

    def _text(self, rel):
        path = self._path(rel)
        if path not in self._texts:
            try:
                self._texts[path] = path.read_text(encoding="utf-8")
            except FileNotFoundError:
                raise KitError(f"kit file missing: {path}") from None
            except (OSError, UnicodeDecodeError) as err:
                raise KitError(f"kit file unreadable: {path}: {err}") from None
        return self._texts[path]

    def _table(self, kind, rel, parse):
        key = (kind, rel)
        if key not in self._parsed:
            self._parsed[key] = parse(self._path(rel), self._text(rel))
        return self._parsed[key]

    # -- layers --------------------------------------------------------------

    @staticmethod
    def _parse_layers(path, text):
        try:
            tree = ET.fromstring(text)
        except ET.ParseError as err:
            line, col = err.position
            raise KitError(f"{path}:{line}:{col}: not a layer-properties XML file: {err}") from None
        table = {}  # (layer, purpose) -> list of (layer, datatype), or error text
        for entry in tree.iter():
            if entry.tag not in ("properties", "group-members"):
                continue
            full = (entry.findtext("name") or "").strip()
            layer, dot, purpose = full.partition(".")
            if not dot or not layer or not purpose:
                continue
            source = entry.findtext("source") or ""
            m = _SOURCE_RE.match(source)
            value = (int(m[1]), int(m[2])) if m else f"source {source.strip()!r} is not layer/datatype"
            table.setdefault((layer, purpose), []).append(value)
        return table

    def layer(self, name, purpose="drawing"):
        """(layer, datatype) of ``name.purpose`` as named in the .lyp (drawing, pin, label, text, ...)."""
        rel = self._where["layers"]
        table = self._table("layers", rel, self._parse_layers)
        path = self._path(rel)
        values = table.get((name, purpose))
        if values is None:
            purposes = sorted(p for (n, p) in table if n == name)
            if purposes:
                hint = f"; {name} has purposes {', '.join(purposes)}"
            else:
                hint = f"; no layer {name}" + _close(name, {n for (n, _) in table})
            raise KitError(f"{path}: no entry {name}.{purpose}{hint}")
        for value in values:
            if isinstance(value, str):
                raise KitError(f"{path}: entry {name}.{purpose}: {value}")
        if len(set(values)) > 1:
            raise KitError(f"{path}: entry {name}.{purpose} is given twice, as {sorted(set(values))}")
        return values[0]

    # -- design rules --------------------------------------------------------

    def _parse_rules(self, path, text):
        def pairs(items):
            out = {}
            for key, value in items:
                out.setdefault(key, []).append(value)
            return out

        try:
            data = json.loads(text, object_pairs_hook=pairs)
        except json.JSONDecodeError as err:
            line = (text.splitlines() or [""])[min(err.lineno, len(text.splitlines())) - 1].strip()
            raise KitError(f"{path}:{err.lineno}: unparsable JSON ({err.msg}) at: {line}") from None
        top = self._where["rules_key"]
        rules = data.get(top) if isinstance(data, dict) else None
        if not rules or len(rules) != 1 or not isinstance(rules[0], dict):
            raise KitError(f"{path}: no single object {top!r} at top level")
        return rules[0]

    def rule(self, name):
        """Value of design rule ``name`` ("Cnt.a" or "Cnt_a"), in um for lengths."""
        rel = self._where["rules"]
        rules = self._table("rules", rel, self._parse_rules)
        path = self._path(rel)
        key = name.replace(".", "_")
        if key not in rules:
            raise KitError(f"{path}: no rule {key!r}" + _close(key, rules))
        values = rules[key]
        if len(values) > 1:
            raise KitError(f"{path}: rule {key!r} is given {len(values)} times: {values}")
        value = values[0]
        number = None if isinstance(value, bool) or not isinstance(value, (int, float)) else _number(value)
        if number is None:
            raise KitError(f"{path}: rule {key!r} is {value!r}, not a number")
        return number

    @functools.cached_property
    def grid(self):
        """Manufacturing grid in um, rule "grid" of the rule file."""
        grid = self.rule("grid")
        if grid <= 0:
            raise KitError(f"{self._path(self._where['rules'])}: rule 'grid' is {grid}, not positive")
        return grid

    # -- current density -----------------------------------------------------

    @staticmethod
    def _parse_lef(path, text):
        clean = re.sub(r"#[^\n]*", "", text)  # comments out, line numbers kept
        blocks = {}  # layer -> list of [(tokens, line)] of its DCCURRENTDENSITY statements
        block_re = re.compile(r"^[ \t]*LAYER[ \t]+(\S+)[ \t]*$(.*?)^[ \t]*END[ \t]+\1[ \t]*$", re.M | re.S)
        for m in block_re.finditer(clean):
            densities = []
            offset = m.start(2)
            for statement in m[2].split(";"):
                tokens = statement.split()
                if tokens:
                    if tokens[0].upper() == "DCCURRENTDENSITY":
                        line = clean.count("\n", 0, offset + len(statement) - len(statement.lstrip())) + 1
                        densities.append((tokens, line))
                offset += len(statement) + 1
            blocks.setdefault(m[1], []).append(densities)
        return blocks

    def _lef_density(self, layer):
        """(value, "file:line") of the LEF's DCCURRENTDENSITY AVERAGE for ``layer``."""
        rel = self._where["lef"]
        blocks = self._table("lef", rel, self._parse_lef)
        path = self._path(rel)
        if layer not in blocks:
            raise KitError(f"{path}: no LAYER {layer}" + _close(layer, blocks))
        if len(blocks[layer]) > 1:
            raise KitError(f"{path}: LAYER {layer} is defined {len(blocks[layer])} times")
        densities = blocks[layer][0]
        if not densities:
            raise KitError(f"{path}: LAYER {layer} has no DCCURRENTDENSITY")
        if len(densities) > 1:
            raise KitError(f"{path}: LAYER {layer} has {len(densities)} DCCURRENTDENSITY statements")
        tokens, line = densities[0]
        value = _number(tokens[2]) if len(tokens) == 3 and tokens[1].upper() == "AVERAGE" else None
        if value is None:
            raise KitError(
                f"{path}:{line}: LAYER {layer}: DCCURRENTDENSITY of {layer} is "
                f"'{' '.join(tokens)}', not 'DCCURRENTDENSITY AVERAGE <number>'"
            )
        return value, f"{path}:{line}"

    def current_density(self, layer):
        """The LEF's DC average current limit of ``layer``: mA/um for a metal, mA per cut for a via.

        The LEF states no unit for its cut figures; ``current_limit`` settles them as per cut.
        """
        return self._lef_density(layer)[0]

    def current_limit(self, layer):
        """CurrentLimit of ``layer`` from the SG13G2 Process Specification, section 2.15.

        Metals are in mA/um, with the narrow-line current where the table gives one; Cont and
        the vias are in mA per cut. Where the technology LEF has a figure for the layer it must
        agree with the specification's.
        """
        where = self._where["currents"]
        rows = where["rows"]
        if layer not in rows:
            raise KitError(f"no current limit for layer {layer!r}: kit {self.name} gives them for "
                           f"{', '.join(rows)}" + _close(layer, rows))
        label, kind = rows[layer]
        rel = where["document"]
        path = self._path(rel)
        key = ("document", rel)
        if key not in self._parsed:
            self._parsed[key] = current_section(pdf_text(path), where, path)
        limit = parse_current_limit(self._parsed[key], layer, label, kind, where, path)

        # cross-check the LEF where it has a figure (it has none for Cont)
        blocks = self._table("lef", self._where["lef"], self._parse_lef)
        stated = any(densities for densities in blocks.get(layer, []))
        lef, lef_where = self._lef_density(layer) if stated else (None, None)
        return settle(limit, kind, lef, lef_where, path)

    # -- device voltage maxima -----------------------------------------------

    @staticmethod
    def _parse_cards(path, text):
        """card name -> list of (key, raw value, line, what) statements (list of lists if duplicated)."""
        lines = text.splitlines()
        cards = {}
        for i, line in enumerate(lines):
            m = re.match(r"^\s*\.model\s+(\S+)", line, re.I)
            if not m:
                continue
            statements = []
            # The header is the comment block directly above the card: it ends at
            # the first line above that is neither a comment nor blank, so the
            # comments of an earlier card never count for this one.
            j = i - 1
            while j >= 0 and (not lines[j].strip() or lines[j].lstrip().startswith("*")):
                h = _HEADER_RE.match(lines[j].strip())
                if h:
                    key = _voltage_key(_TERMINAL[h[1].lower()], _TERMINAL[h[2].lower()])
                    if key:
                        v = _HEADER_VALUE_RE.match(h[3])
                        statements.append((key, v[1] if v else h[3], j + 1, "header statement"))
                j -= 1
            # The card: its continuation lines, comments and blank lines skipped.
            k = i + 1
            while k < len(lines):
                body = lines[k].strip()
                if body.startswith("+"):
                    body = re.sub(r"(\s\$|;).*$", "", body[1:])
                    for s in _SOA_RE.finditer(body):
                        key = _voltage_key(s[1].lower(), s[2].lower())
                        if key:
                            statements.append((key, s[3], k + 1, f"SOA parameter {s[0].split('=')[0].strip()}"))
                elif body and not body.startswith("*"):
                    break
                k += 1
            cards.setdefault(m[1], []).append(statements)
        return cards

    def voltage_max(self, device):
        """Voltage maxima {vds, vgs, vgd, vgb, vdb, vsb} of ``device`` (e.g. "sg13_lv_nmos"), in V.

        Each is the lowest of the card's SOA parameter and any header statement for it.
        """
        devices = self._where["devices"]
        if device not in devices:
            raise KitError(f"unknown device {device!r}: kit {self.name} maps {', '.join(devices)}")
        rel, card = devices[device]
        cards = self._table("cards", rel, self._parse_cards)
        path = self._path(rel)
        if card not in cards:
            raise KitError(f"{path}: no .model {card} (for {device})")
        if len(cards[card]) > 1:
            raise KitError(f"{path}: .model {card} is defined {len(cards[card])} times")
        limits = {}
        for key, raw, line, what in cards[card][0]:
            value = _number(raw)
            if value is None:
                raise KitError(f"{path}:{line}: {what} of .model {card} is {raw!r}, not a number")
            limits[key] = min(value, limits.get(key, value))
        missing = [key for key in VOLTAGE_KEYS if key not in limits]
        if missing:
            raise KitError(f"{path}: .model {card} states no maximum for {', '.join(missing)}")
        return {key: limits[key] for key in VOLTAGE_KEYS}

    # -- corner sections -----------------------------------------------------

    @staticmethod
    def _parse_sections(path, text):
        """section name (lower case) -> (name as written, line); unterminated ones raise."""
        sections, open_ = {}, None
        for n, line in enumerate(text.splitlines(), 1):
            m = re.match(r"^\s*\.lib\s+(\S+)\s*$", line, re.I)
            if m:
                if open_:
                    raise KitError(f"{path}:{n}: .LIB {m[1]} opens inside .LIB {open_[0]} (line {open_[1]})")
                open_ = (m[1], n)
                sections.setdefault(m[1].lower(), []).append(open_)
            elif re.match(r"^\s*\.endl\b", line, re.I):
                if not open_:
                    raise KitError(f"{path}:{n}: .ENDL without .LIB")
                open_ = None
        if open_:
            raise KitError(f"{path}:{open_[1]}: .LIB {open_[0]} has no .ENDL")
        return sections

    def corner_lib(self, group, corner):
        """(file, section) to ``.lib`` for ``corner`` ("tt", "ss", "typ", "wcs", ...) of ``group``.

        Groups: mos_lv, mos_hv, res, cap. A full section name ("mos_tt") is taken as is.
        """
        groups = self._where["corners"]
        if group not in groups:
            raise KitError(f"unknown corner group {group!r}: kit {self.name} has {', '.join(groups)}")
        rel, prefix = groups[group]
        sections = self._table("sections", rel, self._parse_sections)
        path = self._path(rel)
        wanted = corner if corner.lower().startswith(prefix) else prefix + corner
        found = sections.get(wanted.lower())
        if not found:
            raise KitError(
                f"{path}: no section .LIB {wanted} for {group} corner {corner!r}; "
                f"sections: {', '.join(s[0][0] for s in sections.values())}"
            )
        if len(found) > 1:
            raise KitError(f"{path}: .LIB {wanted} is defined {len(found)} times (lines {[n for _, n in found]})")
        return path, found[0][0]

    # -- passive device models -----------------------------------------------

    def rppd_figures(self, corner="typ"):
        """RppdFigures of the rppd subcircuit and its card, with rsh_rppd of a res corner ("typ", "wcs", ...)."""
        corner_path, section = self.corner_lib("res", corner)
        rel = self._where["rppd"]
        corner_text = self._text(self._where["corners"]["res"][0])
        return parse_rppd_figures(self._text(rel), corner_text, section, self._path(rel), corner_path)

    def cmim_model(self, corner="typ"):
        """CmimModel of the MIM card, its CJ and CJSW taken at a cap corner ("typ", "bcs", "wcs")."""
        rel = self._where["corners"]["cap"][0]
        path, section = self.corner_lib("cap", corner)
        card = self._where["cmim_card"]
        params, includes, _ = section_params(self._text(rel), section)

        # find the card in an included file
        for name in includes:
            include = Path(rel).parent / name
            found = parse_cmim_card(self._text(include), card, params, self._path(include))
            if found:
                return CmimModel(*found, f"{self._path(include).name} .model {card}, {path.name} .lib {section}")
        raise KitError(f"no .model {card} in the files that {path} .lib {section} includes")


@functools.cache
def default() -> Kit:
    """The kit of this environment, ``Kit()`` made once."""
    return Kit()
