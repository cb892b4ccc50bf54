import pytest

from quoinrx import crossings, spice

GOOD = """benches = ["bias_calibration", "divider"]
far_end_benches = ["term"]
calibrated_benches = ["divider"]

[[crossing]]
name = "cold"
process = "ss"
vdd = 0.665
temp = 0
res_scale = 1.15
cap_scale = 1.15

[[crossing]]
name = "hot"
process = "ff"
vdd = 0.665
temp = 105
res_scale = 0.85
cap_scale = 0.85

[[crossing]]
name = "far_low"
process = "tt"
vdd = 0.7
temp = 25
res_scale = 1.0
cap_scale = 1.0
far_cm = 0.4
"""

DECK = """far end common mode
.param far_cm=0.45
.param bias_code=8
Vfar far 0 {far_cm}
R1 far 0 1k
.control
op
let far_v = v(far)
print far_v
.endc
.end
"""


def write(folder, text, name="crossings.toml"):
    path = folder / name
    path.write_text(text)
    return path


def test_headers_carry_each_crossing(tmp_path):
    found, _ = crossings.load(write(tmp_path, GOOD))
    cold = crossings.header("cold", found["cold"])
    hot = crossings.header("hot", found["hot"])
    assert "7nm_SS.pm" in cold and ".temp 0\n" in cold and ".param vdd=0.665\n" in cold
    assert ".param res_scale=1.15\n" in cold and ".param cap_scale=1.15\n" in cold
    assert "7nm_FF.pm" in hot and ".temp 105\n" in hot and ".param res_scale=0.85\n" in hot


def test_far_end_crossing_sets_the_deck_parameter(tmp_path):
    path = write(tmp_path, GOOD)
    deck = write(tmp_path, DECK, "deck.sp")
    text, _ = crossings.prepare(deck, "far_low", path)
    assert ".param far_cm=0.4\n" in text and "0.45" not in text
    text, _ = crossings.prepare(deck, "cold", path)
    assert text == DECK


def test_far_end_value_reaches_the_simulator(tmp_path):
    text, header = crossings.prepare(write(tmp_path, DECK, "deck.sp"), "far_low", write(tmp_path, GOOD))
    log = spice.run(spice.compose(text, header, ""), tmp_path / "run", "deck")
    assert spice.figures(log)["far_v"] == pytest.approx(0.4)


@pytest.mark.parametrize("deck", [DECK.replace(".param far_cm=0.45\n", ""),
                                  DECK.replace(".param far_cm=0.45\n", ".param far_cm=0.45\n.param far_cm=0.5\n")])
def test_far_end_crossing_refuses_a_deck_without_one_parameter(tmp_path, deck):
    with pytest.raises(crossings.CrossingError, match="far_cm"):
        crossings.prepare(write(tmp_path, deck, "deck.sp"), "far_low", write(tmp_path, GOOD))


def test_far_end_crossings_take_the_far_end_benches(tmp_path):
    assert crossings.cases(write(tmp_path, GOOD)) == [("bias_calibration", "cold"), ("divider", "cold"),
                                                       ("bias_calibration", "hot"), ("divider", "hot"),
                                                       ("term", "far_low")]


def test_calibrated_bench_takes_the_code_given(tmp_path):
    text, _ = crossings.prepare(write(tmp_path, DECK, "deck.sp"), "cold", write(tmp_path, GOOD), bias=5)
    assert ".param bias_code=5\n" in text and ".param bias_code=8" not in text
    with pytest.raises(crossings.CrossingError, match="bias_code"):
        crossings.prepare(write(tmp_path, DECK.replace(".param bias_code=8\n", ""), "deck.sp"), "cold",
                          write(tmp_path, GOOD), bias=5)


@pytest.mark.parametrize("code", [None, 4.5, 16, -1])
def test_calibration_code_refuses_a_bad_figure(code):
    with pytest.raises(crossings.CrossingError):
        crossings.calibration_code({} if code is None else {"bias_code": code})
    assert crossings.calibration_code({"bias_code": 6.0}) == 6


@pytest.mark.parametrize("old, new", [
    ('process = "ss"', 'process = "nokit"'),
    ("temp = 0\n", ""),
    ("vdd = 0.665\nte", 'vdd = "0.665"\nte'),
    ("vdd = 0.665\nte", "vdd = 0.8\nte"),
    ("temp = 0\n", "temp = -40\n"),
    ("res_scale = 0.85", "res_scale = 0.7"),
    ("far_cm = 0.4", "far_cm = 0.9"),
    ('name = "hot"', 'name = "cold"'),
    ('benches = ["bias_calibration", "divider"]\nfar', "far"),
    ('benches = ["bias_calibration", "divider"]', 'benches = ["divider", "bias_calibration"]'),
    ('benches = ["bias_calibration", "divider"]', 'benches = ["divider"]'),
    ('calibrated_benches = ["divider"]\n', ""),
    ('far_end_benches = ["term"]', 'far_end_benches = ["divider"]'),
    ("[[crossing]]", "[[crossing"),
])
def test_garbled_crossings_fail(tmp_path, old, new):
    assert old in GOOD
    with pytest.raises(crossings.CrossingError):
        crossings.load(write(tmp_path, GOOD.replace(old, new, 1)))


def test_unknown_crossing_and_missing_file_fail(tmp_path):
    deck = write(tmp_path, DECK, "deck.sp")
    with pytest.raises(crossings.CrossingError, match="warm"):
        crossings.prepare(deck, "warm", write(tmp_path, GOOD))
    with pytest.raises(crossings.CrossingError):
        crossings.load(tmp_path / "none.toml")


def test_project_set_runs_on_existing_benches():
    found, lists = crossings.load()
    for bench in lists["benches"] + lists["far_end_benches"] + lists["calibrated_benches"]:
        assert (spice.ROOT / "benches" / f"{bench}.sp").exists()
    for bench in lists["far_end_benches"]:
        deck = (spice.ROOT / "benches" / f"{bench}.sp").read_text()
        assert crossings.FAR_CM.findall(deck) == [".param far_cm=0.45\n"]
    for bench in lists["calibrated_benches"]:
        deck = (spice.ROOT / "benches" / f"{bench}.sp").read_text()
        assert len(crossings.BIAS_CODE.findall(deck)) == 1
    assert any("far_cm" in crossing for crossing in found.values())
