# Schematic edits of pa_core

import math
import re

from gwatta.bench import RunError

# cap_cmim at the typical corner: CJ and CJSW of the kit's cmim_core card
CMIM_F_PER_UM2 = 1.5e-15
CMIM_F_PER_UM = 40e-18
CMIM_SIDE_UM = (7.0, 75.0)
GRID_UM = 0.005

# rppd of 1 um width at the typical corner, from an ngspice DC run of 10 and 20 um: 2639 and 5208 ohm
RPPD_OHM_PER_UM = 256.9
RPPD_HEAD_OHM = 70.0


# schematic sizes
def apply(text, sizes):
    """The schematic with the parameters of every named instance stem replaced.

    A stem names XMcs_p and XMcs_n together, or one shared instance such as XCdec. Every
    stem and parameter must already be in the schematic.
    """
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


# passive sizes
def cmim_side(farads, units=1):
    """Side in um of `units` square cap_cmim plates that make `farads` together at the typical corner."""
    each = farads / units
    side = (-4 * CMIM_F_PER_UM + math.sqrt(16 * CMIM_F_PER_UM ** 2 + 4 * CMIM_F_PER_UM2 * each)) / (2 * CMIM_F_PER_UM2)
    side = round(side / GRID_UM) * GRID_UM
    if not CMIM_SIDE_UM[0] <= side <= CMIM_SIDE_UM[1]:
        raise RunError(f"{farads * 1e12:.3g} pF in {units} cap_cmim plates needs a side of {side:.2f} um, "
                       f"outside {CMIM_SIDE_UM[0]} to {CMIM_SIDE_UM[1]} um")
    return side


def cmim_farads(side, units=1):
    return units * (CMIM_F_PER_UM2 * side * side + CMIM_F_PER_UM * 4 * side)


def cmim_plates(farads):
    """Units and side of the plates of one capacitor: one plate up to 3 pF, else plates of about 1.3 pF."""
    units = max(1, math.ceil(farads / 1.35e-12)) if farads > 3e-12 else 1
    return units, cmim_side(farads, units)


def rppd_length(ohms):
    """Length in um of a 1 um rppd of `ohms` at the typical corner."""
    length = round((ohms - RPPD_HEAD_OHM) / RPPD_OHM_PER_UM / GRID_UM) * GRID_UM
    if length < 1.0:
        raise RunError(f"an rppd of {ohms:.0f} ohm is shorter than 1 um")
    return length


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
