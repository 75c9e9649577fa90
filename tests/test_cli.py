# Command-line options

from pathlib import Path

import pytest

from gwatta import cli

SIZING = Path(__file__).resolve().parent.parent / "design" / "pa_core.sizing.toml"
HANDLERS = ("analyse", "size", "study", "topology_search")


@pytest.fixture
def no_runs(monkeypatch):
    """Every subcommand fails the test if it is reached, so a bad value never starts a run."""
    def reached(args):
        raise AssertionError(f"gwatta {args.command} started with {vars(args)}")

    for name in HANDLERS:
        monkeypatch.setattr(cli, name, reached)


def last_error(capsys):
    return capsys.readouterr().err.strip().splitlines()[-1]


# bad values
@pytest.mark.parametrize("arguments, message", [
    (["analyse", "--r-on", "nan"], "--r-on nan is not a finite number above 0"),
    (["analyse", "--r-on", "inf"], "--r-on inf is not a finite number above 0"),
    (["analyse", "--r-on", "-1"], "--r-on -1 is not a finite number above 0"),
    (["analyse", "--r-on", "2", "--r-on", "0"], "--r-on 0 is not a finite number above 0"),
    (["analyse", "--vdd", "nan"], "--vdd nan is not a finite number above 0"),
    (["analyse", "--vdd", "0"], "--vdd 0 is not a finite number above 0"),
    (["size", "--points", "-1"], "--points -1 is below 0"),
    (["size", "--rounds", "-1"], "--rounds -1 is below 0"),
    (["size", "--jobs", "0"], "--jobs 0 is below 1"),
    (["study", "--jobs", "-3"], "--jobs -3 is below 1"),
    (["topologies", "--draws", "0"], "--draws 0 is below 1"),
    (["topologies", "--rounds", "-1"], "--rounds -1 is below 0"),
    (["topologies", "--jobs", "0"], "--jobs 0 is below 1"),
])
def test_a_bad_value_ends_with_exit_code_2_and_names_it(no_runs, capsys, arguments, message):
    code = cli.main(arguments)
    error = last_error(capsys)
    print(f"  gwatta {' '.join(arguments)}: exit {code}, {error}")
    assert code == 2
    assert error == f"gwatta {arguments[0]}: {message}"


@pytest.mark.parametrize("arguments, option", [
    (["analyse", "--r-on", "two"], "--r-on"),
    (["size", "--points", "2.5"], "--points"),
    (["topologies", "--draws", "many"], "--draws"),
])
def test_a_value_that_is_not_a_number_ends_with_exit_code_2(no_runs, capsys, arguments, option):
    with pytest.raises(SystemExit) as stop:
        cli.main(arguments)
    error = last_error(capsys)
    print(f"  gwatta {' '.join(arguments)}: exit {stop.value.code}, {error}")
    assert stop.value.code == 2
    assert f"argument {option}: invalid" in error and repr(arguments[-1]) in error


@pytest.mark.parametrize("arguments, option", [
    (["size", "--start", "{missing}"], "--start"),
    (["study", "--sizing", "{missing}"], "--sizing"),
])
def test_a_missing_file_ends_with_exit_code_2_and_names_it(no_runs, capsys, tmp_path, arguments, option):
    missing = tmp_path / "absent.sizing.toml"
    arguments = [word.format(missing=missing) for word in arguments]
    code = cli.main(arguments)
    error = last_error(capsys)
    print(f"  gwatta {arguments[0]} {option} absent: exit {code}, {error}")
    assert code == 2
    assert error == f"gwatta {arguments[0]}: {option} {missing} is not a file"


# values just inside the bounds
@pytest.mark.parametrize("arguments, expected", [
    (["analyse", "--r-on", "1e-9", "--vdd", "1e-9"], {"r_on": [1e-9], "vdd": 1e-9}),
    (["size", "--points", "0", "--rounds", "0", "--jobs", "1", "--start", str(SIZING)],
     {"points": 0, "rounds": 0, "jobs": 1, "start": str(SIZING)}),
    (["study", "--jobs", "1", "--sizing", str(SIZING)], {"jobs": 1, "sizing": str(SIZING)}),
    (["topologies", "--draws", "1", "--rounds", "0", "--jobs", "1", "--topology", "lv_two"],
     {"draws": 1, "rounds": 0, "jobs": 1, "topology": ["lv_two"]}),
])
def test_values_just_inside_the_bounds_pass_the_check(arguments, expected):
    args = cli.command_line().parse_args(arguments)
    cli.check(args)
    print(f"  gwatta {' '.join(arguments)}: " + ", ".join(f"{key} {getattr(args, key)}" for key in expected))
    for key, value in expected.items():
        assert getattr(args, key) == value, key


def test_the_defaults_pass_the_check(monkeypatch):
    monkeypatch.chdir(SIZING.parent.parent)
    for command in ("analyse", "size", "study", "topologies"):
        print(f"  gwatta {command} with its defaults")
        cli.check(cli.command_line().parse_args([command]))


def test_an_unknown_topology_ends_with_exit_code_2(no_runs, capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main(["topologies", "--topology", "nokit"])
    error = last_error(capsys)
    print(f"  gwatta topologies --topology nokit: exit {stop.value.code}, {error}")
    assert stop.value.code == 2
    assert "argument --topology: invalid choice: 'nokit'" in error
