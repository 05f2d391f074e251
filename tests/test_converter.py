# =============================================================================
# test_converter.py   ideal codes and worst error of the converter bench
# =============================================================================
import pytest

from pon_trim import converter

VREF = 1.2
LSB = 2 * VREF / 1024


@pytest.mark.parametrize("vin, code", [
    (0.0, 512), (0.005, 514), (-0.005, 509), (0.3, 640), (-1.19, 4),
    (1.19, 1019), (1.3, 1023), (-1.3, 0), (LSB * 0.999, 512), (-LSB * 0.001, 511),
])
def test_ideal_code(vin, code):
    assert converter.ideal_code(vin, VREF) == code


def test_transition_inputs_sit_on_their_thresholds():
    # 4 LSB short of midscale +- 1/4, 1/2 and 3/4 of full scale
    codes = [converter.ideal_code(vin, VREF) for vin in converter.TRANSITIONS]
    assert codes == [764, 260, 636, 388, 892, 132]
    for vin, code in zip(converter.TRANSITIONS, codes):
        assert converter.ideal_code(vin - 1e-6, VREF) == code - 1


def test_inputs_keep_the_typical_set():
    assert converter.INPUTS[:7] == (0.005, -0.005, 0.0, 0.3, -1.19, 1.19, 0.6)
    assert len(set(converter.INPUTS)) == 13


def test_ideal_code_follows_the_reference():
    # half the reference doubles the codes away from midscale
    assert converter.ideal_code(0.3, 0.6) == 512 + 256


def test_worst_error_in_both_orders():
    log_a = "vin_1 = 0.3\ncode_1 = 641\nvin_2 = -1.19\ncode_2 = 1\n"
    log_b = "vin_1 = -1.19\ncode_1 = 1\nvin_2 = 0.3\ncode_2 = 641\n"
    assert max(converter.errors(converter.read_log(log_a), VREF)) == 3
    assert max(converter.errors(converter.read_log(log_b), VREF)) == 3


def test_sign_of_the_error_does_not_hide_it():
    pairs = converter.read_log("vin_1 = 0.005\ncode_1 = 511\n")
    assert converter.errors(pairs, VREF) == [3]


@pytest.mark.parametrize("text", [
    "",
    "vin_1 = 0.3\n",
    "code_1 = 640\n",
    "vin_1 = 0.3\ncode_1 = 640.5\n",
    "vin_1 = 0.3\ncode_1 = 1024\n",
    "vin_1 = 0.3\ncode_2 = 640\n",
])
def test_missing_or_garbled_log_fails(text):
    with pytest.raises(converter.ConverterError):
        converter.read_log(text)


def test_groups_hold_every_input_once():
    held = sorted(index for group in converter.GROUPS for index in group)
    assert held == list(range(len(converter.INPUTS)))
    assert all(1 <= len(group) <= converter.SLOTS for group in converter.GROUPS)
    # power is read over the last two conversions of its group, inputs 5 and 6
    assert converter.GROUPS[converter.POWER_GROUP][-2:] == (5, 6)
    # the longest run starts first
    assert len(converter.GROUPS[0]) == max(len(group) for group in converter.GROUPS)


def test_group_deck_sets_its_inputs(tmp_path):
    template = "* title\n.include $ROOT/spice/comparator.spice\n.end\n"
    deck = converter.group_deck(template, "h.spice", "n.spice", tmp_path, (3, 4), True)
    lines = deck.splitlines()
    assert lines[0] == "* title"
    assert (".param d0 = 0.3 d1 = -1.19 d2 = -1.19 d3 = -1.19 d4 = -1.19 d5 = -1.19 d6 = -1.19"
            in lines)
    assert ".param conversions = 2 power = 1" in lines
    assert f".include {tmp_path}/spice/comparator.spice" in lines
    assert not any(line.startswith(".ic") for line in lines)


def test_group_deck_empties_both_boosters(tmp_path):
    deck = converter.group_deck("* title\n.end\n", "h.spice", "n.spice", tmp_path, (0,), False,
                                inputs=converter.FIRST_INPUTS, empty=True)
    line, = [line for line in deck.splitlines() if line.startswith(".ic")]
    for side in ("xswp", "xswn", "xtop"):
        for plate in ("ctop", "cbot"):
            assert f"v(xadc.{side}.xboost.{plate})=0" in line
    assert ".param d0 = 0.590625" in deck


def test_group_deck_holds_the_transition_inputs_exactly(tmp_path):
    deck = converter.group_deck("* title\n.end\n", "h.spice", "n.spice", tmp_path, (7, 8), False)
    assert ".param d0 = 0.590625 d1 = -0.590625" in deck


@pytest.mark.parametrize("group", [(), (0, 1, 2, 3, 4, 5, 6, 7)])
def test_group_deck_refuses_a_group_that_does_not_fit(tmp_path, group):
    with pytest.raises(converter.ConverterError):
        converter.group_deck("* title\n.end\n", "h.spice", "n.spice", tmp_path, group, False)


def test_first_inputs_lie_at_the_ends_and_near_major_transitions():
    codes = [converter.ideal_code(vin, VREF) for vin in converter.FIRST_INPUTS]
    assert codes == [764, 260, 1019, 4]


def test_pool_places_end_together():
    # microseconds simulated in each place, the block runs left out
    first = len(converter.GROUPS[0]) + 0.25
    second = sum(len(group) + 0.25 for group in converter.GROUPS[1:])
    assert 0 < first - second <= 1.0


BOOSTER_LOG = """booster_p_first     =  1.610000e+00
booster_n_first     =  1.590000e+00
booster_t_first     =  1.580000e+00
booster_p_last      =  1.620000e+00
booster_n_last      =  1.600000e+00
booster_t_last      =  1.570000e+00
"""


def test_booster_levels_are_read_by_name():
    levels = converter.booster_levels(BOOSTER_LOG)
    assert levels == {"booster_p_first": 1.61, "booster_n_first": 1.59, "booster_t_first": 1.58,
                      "booster_p_last": 1.62, "booster_n_last": 1.6, "booster_t_last": 1.57}


@pytest.mark.parametrize("log", [
    "",
    BOOSTER_LOG.replace("booster_n_last", "booster_n_late"),
    BOOSTER_LOG + "booster_p_first = 1.5\n",
    BOOSTER_LOG.replace("1.600000e+00", "failed"),
])
def test_booster_levels_missing_or_garbled_fail(log):
    with pytest.raises(converter.ConverterError):
        converter.booster_levels(log)


def test_first_conversion_mode_takes_only_0_or_1(monkeypatch, tmp_path, capsys):
    for name in ("h.spice", "n.spice"):
        (tmp_path / name).write_text("* empty\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "h.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "n.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for name, value in (("SIGNOFF_VREF", "1.2"), ("SIGNOFF_VCM", "0.6"), ("SIGNOFF_CORNER", "tt"),
                        ("SIGNOFF_VDD", "1.8"), ("SIGNOFF_TEMP", "27")):
        monkeypatch.setenv(name, value)
    monkeypatch.setenv("CONVERTER_FIRST", "yes")
    assert converter.main() == 1
    assert "CONVERTER_FIRST" in capsys.readouterr().err


def test_group_pairs_match_their_inputs():
    log = "vin_0 = 0.3\ncode_0 = 640\nvin_1 = -1.19\ncode_1 = 4\n"
    assert converter.group_pairs(log, (3, 4)) == [(0.3, 640), (-1.19, 4)]


@pytest.mark.parametrize("log, group", [
    ("vin_0 = 0.3\ncode_0 = 640\n", (3, 4)),
    ("vin_0 = -1.19\ncode_0 = 4\nvin_1 = 0.3\ncode_1 = 640\n", (3, 4)),
    ("vin_0 = 0.3\ncode_0 = 640\nvin_1 = -1.19\ncode_1 = 4\n", (3,)),
])
def test_group_pairs_missing_or_swapped_fail(log, group):
    with pytest.raises(converter.ConverterError):
        converter.group_pairs(log, group)


def test_bench_without_its_inputs_fails(monkeypatch, tmp_path, capsys):
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(key, raising=False)
    assert converter.main() == 1
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "missing.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "missing.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert converter.main() == 1
    assert "converter bench failed" in capsys.readouterr().err


def test_pairs_return_to_the_order_of_the_inputs():
    groups = ((2, 0), (1,))
    results = [[(0.3, 640), (0.005, 514)], [(-0.005, 509)]]
    assert converter.in_input_order(results, groups, 3) == [(0.005, 514), (-0.005, 509), (0.3, 640)]


@pytest.mark.parametrize("groups, results", [
    (((0, 1), (1,)), [[(0.0, 512), (0.3, 640)], [(0.3, 640)]]),
    (((0,), (2,)), [[(0.0, 512)], [(0.3, 640)]]),
    (((0, 1), (2,)), [[(0.0, 512)], [(0.3, 640)]]),
])
def test_pairs_missing_or_repeated_fail(groups, results):
    with pytest.raises((converter.ConverterError, ValueError)):
        converter.in_input_order(results, groups, 3)


def test_elapsed_time_of_a_run():
    assert converter.elapsed("x\nTotal elapsed time (seconds) = 211.061 \n") == 211.061
    assert converter.elapsed("no time here\n") is None
