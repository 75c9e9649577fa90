# Design point and schematic edits of pa_core

import math
import re
from dataclasses import dataclass
from pathlib import Path

from gwatta.bench import SCHEMATIC, STEADY, RunError

# Width of one switch finger, the widest the model's range allows, and of one driver finger.
SWITCH_FINGER = 10.0
DRIVER_FINGER = 10.0
FINGERS_PER_INSTANCE = 4

# Stage 3 is a NAND with the enable. Its footer is shared by the halves, which pull down in
# turn, so it is sized against one half's nmos. The enable's pull-up only holds a4 at idle.
# Stages 1 and 2 and the cross-coupled inverters (80 um of nmos per half) share a second footer.
# A footer of 4 against 2 took 1.8 ps off the gate-bench edge at ss_hot_low, with the time
# constant of the soft start held.
FOOTER_RATIO = 4.0
ENABLE_PULLUP_UM = 40.0
CROSS_COUPLED_NMOS_UM = 80.0

# Shunt capacitor unit from each drain to vss
SHUNT_LINE = "XCsh_{half} drain_{half} vss cap_cmim w=30u l=30u m={units}"

HALVES = ("p", "n")
UNIT = "w=30u l=30u"

# Each half's cascode gate node of the follower is biased from vcas_f through the same
# rppd as XRcas. About 54 ohm against 30 to 60 pF settles within five periods. A slower
# node would stay off its bias for the whole 24-period run, as vcas_f once did.
FOLLOW_RESISTOR = "w=10u l=1.8u b=0"
FOLLOW_TOP_UNITS = 1


@dataclass(frozen=True)
class Point:
    """The knobs of one pa_core design point."""

    lv_fingers: int
    hv_ratio: float
    series_units: int
    c_secondary_pf: float
    vcas: float
    centre_units: int
    last_stage_um: float
    pn_ratio: float
    taper: float
    shunt_units: int = 0
    nand_scale: float = 1.5
    follow_units: int = 0


# schematic sizes
def instance_sizes(point):
    """Parameters of each instance stem (both halves) for a design point."""
    def fingers(width, finger):
        count = max(1, round(width / finger))
        if count >= FINGERS_PER_INSTANCE:
            return {"w": f"{FINGERS_PER_INSTANCE * finger:g}u", "ng": str(FINGERS_PER_INSTANCE),
                    "m": str(max(1, round(count / FINGERS_PER_INSTANCE)))}
        return {"w": f"{count * finger:g}u", "ng": str(count), "m": "1"}

    sizes = {"XMcs": fingers(SWITCH_FINGER * point.lv_fingers, SWITCH_FINGER),
             "XMcg": fingers(SWITCH_FINGER * point.lv_fingers * point.hv_ratio, SWITCH_FINGER),
             "XCse": {"m": str(point.series_units)},
             "XCct": {"m": str(point.centre_units)}}
    for stage in range(1, 5):
        width = max(2.0, point.last_stage_um / point.taper ** (4 - stage))
        pull_down = width * (point.nand_scale if stage == 3 else 1.0)
        sizes[f"XMn{stage}"] = fingers(pull_down, min(DRIVER_FINGER, pull_down))
        sizes[f"XMp{stage}"] = fingers(width * point.pn_ratio, min(DRIVER_FINGER, width * point.pn_ratio))
        if stage == 3:
            sizes["XMe3"] = fingers(pull_down * FOOTER_RATIO, DRIVER_FINGER)
    first_stages = sum(max(2.0, point.last_stage_um / point.taper ** (4 - stage)) for stage in (1, 2))
    sizes["XMe12"] = fingers(FOOTER_RATIO * (first_stages + CROSS_COUPLED_NMOS_UM), DRIVER_FINGER)
    sizes["XMpe3"] = fingers(ENABLE_PULLUP_UM, DRIVER_FINGER)
    sizes["XCsh"] = {"m": str(point.shunt_units)}
    sizes["XCbot"] = {"m": str(point.follow_units)}
    return sizes


def follower(text, bottom):
    """The schematic with each cascode gate following its drain through a divider of one
    cap_cmim unit over `bottom` units, or on vcas_f at 0."""
    lines = [line for line in text.splitlines() if not re.match(r"X(Ctop|Cbot|Rcg)_[pn]\s", line)]
    lines = [re.sub(r"^(XMcg_([pn])\s+\S+\s+)vcg_\2(?=\s)", r"\g<1>vcas_f", line) for line in lines]
    text = "\n".join(lines) + "\n"
    return follow_drain(text, bottom) if bottom > 0 else text


def shunt(text, units):
    """The schematic with a shunt of `units` cap_cmim units from each drain to vss, or none at 0."""
    lines = [line for line in text.splitlines() if not line.startswith("XCsh_")]
    if units > 0:
        for half in HALVES:
            anchor = next((index for index, line in enumerate(lines) if line.startswith(f"XCse_{half} ")), None)
            if anchor is None:
                raise RunError(f"the schematic has no XCse_{half} to place the shunt beside")
            lines.insert(anchor + 1, SHUNT_LINE.format(half=half, units=units))
    return "\n".join(lines) + "\n"


def apply(text, sizes):
    """The schematic with the parameters of every named instance stem replaced.

    A stem names XMcs_p and XMcs_n together, or one shared instance such as XCdec. Every
    stem and parameter must already be in the schematic, except the drain shunt XCsh and the
    cascode-gate divider XCbot, which are written or left out by their unit counts.
    """
    sizes = dict(sizes)
    if "XCsh" in sizes:
        text = shunt(text, int(sizes.pop("XCsh")["m"]))
    if "XCbot" in sizes:
        text = follower(text, int(sizes.pop("XCbot")["m"]))
    seen = {stem: 0 for stem in sizes}
    lines = []
    for line in text.splitlines():
        match = re.match(r"(X\w+?)(?:_[pn])?\s", line)
        stem = match.group(1) if match else None
        if stem in sizes:
            seen[stem] += 1
            for key, value in sizes[stem].items():
                line, count = re.subn(rf"(?<=\s){key}=\S+", f"{key}={value}", line)
                if count != 1:
                    raise RunError(f"{line.split()[0]} has no parameter {key}")
        lines.append(line)
    missing = [stem for stem, count in seen.items() if count == 0]
    if missing:
        raise RunError(f"the schematic has no instance {', '.join(missing)}")
    return "\n".join(lines) + "\n"


def read_sizes(text, stems):
    """Parameters of the given stems as written in the schematic; both halves must agree."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"(X\w+?)(?:_[pn])?\s", line)
        if not match or match.group(1) not in stems:
            continue
        values = dict(re.findall(r"(?<=\s)(\w+)=(\S+)", line))
        stem = match.group(1)
        if stem in found and found[stem] != values:
            raise RunError(f"the halves of {stem} differ: {found[stem]} and {values}")
        found[stem] = values
    return found


def finger_count(text):
    """MOS fingers of the schematic: ng times m over every kit MOS instance."""
    total = 0
    for line in text.splitlines():
        if re.search(r"\ssg13_(lv|hv)_[np]mos\s", line):
            values = dict(re.findall(r"(?<=\s)(\w+)=(\S+)", line))
            total += int(values.get("ng", 1)) * int(values.get("m", 1))
    return total


# bench settings
def deck_settings(text, settings):
    """The deck with its bench settings (.param values such as vcas_nom) replaced."""
    for name, value in settings.items():
        text, count = re.subn(rf"(^\.param\b.*?\s){name}=\S+", rf"\g<1>{name}={value}", text, flags=re.MULTILINE)
        if count != 1:
            raise RunError(f"the deck sets {name} {count} times, not once")
    return text


def bench_settings(point):
    return {"vcas_nom": f"{point.vcas:.3f}", "c_sec": f"{point.c_secondary_pf:.3f}p"}


def netlists(point, schematic=SCHEMATIC, deck=STEADY):
    """The schematic file sized for the point and the deck file with its bench settings, as texts."""
    cells = apply(Path(schematic).read_text(), instance_sizes(point))
    return cells, deck_settings(Path(deck).read_text(), bench_settings(point))


# switch lines
def _switches(text):
    """Line index, drain, gate and cascode node of each half's hv device, checked against its lv switch."""
    lines = text.splitlines()
    found = {}
    for half in HALVES:
        lower = [(index, line.split()) for index, line in enumerate(lines)
                 if line.split()[:1] == [f"XMcs_{half}"]]
        upper = [(index, line.split()) for index, line in enumerate(lines)
                 if line.split()[:1] == [f"XMcg_{half}"]]
        if len(lower) != 1 or len(upper) != 1:
            raise RunError(f"the schematic has {len(lower)} XMcs_{half} and {len(upper)} XMcg_{half} lines, "
                           "not one of each")
        (_, switch), (index, cascode) = lower[0], upper[0]
        if len(cascode) < 6 or cascode[5] != "sg13_hv_nmos" or switch[5:6] != ["sg13_lv_nmos"]:
            raise RunError(f"XMcg_{half} or XMcs_{half} is not written as drain gate source bulk model")
        if cascode[3] != switch[1]:
            raise RunError(f"XMcg_{half} has source {cascode[3]}, but XMcs_{half} has drain {switch[1]}")
        found[half] = {"index": index, "drain": cascode[1], "gate": cascode[2], "x": cascode[3]}
    return lines, found


def _insert(lines, replaced, added):
    """The lines with `replaced[index]` in place of line `index` and `added[index]` after it.

    Every added instance name must be new to the schematic.
    """
    names = {line.split()[0] for line in lines if line.split()}
    for new in (line for group in added.values() for line in group):
        if new.split()[0] in names:
            raise RunError(f"the schematic already has an instance {new.split()[0]}")
    result = []
    for index, line in enumerate(lines):
        result.append(replaced.get(index, line))
        result.extend(added.get(index, []))
    return "\n".join(result) + "\n"


def _units(units):
    if not (isinstance(units, int) and units >= 1):
        raise RunError(f"{units!r} is not a whole number of capacitor units")
    return units


# capacitor on the cascode node
def hold_x(text, units):
    """The schematic with `units` cap_cmim units from each cascode node to vss."""
    lines, found = _switches(text)
    added = {switch["index"]: [f"XCx_{half} {switch['x']} vss cap_cmim {UNIT} m={_units(units)}"]
             for half, switch in found.items()}
    return _insert(lines, {}, added)


# cascode gate that follows the drain
def follow_drain(text, bottom, top=FOLLOW_TOP_UNITS):
    """The schematic with each hv gate on its own node vcg_p / vcg_n, driven from its drain by a
    divider of `top` over `bottom` cap_cmim units and biased from vcas_f through an rppd."""
    lines, found = _switches(text)
    replaced, added = {}, {}
    for half, switch in found.items():
        if switch["gate"] != "vcas_f":
            raise RunError(f"XMcg_{half} has gate {switch['gate']}, not vcas_f")
        node = f"vcg_{half}"
        replaced[switch["index"]] = re.sub(r"^(\S+\s+\S+\s+)vcas_f(?=\s)", rf"\g<1>{node}", lines[switch["index"]])
        added[switch["index"]] = [f"XCtop_{half} {switch['drain']} {node} cap_cmim {UNIT} m={_units(top)}",
                                  f"XCbot_{half} {node} vss cap_cmim {UNIT} m={_units(bottom)}",
                                  f"XRcg_{half} {node} vcas_f vss rppd {FOLLOW_RESISTOR}"]
    return _insert(lines, replaced, added)


# isolated p-well
# Switch fingers of 10 um, four to an instance, as design/pa_core.spice writes them.
FINGER_UM = 10.0
FINGERS = 4

# The isolated well is drawn around a device's rows with a p+ tap ring inside and the NWell ring
# over nBuLay outside it. The isolbox junction is taken over the rows' own area plus RIM_UM on
# every side, and the rows' area per um of width is that of switch_array.
RIM_UM = 2.0

# A well whose n-side is its own drain sits a few millivolts above it while the channel current
# reverses. A well counts as held below its n-side up to WELL_FORWARD_V, where the kit's isolbox
# passes 7 nA in a 150 um well at 125 C.
WELL_FORWARD_V = 0.1


def array_area_per_um(model="sg13_hv_nmos"):
    """Area of switch_array's rows of `model` per um of gate width."""
    from gwatta.layout import switch_array

    array = switch_array.draw(model, fingers=100, width=FINGER_UM)
    box = array.cell.dbbox()
    return box.width() * box.height() / (100 * FINGER_UM)


def well_side(width, area_per_um):
    return math.sqrt(area_per_um * width) + 2 * RIM_UM
