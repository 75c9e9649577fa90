# Bench measurements

import functools
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from spicelib import RawRead

from gwatta import kit as kitdata


class MeasureError(RuntimeError):
    """A raw file, vector or value cannot give the figure asked for; the message names it."""


# Rounding in start + periods / frequency may put a window a hair outside the data. A
# window may pass the data by this fraction of its length and is clipped to it.
SLACK = 1e-9


# raw files
def read(path, names):
    """Vectors `names` and 'time' of an ngspice transient raw file as float arrays.

    The names are matched case-insensitively and the arrays are keyed by the names as
    given, plus 'time'.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} does not exist")
    try:
        raw = RawRead(path, verbose=False)
        present = {name.lower(): name for name in raw.get_trace_names()}
    except Exception as error:
        raise MeasureError(f"{path} is not a readable raw file ({type(error).__name__}: {error})") from error

    # find every vector asked for
    wanted = list(dict.fromkeys(["time", *names]))
    missing = [name for name in wanted if name.lower() not in present]
    if missing:
        listed = ", ".join(list(present.values())[:8])
        raise MeasureError(f"{path.name} holds no vector {', '.join(missing)} (it holds {listed}, ...)")

    # Load the vectors in one pass. Read one by one, each kept a copy of the whole data block,
    # some 30 times the file's size for the room figures.
    try:
        raw = RawRead(path, traces_to_read=[present[name.lower()] for name in wanted], verbose=False)
    except Exception as error:
        raise MeasureError(f"{path} is not a readable raw file ({type(error).__name__}: {error})") from error
    vectors = {}
    for name in wanted:
        try:
            wave = np.asarray(raw.get_trace(present[name.lower()]).get_wave(0))
        except Exception as error:
            raise MeasureError(f"{path.name}: vector {name} cannot be read ({type(error).__name__}: {error})") \
                from error
        if np.iscomplexobj(wave) and np.any(wave.imag != 0):
            raise MeasureError(f"{path.name}: vector {name} is complex, which a transient never is")
        vectors[name] = wave.real.astype(float)

    # Read time as a trace, because RawRead.get_axis() refused the steady bench's binary
    # file ("does not have an axis"). Take its magnitude, as spicelib does for LTspice.
    for name in vectors:
        if name.lower() == "time":
            vectors[name] = np.abs(vectors[name])
    time = vectors["time"]

    # check the values
    for name, values in vectors.items():
        bad = np.flatnonzero(~np.isfinite(values))
        if bad.size:
            raise MeasureError(f"{path.name}: vector {name} holds {values[bad[0]]} at point {bad[0]}")
        if values.size != time.size:
            raise MeasureError(f"{path.name}: vector {name} has {values.size} points, time has {time.size}")
    if time.size < 3:
        raise MeasureError(f"{path.name} holds {time.size} points, at least 3 are needed")
    steps = np.flatnonzero(np.diff(time) <= 0)
    if steps.size:
        index = steps[0]
        raise MeasureError(f"{path.name}: time does not increase at point {index + 1} "
                           f"({time[index]:.6g} s, then {time[index + 1]:.6g} s)")
    return vectors


# windows
def window(time, frequency, periods):
    """(start, stop) of the last `periods` whole periods, ending at the last time point."""
    if frequency <= 0 or not np.isfinite(frequency):
        raise MeasureError(f"frequency {frequency} Hz is not positive")
    if periods < 1 or periods != int(periods):
        raise MeasureError(f"{periods} periods is not a whole number of at least 1")
    stop = float(time[-1])
    length = periods / frequency
    start = stop - length
    if start < time[0] - SLACK * length:
        raise MeasureError(f"the run lasts {(stop - time[0]) * frequency:.4f} periods, "
                           f"shorter than the {periods} periods asked for")
    return max(start, float(time[0])), stop


def _inside(time, start, stop):
    """Check that [start, stop] lies on the data; return it clipped to the data."""
    if not stop > start:
        raise MeasureError(f"window {start:.6g} s to {stop:.6g} s is empty")
    slack = SLACK * (stop - start)
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasureError(f"window {start:.6g} s to {stop:.6g} s runs past the data "
                           f"({time[0]:.6g} s to {time[-1]:.6g} s)")
    return max(start, time[0]), min(stop, time[-1])


def _clip(time, values, start, stop):
    """Samples inside [start, stop] with the end points interpolated."""
    start, stop = _inside(time, start, stop)
    inside = (time > start) & (time < stop)
    times = np.concatenate([[start], time[inside], [stop]])
    return times, np.interp(times, time, values)


def mean(time, values, start, stop):
    """Time average over [start, stop] by the trapezoid rule."""
    times, samples = _clip(time, values, start, stop)
    return float(np.trapezoid(samples, times) / (times[-1] - times[0]))


# spectrum
def harmonics(time, values, frequency, start, periods, count, points=512):
    """Complex peak amplitudes of harmonics 0 to `count` over `periods` whole periods from `start`.

    Index 0 is the mean. A term a cos(2 pi n f t + phi) gives a exp(j phi) at index n, with
    the phase referred to t = 0 rather than to the start of the window.
    """
    if frequency <= 0 or not np.isfinite(frequency):
        raise MeasureError(f"frequency {frequency} Hz is not positive")
    if periods < 1 or periods != int(periods):
        raise MeasureError(f"{periods} periods is not a whole number of at least 1")
    periods = int(periods)
    if count < 0 or count >= points / 2:
        raise MeasureError(f"harmonic {count} is at or above the Nyquist limit of {points} points a period")
    stop = start + periods / frequency
    _inside(time, start, stop)

    # resample onto a uniform grid, endpoint excluded
    length = points * periods
    grid = start + np.arange(length) / (points * frequency)
    spectrum = np.fft.rfft(np.interp(grid, time, values)) / length

    # pick every harmonic bin, refer the phase to t = 0
    orders = np.arange(count + 1)
    amplitudes = spectrum[orders * periods] * np.where(orders == 0, 1, 2)
    return amplitudes * np.exp(-2j * np.pi * orders * frequency * start)


# power
def power(amplitude, resistance):
    """Power in watts of a peak amplitude into `resistance`."""
    if not resistance > 0:
        raise MeasureError(f"resistance {resistance} ohm is not positive")
    return float(abs(amplitude) ** 2 / (2 * resistance))


def dbm(watts):
    if not (np.isfinite(watts) and watts > 0):
        raise MeasureError(f"power {watts} W has no level in dBm")
    return float(10 * np.log10(watts / 1e-3))


def dbc(harmonic_watts, fundamental_watts):
    if not (np.isfinite(harmonic_watts) and harmonic_watts > 0):
        raise MeasureError(f"harmonic power {harmonic_watts} W has no level in dBc")
    if not (np.isfinite(fundamental_watts) and fundamental_watts > 0):
        raise MeasureError(f"fundamental power {fundamental_watts} W has no level to refer to")
    return float(10 * np.log10(harmonic_watts / fundamental_watts))


# peaks
def peak(values):
    """Largest magnitude of an array."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("no values to take a peak of")
    if not np.all(np.isfinite(values)):
        raise MeasureError("values to take a peak of are not all finite")
    return float(np.abs(values).max())


def _pick(figures, choose, what):
    """(name, value) that `choose` (max or min) picks; of equal figures the first inserted wins."""
    if not figures:
        raise MeasureError(f"no figures to pick the {what} of")
    for name, value in figures.items():
        if not np.isfinite(value):
            raise MeasureError(f"figure {name} is {value}")
    return choose(figures.items(), key=lambda item: item[1])


def largest(figures):
    """(name, value) of the largest figure; of equal figures the first inserted wins."""
    return _pick(figures, max, "largest")


def least(figures):
    """(name, value) of the least figure; of equal figures the first inserted wins."""
    return _pick(figures, min, "least")


# edges and duty
def crossings(time, values, level, rising):
    """Instants where `values` cross `level` upward (rising) or downward, interpolated."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    above = values >= level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    before, after = values[index], values[index + 1]
    return time[index] + (level - before) / (after - before) * (time[index + 1] - time[index])


def _transitions(begins, ends, start, stop):
    """Durations from each begin to the first end after it, where no later begin comes first."""
    if begins.size == 0 or ends.size == 0:
        return []
    following = np.searchsorted(ends, begins, side="right")
    found = following < ends.size
    finish = ends[np.minimum(following, ends.size - 1)]
    limit = np.append(begins[1:], np.inf)
    whole = found & (finish < limit) & (begins >= start) & (finish <= stop)
    return [float(duration) for duration in finish[whole] - begins[whole]]


def edges(time, values, low, high, start, stop):
    """Rise times (low to high) and fall times (high to low) of the whole transitions in [start, stop].

    A rise runs from the last upward crossing of `low` to the first upward crossing of
    `high` after it, and a fall likewise from `high` down to `low`. Both are in seconds.
    """
    if not low < high:
        raise MeasureError(f"low threshold {low} is not below high threshold {high}")
    _inside(time, start, stop)
    rises = _transitions(crossings(time, values, low, True), crossings(time, values, high, True), start, stop)
    falls = _transitions(crossings(time, values, high, False), crossings(time, values, low, False), start, stop)
    if not rises or not falls:
        raise MeasureError(f"{len(rises)} rises and {len(falls)} falls between {low} and {high} "
                           f"from {start:.6g} s to {stop:.6g} s")
    return rises, falls


def duty(time, values, level, start, stop):
    """Fraction of [start, stop] spent above `level`, with the crossings interpolated."""
    times, samples = _clip(time, values, start, stop)
    before, after = samples[:-1] - level, samples[1:] - level
    steps = np.diff(times)

    # take the share of every step above the level, linear within the step
    with np.errstate(divide="ignore", invalid="ignore"):
        share = np.where(before >= 0, np.where(after >= 0, 1.0, before / (before - after)),
                         np.where(after >= 0, after / (after - before), 0.0))
    return float(np.sum(share * steps) / (times[-1] - times[0]))


def at(time, values, instants):
    """Values interpolated at `instants`."""
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasureError(f"instants {instants.min():.6g} s to {instants.max():.6g} s run past the data "
                           f"({time[0]:.6g} s to {time[-1]:.6g} s)")
    return np.interp(instants, time, values)


# switch-on
def switch_on(time, gate, drain, level, start, stop):
    """Drain values at every upward crossing of `level` by `gate` inside [start, stop]."""
    _inside(time, start, stop)
    instants = crossings(time, gate, level, True)
    instants = instants[(instants >= start) & (instants <= stop)]
    if instants.size == 0:
        raise MeasureError(f"the gate never rises through {level} V from {start:.6g} s to {stop:.6g} s")
    return at(time, drain, instants)


# SPICE text
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}


def number(text):
    """A SPICE number with its scale suffix (1.8g, 3m, 10meg); units after the suffix are ignored."""
    match = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*",
                         text.strip().lower())
    if not match:
        raise MeasureError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def _lines(text):
    """Logical lines of a SPICE text, continuations joined, comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


class Parameters(dict):
    """Deck parameters by lower-case name; asking for one that is not a plain number fails."""

    def __missing__(self, key):
        raise MeasureError(f"the deck sets no parameter {key}")

    def __getitem__(self, key):
        value = super().__getitem__(key)
        if value is None:
            raise MeasureError(f"the deck's parameter {key} is not a plain number")
        return value


def parameters(text):
    """Values of every .param line, as ngspice takes them: a later line overrides an earlier one.

    An expression or a garbled value is kept as None, so that reading it fails rather than
    returning an earlier plain value.
    """
    found = Parameters()
    for line in _lines(text):
        if not line.lower().startswith(".param"):
            continue
        for name, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", line[6:]):
            try:
                found[name.lower()] = number(value)
            except MeasureError:
                found[name.lower()] = None
    return found


def instance(text, name):
    """Nets of the instance line `name` (an X line) and the cell it instantiates."""
    for line in _lines(text):
        words = line.split()
        if words[0].lower() == name.lower():
            nets = [word for word in words[1:] if "=" not in word]
            return nets[:-1], nets[-1]
    raise MeasureError(f"no instance {name} in the deck")


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str


def _subcircuits(text):
    """Ports and element lines of every subcircuit of a netlist, by lower-case name."""
    found, open_cells = {}, []
    for line in _lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1:
            open_cells.append((words[1], [word for word in words[2:] if "=" not in word], []))
            found.setdefault(words[1].lower(), open_cells[-1])
        elif head == ".ends" and open_cells:
            open_cells.pop()
        elif open_cells:
            open_cells[-1][2].append(words)
    return found


def _mos(head, model, models):
    """Whether an element line is a MOS to pick: of `models`, or with models None any MOS
    (an M line, or an X or N line of a model named *mos*)."""
    if models is not None:
        return head[0] in "xm" and model in models
    return head[0] == "m" or (head[0] in "xn" and "mos" in model)


def _elements(cells, cell, models, path="", outside=None, within=()):
    """(name, model, nets) of the MOS of `cell` and of the project subcircuits that it holds,
    with the instance path before each name and each inner net."""
    name, ports, lines = cells[cell.lower()]
    if name.lower() in within:
        raise MeasureError(f"subcircuit {name} holds itself through {'.'.join(within)}")
    outside = outside or {}

    def net(word):
        return outside.get(word, path + word)

    for words in lines:
        head = words[0].lower()
        nets = [word for word in words[1:] if "=" not in word]
        if not nets or head[0] not in "xmn":
            continue
        model = nets[-1].lower()

        # descend into a subcircuit of the project
        if head[0] == "x" and model in cells:
            inner = cells[model][1]
            if len(inner) != len(nets) - 1:
                raise MeasureError(f"{path}{words[0]} of {nets[-1]} has {len(nets) - 1} nets, "
                                   f"{nets[-1]} has {len(inner)} ports")
            yield from _elements(cells, model, models, f"{path}{words[0]}.",
                                 dict(zip(inner, map(net, nets[:-1]))), (*within, name.lower()))
        elif _mos(head, model, models):
            yield path + words[0], model, [net(word) for word in nets[:-1]]


def devices(text, cell, models=None):
    """Ports of subcircuit `cell` and its MOS of the given models, or with models None every MOS.

    The MOS inside subcircuits of the netlist that the cell instantiates are picked too, under
    their instance path (xinv.xm1, drain on xinv.out or on the outer net of a port).
    """
    cells = _subcircuits(text)
    if cell.lower() not in cells:
        raise MeasureError(f"no subcircuit {cell} in the netlist")

    # pick, then check the terminals and the names
    found = []
    for name, model, nets in _elements(cells, cell, models):
        if len(nets) != 4:
            raise MeasureError(f"{name} of model {model} has {len(nets)} terminals, not 4")
        if any(device.name.lower() == name.lower() for device in found):
            raise MeasureError(f"{name} is instantiated twice in subcircuit {cell}")
        found.append(Device(name, model, *nets))
    if not found:
        kinds = "MOS" if models is None else f"device of {', '.join(sorted(models))}"
        raise MeasureError(f"subcircuit {cell} holds no {kinds}")
    return cells[cell.lower()][1], found


PAIRS = {"ds": ("drain", "source"), "gd": ("gate", "drain"), "gs": ("gate", "source"),
         "gb": ("gate", "bulk"), "db": ("drain", "bulk"), "sb": ("source", "bulk")}


def terminal_peaks(devices, voltage):
    """Largest abs voltage of each terminal pair over the devices, with the device that sets it.

    `voltage(net)` returns the net's waveform against ground. The result maps each pair
    name (ds, gd, ...) to (peak, device name).
    """
    if not devices:
        raise MeasureError("no devices to take terminal peaks of")
    wave = functools.cache(voltage)

    found = {}
    for pair, (first, second) in PAIRS.items():
        values = {device.name: peak(wave(getattr(device, first)) - wave(getattr(device, second)))
                  for device in devices}
        name, value = largest(values)
        found[pair] = (value, name)
    return found


# room under the kit's maxima
@dataclass(frozen=True)
class Room:
    value: float
    device: str
    model: str
    maximum: float
    instant: float


@functools.cache
def _maxima(kit, model):
    return kit.voltage_max(model)


def maxima(device, kit=None):
    """The kit's voltage maxima {vds, vgs, vgd, vgb, vdb, vsb} of the device's own model."""
    try:
        found = _maxima(kit or kitdata.default(), device.model)
    except kitdata.KitError as error:
        raise MeasureError(f"{device.name} is a {device.model}, which has no voltage maxima in the kit: "
                           f"{error}") from error
    bad = {key: value for key, value in found.items() if not (np.isfinite(value) and value > 0)}
    if bad or set(found) != set(f"v{pair}" for pair in PAIRS):
        raise MeasureError(f"{device.name} is a {device.model}, whose maxima in the kit are {found}")
    return found


def rooms(devices, voltage, time, kit=None):
    """Least room of each terminal pair over every device: figure name (vds_room_v, ...) to Room.

    A device's room is its own model's maximum for the pair less its largest abs voltage across
    the pair over `time`. Every device is judged, and one whose model has no maxima fails.
    """
    if not devices:
        raise MeasureError("no MOS to take the room of")
    limits = {device.name: maxima(device, kit) for device in devices}
    wave = functools.cache(voltage)

    # room of every device, then the least of each pair
    found = {}
    for pair, (first, second) in PAIRS.items():
        each = {}
        for device in devices:
            across = np.abs(wave(getattr(device, first)) - wave(getattr(device, second)))
            maximum = limits[device.name][f"v{pair}"]
            each[device.name] = Room(maximum - peak(across), device.name, device.model, maximum,
                                     float(time[np.argmax(across)]))
        name, _ = least({name: room.value for name, room in each.items()})
        found[f"v{pair}_room_v"] = each[name]
    return found


# testbench figures
# nodes and sources of benches/steady.sp and benches/gate.sp
CELL = "pa_core"
INSTANCE = "xdut"
LOAD = "v(load)"
VSS = "vss"
GATES = {"p": "g_p", "n": "g_n"}
DRAINS = {"p": "drain_p", "n": "drain_n"}
LOAD_OHM = 50.0
MEASURED = 4
MODELS = {"sg13_lv_nmos": "lv", "sg13_lv_pmos": "lv", "sg13_hv_nmos": "hv"}


GROUND = "v(0)"


def with_ground(waves):
    """The vectors with the ground node added as zeros."""
    waves[GROUND] = np.zeros_like(waves["time"])
    return waves


def kinds(found):
    """The devices by kind (lv, hv), each kind that the cell holds; a kind with no device has no
    peaks, so the rows of that kind get no figure. Other models have rooms and no peaks."""
    grouped = {}
    for device in found:
        if device.model in MODELS:
            grouped.setdefault(MODELS[device.model], []).append(device)
    return {kind: grouped[kind] for kind in ("lv", "hv") if kind in grouped}


def isolations(deck):
    """The deck's isolbox instances as (name, well, n-side), nets as the deck names them."""
    found = []
    for line in _lines(deck):
        words = line.split()
        nets = [word for word in words[1:] if "=" not in word]
        if words[0].lower().startswith("x") and nets and nets[-1].lower() == "isolbox":
            if len(nets) != 4:
                raise MeasureError(f"{words[0]} of model isolbox has {len(nets) - 1} terminals, not 3")
            found.append((words[0], nets[0].lower(), nets[1].lower()))
    return found


def well_figures(waves, wells):
    """Each isolated well's peak over its n-side, by isolbox instance, and the largest of them."""
    found = {}
    for instance, well, nside in wells:
        name = f"well_{instance.lower()}_over_nside_v"
        if not re.fullmatch(r"\w+", instance):
            raise MeasureError(f"isolbox {instance} has no name that a figure can carry")
        if name in found:
            raise MeasureError(f"isolbox {instance} is instantiated twice")
        found[name] = float(np.max(waves[f"v({well})"] - waves[f"v({nside})"]))
    if not found:
        return {}
    return {"well_over_nside_v": max(found.values()), **found}


def probes(deck, schematic):
    """Every MOS of the cell and a function from a cell net to its vector name."""
    ports, found = devices(schematic, CELL)
    nets, cell = instance(deck, INSTANCE)
    if cell.lower() != CELL or len(nets) != len(ports):
        raise MeasureError(f"{INSTANCE} in the deck is {cell} with {len(nets)} nets; {CELL} has {len(ports)} ports")
    outside = dict(zip(ports, nets))

    def name(net):
        return f"v({outside[net]})" if net in outside else f"v({INSTANCE}.{net})"
    return found, name


def _stress(found, name, waves, wells, kit=None):
    """Terminal peaks and rooms over the whole run, and each isolated well against its n-side."""
    peaks = {}
    for kind, group in kinds(found).items():
        for pair, (value, _) in terminal_peaks(group, lambda net: waves[name(net)]).items():
            peaks[f"v{pair}_{kind}_peak_v"] = value
    least_rooms = rooms(found, lambda net: waves[name(net)], waves["time"], kit)
    peaks.update({figure: room.value for figure, room in least_rooms.items()})
    peaks.update(well_figures(waves, wells))
    return peaks, least_rooms


def stress_run(raw, deck, schematic, kit=None):
    """The row 6 figures of a run in which the block need not switch (peaks, rooms and wells over
    the whole run) and the Room that sets each room figure."""
    found, name = probes(deck, schematic)
    nets = {net for device in found for net in (device.drain, device.gate, device.source, device.bulk)}
    wells = isolations(deck)
    wanted = sorted({name(net) for net in nets} | {f"v({net})" for _, *pair in wells for net in pair})
    waves = with_ground(read(raw, [wave for wave in wanted if wave != GROUND]))
    return _stress(found, name, waves, wells, kit)


def gate_end(raw, deck, schematic):
    """gate_end_v: the higher switch gate against the block's vss over the last MEASURED periods of
    a run, which shows whether the block is parked at its end."""
    time, gates, start, _ = _gate_waves(raw, deck, schematic)
    inside = time >= start
    return {"gate_end_v": largest({half: float(np.max(voltage[inside])) for half, voltage in gates.items()})[1]}


def steady_figures(raw, deck, schematic):
    """Every steady.* figure of a steady run: raw file path, deck text as run, schematic text."""
    return steady_run(raw, deck, schematic)[0]


def steady_run(raw, deck, schematic, kit=None):
    """The steady.* figures of a steady run and the Room that sets each room figure."""
    values = parameters(deck)
    vdd, vdd_pa, freq, p_in = (values[key] for key in ("vdd", "vdd_pa", "freq", "p_in"))
    found, name = probes(deck, schematic)
    nets = {net for device in found for net in (device.drain, device.gate, device.source, device.bulk)}
    nets |= {VSS, *GATES.values(), *DRAINS.values()}
    wells = isolations(deck)
    wanted = [LOAD, "i(vpa)", "i(vvdd)", "i(vcas)"] + sorted({name(net) for net in nets}
                                                           | {f"v({net})" for _, *pair in wells for net in pair})
    waves = with_ground(read(raw, [wave for wave in wanted if wave != GROUND]))
    vss = name(VSS)
    time = waves["time"]
    start, stop = window(time, freq, MEASURED)

    # output power and second harmonic
    load = harmonics(time, waves[LOAD], freq, start, MEASURED, 2)
    p_out = power(load[1], LOAD_OHM)
    h2 = dbc(power(load[2], LOAD_OHM), p_out)

    # DC powers; the cascode bias counts with the driver
    p_stage = -vdd_pa * mean(time, waves["i(vpa)"], start, stop)
    p_driver = -vdd * mean(time, waves["i(vvdd)"], start, stop) \
        - values["vcas_nom"] * values["supply_scale"] * mean(time, waves["i(vcas)"], start, stop)
    if not (p_stage > 0 and p_driver > 0):
        raise MeasureError(f"DC power of the stage {p_stage} W or of the driver {p_driver} W is not positive")

    peaks, least_rooms = _stress(found, name, waves, wells, kit)

    # drain at switch-on, against the block's vss
    ground = waves[vss]
    von = max(switch_on(time, waves[name(GATES[half])] - ground, waves[name(DRAINS[half])] - ground,
                                0.5 * vdd, start, stop).max() for half in GATES)
    bounce = np.ptp(ground[(time >= start) & (time <= stop)])

    figures = {"pout_dbm": dbm(p_out), "drain_eff_pct": 100 * p_out / p_stage,
               "pae_pct": 100 * (p_out - p_in) / (p_driver + p_stage),
               "pdc_driver_mw": 1e3 * p_driver, "pdc_stage_mw": 1e3 * p_stage,
               "idle_ma": -1e3 * waves["i(vpa)"][0]}
    figures.update(peaks)
    figures.update({"von_drain_pct": 100 * von / vdd_pa, "h2_dbc": h2, "vss_bounce_mv": 1e3 * bounce})
    return figures, least_rooms


def _gate_waves(raw, deck, schematic):
    """Time, each switch gate against the block's vss by half, and the measured window of a run."""
    _, name = probes(deck, schematic)
    wanted = [name(VSS)] + [name(net) for net in GATES.values()]
    waves = with_ground(read(raw, [wave for wave in wanted if wave != GROUND]))
    time = waves["time"]
    start, stop = window(time, parameters(deck)["freq"], MEASURED)
    ground = waves[name(VSS)]
    return time, {half: waves[name(net)] - ground for half, net in GATES.items()}, start, stop


def gate_figures(raw, deck, schematic):
    """edge_ps, duty_p_pct and duty_n_pct of a gate run."""
    vdd = parameters(deck)["vdd"]
    time, gates, start, stop = _gate_waves(raw, deck, schematic)

    # slowest 20-80 edge of either gate, duty of each
    slowest, figures = 0.0, {}
    for half, voltage in gates.items():
        rises, falls = edges(time, voltage, 0.2 * vdd, 0.8 * vdd, start, stop)
        slowest = max(slowest, max(rises), max(falls))
        figures[f"duty_{half}_pct"] = 100 * duty(time, voltage, 0.5 * vdd, start, stop)
    return {"edge_ps": 1e12 * slowest, **figures}


def peak_devices(raw, deck, schematic, periods=None):
    """Each terminal peak with the device that sets it and the instant, over the whole run or
    over the last `periods` periods: figure name to (value, device, time)."""
    values = parameters(deck)
    found, name = probes(deck, schematic)
    nets = {net for device in found for net in (device.drain, device.gate, device.source, device.bulk)}
    waves = with_ground(read(raw, sorted({name(net) for net in nets} - {GROUND})))
    time = waves["time"]
    inside = np.ones(time.size, dtype=bool)
    if periods is not None:
        start, _ = window(time, values["freq"], periods)
        inside = time >= start
    result = {}
    for kind, group in kinds(found).items():
        peaks = terminal_peaks(group, lambda net: waves[name(net)][inside])
        for pair, (value, device_name) in peaks.items():
            device = next(item for item in group if item.name == device_name)
            first, second = PAIRS[pair]
            difference = np.abs(waves[name(getattr(device, first))] - waves[name(getattr(device, second))])[inside]
            result[f"v{pair}_{kind}_peak_v"] = (value, device_name, float(time[inside][np.argmax(difference)]))
    return result


def room_devices(raw, deck, schematic, kit=None):
    """The Room that sets each room figure over the whole run: figure name to Room."""
    found, name = probes(deck, schematic)
    nets = {net for device in found for net in (device.drain, device.gate, device.source, device.bulk)}
    waves = with_ground(read(raw, sorted({name(net) for net in nets} - {GROUND})))
    return rooms(found, lambda net: waves[name(net)], waves["time"], kit)
