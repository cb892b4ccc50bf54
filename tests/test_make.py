import subprocess

import pytest

from quoinrx import spice


def make(*arguments, dry=True):
    command = ["make", "--no-print-directory", *(["-n"] if dry else []), *arguments]
    return subprocess.run(command, cwd=spice.ROOT, capture_output=True, text=True)


WRONG = [
    (["bench", "DECK=benches/ctle_ac.sp", "CORNER=nokit"], "CORNER must be one of tt ss ff, not 'nokit'"),
    (["lane", "CORNER=TT"], "CORNER must be one of tt ss ff, not 'TT'"),
    (["train", "CORNER="], "CORNER must be one of tt ss ff, not ''"),
    (["eye", "CORNER=tt ss"], "CORNER must be one of tt ss ff, not 'tt ss'"),
    (["lane", "RATE=4"], "RATE must be one of 16 8, not '4'"),
    (["train", "RATE=32"], "RATE must be one of 16 8, not '32'"),
    (["eye", "RATE=16 8"], "RATE must be one of 16 8, not '16 8'"),
    (["bench", "DECK=benches/ctle_ac.sp", "RATE=sixteen"], "RATE must be one of 16 8, not 'sixteen'"),
    (["bench"], "DECK must name a deck that exists, one of benches/backend.sp"),
    (["bench", "DECK=benches/nothing.sp"], "DECK must name a deck that exists, one of benches/backend.sp"),
    (["bench", "DECK=benches"], "DECK must name a deck that exists"),
    (["bench", "DECK=benches/ctle_ac.sp benches/ctle_tran.sp"], "DECK must name a deck that exists"),
]


@pytest.mark.parametrize("arguments, message", WRONG)
@pytest.mark.parametrize("dry", [True, False], ids=["dry", "run"])
def test_wrong_value_prints_one_line_and_runs_nothing(arguments, message, dry):
    result = make(*arguments, dry=dry)
    assert result.returncode == 2
    assert result.stdout == ""
    lines = result.stderr.splitlines()
    assert len(lines) == 1 and message in lines[0]


def test_deck_message_names_every_bench():
    line = make("bench").stderr
    decks = sorted(path.relative_to(spice.ROOT).as_posix() for path in (spice.ROOT / "benches").glob("*.sp"))
    assert all(deck in line for deck in decks)


@pytest.mark.parametrize("arguments, recipe", [
    (["bench", "DECK=benches/ctle_ac.sp", "CORNER=ss"], "python3 -m quoinrx.spice benches/ctle_ac.sp --corner ss"),
    (["lane", "CORNER=ff"], "signoff sim signoff/quoinrx.toml lane --corner ff"),
    (["lane", "CORNER=tt", "RATE=16"], "signoff sim signoff/quoinrx.toml lane --corner tt"),
    (["lane", "CORNER=tt", "RATE=8"], "python3 -m quoinrx.lane --corner tt --rate 8"),
    (["train"], "python3 -m quoinrx.model_bench --corner tt --rate 16"),
    (["train", "CORNER=ss", "RATE=8"], "python3 -m quoinrx.model_bench --corner ss --rate 8"),
    (["eye", "CORNER=ss"], "signoff sim signoff/quoinrx.toml model --corner ss"),
    (["eye", "CORNER=ss"], "python3 -m quoinrx.plots --bathtub --corner ss"),
])
def test_right_values_give_the_recipe(arguments, recipe):
    result = make(*arguments)
    assert result.returncode == 0
    assert recipe in result.stdout.splitlines()


def test_targets_without_corner_or_rate_ignore_them():
    assert make("tables", "CORNER=nokit", "RATE=4").returncode == 0
