# Starts of the steady bench

import argparse
import re
import sys
from functools import partial
from pathlib import Path

from gwatta import design, measure
from gwatta.bench import STEADY, RunError

# Every start is the steady bench with some of its settings or sources changed, so the
# network is written once. The drive and the enable act from FIRST_INSTANT where a start has
# them at once, and a ramped supply or bias rises over RAMP_PERIODS.
FIRST_INSTANT = 1e-3
RAMP_PERIODS = 10
EN_UNDER_RF_PERIODS = 5
VCAS_LATE_PERIODS = 20
SUPPLY_RAMP_PERIODS = RAMP_PERIODS

# en is lowered under full drive in steady state, and the run goes on until the soft stop has
# parked both switch gates (28 to 32 ns at the fast corners) and the drains have settled.
EN_FALLS_PERIODS = 20
STOP_PERIODS = 72

# The DC bias of the upper gates settles with a time constant near 5 ns (9 periods), so a start
# that moves vcas or the supply runs on for BIAS_SETTLE_PERIODS periods. The long run checks that
# the steady bench has settled too.
BIAS_SETTLE_PERIODS = 60
LONG_RUN_PERIODS = 250


def source(deck, name, value):
    """The deck with the value of its voltage source `name` replaced."""
    text, count = re.subn(rf"^({re.escape(name)} \S+ \S+) .*$", rf"\g<1> {value}", deck, flags=re.MULTILINE)
    if count != 1:
        raise RunError(f"the deck has {count} lines of source {name}, not one")
    return text


def _tran(deck):
    """Step and stop of the deck's one tran line, as written."""
    found = re.findall(r"^tran (\S+) (\S+)", deck, flags=re.MULTILINE)
    if len(found) != 1:
        raise RunError(f"the deck has {len(found)} tran lines, not one")
    return found[0]


def extended(deck, periods):
    """The deck with its transient run `periods` periods longer."""
    step, stop = _tran(deck)
    longer = measure.number(stop) + periods / measure.parameters(deck)["freq"]
    return re.sub(r"^tran \S+ \S+", f"tran {step} {longer:.6g}", deck, flags=re.MULTILINE)


def ramp(start, periods, level):
    """A pwl value at 0 until `start` periods, then rising to `level` over `periods` periods."""
    if start == 0:
        return f"pwl(0 0 {{{periods}*period}} {{{level}}})"
    return f"pwl(0 0 {{{start}*period}} 0 {{{start + periods}*period}} {{{level}}})"


def early_enable(deck):
    """The enable raised at the first instant, before any drive."""
    return design.deck_settings(deck, {"en_at": f"{FIRST_INSTANT:g}"})


def abrupt(deck):
    """Full drive and the enable from the first instant."""
    return design.deck_settings(early_enable(deck), {"ramp": f"{FIRST_INSTANT:g}"})


def en_under_rf(deck, periods=EN_UNDER_RF_PERIODS):
    """Full drive from the first instant into the idle block, the enable raised under it `periods`
    periods in."""
    return design.deck_settings(deck, {"ramp": f"{FIRST_INSTANT:g}", "en_at": f"{periods:g}"})


def rf_with_en_high(deck):
    """The enable high from the operating point on, with no drive there, and full drive arriving at
    the first instant."""
    return source(design.deck_settings(deck, {"ramp": f"{FIRST_INSTANT:g}"}), "Ven", "{vdd}")


def rf_ramped_with_en_high(deck):
    """The enable high from the operating point on, and the drive ramped over the bench's own ramp."""
    return source(deck, "Ven", "{vdd}")


def supply_ramp(deck):
    """The abrupt start with the power-stage supply rising from 0 and vcas already up."""
    return source(abrupt(deck), "Vpa", ramp(0, SUPPLY_RAMP_PERIODS, "vdd_pa"))


def vcas_on_time(deck):
    """The supply ramp with vcas rising beside the supply."""
    text = source(supply_ramp(deck), "Vcas", ramp(0, SUPPLY_RAMP_PERIODS, "vcas_nom*supply_scale"))
    return extended(text, BIAS_SETTLE_PERIODS)


def vcas_late(deck):
    """The supply ramp with vcas held at 0 and rising VCAS_LATE_PERIODS periods late."""
    text = source(supply_ramp(deck), "Vcas", ramp(VCAS_LATE_PERIODS, SUPPLY_RAMP_PERIODS, "vcas_nom*supply_scale"))
    return extended(text, VCAS_LATE_PERIODS + BIAS_SETTLE_PERIODS)


def vcas_absent(deck):
    """The supply ramp with vcas held at 0 throughout."""
    return extended(source(supply_ramp(deck), "Vcas", "0"), BIAS_SETTLE_PERIODS)


def fall(start, periods, level):
    """A pwl value at `level` until `start` periods, then falling to 0 over `periods` periods."""
    return f"pwl(0 {{{level}}} {{{start}*period}} {{{level}}} {{{start + periods}*period}} 0)"


def periods_run(deck):
    """Whole periods of the deck's transient."""
    return round(measure.number(_tran(deck)[1]) * measure.parameters(deck)["freq"])


def supply_falls(deck):
    """The steady run with the power-stage supply falling to 0 at its end, vcas, drive and enable held."""
    text = source(deck, "Vpa", fall(periods_run(deck), RAMP_PERIODS, "vdd_pa"))
    return extended(text, BIAS_SETTLE_PERIODS)


def vcas_falls(deck):
    """The steady run with vcas falling to 0 at its end, the supply, drive and enable held."""
    text = source(deck, "Vcas", fall(periods_run(deck), RAMP_PERIODS, "vcas_nom*supply_scale"))
    return extended(text, BIAS_SETTLE_PERIODS)


def en_falls(deck):
    """The steady run with en lowered in 50 ps EN_FALLS_PERIODS periods in, under full drive, and
    run on for STOP_PERIODS periods after it."""
    found = re.findall(r"^Ven \S+ \S+ (pwl\(.*\{vdd\})\)\s*$", deck, flags=re.MULTILINE)
    if len(found) != 1:
        raise RunError(f"the deck has {len(found)} lines of source Ven that rise to {{vdd}}, not one")
    falling = f"{found[0]} {{{EN_FALLS_PERIODS}*period}} {{vdd}} {{{EN_FALLS_PERIODS}*period+50p}} 0)"
    text = source(deck, "Ven", falling)
    return extended(text, EN_FALLS_PERIODS + STOP_PERIODS - periods_run(text))


def long_run(deck):
    """The steady run, run on for LONG_RUN_PERIODS periods more."""
    return extended(deck, LONG_RUN_PERIODS)


def idle(deck):
    """The block idle: en held low and no drive."""
    return source(design.deck_settings(deck, {"p_in": "0"}), "Ven", "0")


def power_up_vcas_early(deck):
    """The idle block with vcas up and the supply rising from 0."""
    return extended(source(idle(deck), "Vpa", ramp(0, SUPPLY_RAMP_PERIODS, "vdd_pa")), BIAS_SETTLE_PERIODS)


def power_up_vcas_late(deck):
    """The idle block with the supply rising from 0 and vcas VCAS_LATE_PERIODS periods later."""
    text = source(idle(deck), "Vpa", ramp(0, SUPPLY_RAMP_PERIODS, "vdd_pa"))
    text = source(text, "Vcas", ramp(VCAS_LATE_PERIODS, SUPPLY_RAMP_PERIODS, "vcas_nom*supply_scale"))
    return extended(text, VCAS_LATE_PERIODS + BIAS_SETTLE_PERIODS)


def power_down_vcas_up(deck):
    """The idle block with the supply falling to 0 and vcas held up."""
    text = source(idle(deck), "Vpa", fall(periods_run(deck), RAMP_PERIODS, "vdd_pa"))
    return extended(text, BIAS_SETTLE_PERIODS)


CASES = {"ramped drive": lambda deck: deck, "long run": long_run, "early enable": early_enable, "abrupt start": abrupt,
         "en under RF": en_under_rf, "RF with en high": rf_with_en_high,
         "RF ramped with en high": rf_ramped_with_en_high, "supply ramp": supply_ramp,
         "vcas on time": vcas_on_time, "vcas late": vcas_late, "vcas absent": vcas_absent,
         "en falls": en_falls, "supply falls": supply_falls, "vcas falls": vcas_falls,
         "power-up, vcas early": power_up_vcas_early,
         "power-up, vcas late": power_up_vcas_late, "power-down, vcas up": power_down_vcas_up}

# Starts that end with the block idle or a supply at 0, where the steady figures mean nothing;
# they give the row 6 figures alone.
STRESS_ONLY = {"power-up, vcas early", "power-up, vcas late", "power-down, vcas up", "supply falls", "vcas falls",
               "en falls"}


# Decks of the sign-off benches. en comes from logic that knows nothing of the carrier, so
# start_en is also run with en raised a quarter and three quarters of a period after its own instant.
EN_UNDER_RF_BENCHES = {"start_en": EN_UNDER_RF_PERIODS, "start_en_quarter": EN_UNDER_RF_PERIODS + 0.25,
                       "start_en_three_quarters": EN_UNDER_RF_PERIODS + 0.75}
STARTS = {**{name: partial(en_under_rf, periods=periods) for name, periods in EN_UNDER_RF_BENCHES.items()},
          "start_rf": rf_with_en_high, "stop_en": en_falls}
TITLES = {
    **{name: f"* pa_core {name} testbench: full drive from the first instant into the idle block, "
             f"en raised {periods} periods later" for name, periods in EN_UNDER_RF_BENCHES.items()},
    "start_rf": "* pa_core start_rf testbench: en high from the operating point on, full drive from the first instant",
    "stop_en": f"* pa_core stop_en testbench: the steady bench with en lowered under full drive {EN_FALLS_PERIODS} periods in, "
               f"run on for {STOP_PERIODS} periods",
}
GENERATED = "* This file is generated by gwatta.starts from benches/steady.sp and must not be edited."


def write_decks(folder, steady=None):
    """Write one deck for each of STARTS into `folder` and return their paths."""
    folder = Path(folder)
    if folder.exists() and not folder.is_dir():
        raise RunError(f"{folder} is a file, not a folder")
    text = Path(steady or STEADY).read_text()

    # Replace the steady title, which names the ramped start.
    written = []
    folder.mkdir(parents=True, exist_ok=True)
    for name, start in STARTS.items():
        body = start(text).split("\n", 1)[1]
        path = folder / f"{name}.sp"
        path.write_text(f"{TITLES[name]}\n{GENERATED}\n{body}")
        written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gwatta.starts",
                                     description="Write the decks of the sign-off starts from benches/steady.sp")
    parser.add_argument("folder", type=Path)
    folder = parser.parse_args(argv).folder
    if folder.exists() and not folder.is_dir():
        print(f"gwatta.starts: {folder} is a file, not a folder", file=sys.stderr)
        return 2

    try:
        written = write_decks(folder)
    except (RunError, OSError) as error:
        print(f"gwatta.starts: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
