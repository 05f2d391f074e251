# =============================================================================
# test_trim_data9.py   trim search through data[9] on the model
# =============================================================================
import pytest

from pon_trim import model, trim, trim_data9

STEP = 1.38e-3
MIDSCALE = 15.5
REACH = MIDSCALE * STEP

# untrimmed offsets at midscale, in V, both signs up to the reach
OFFSETS = (-21.0e-3, -12.3e-3, -4.1e-3, -0.3e-3, 0.2e-3, 5.5e-3, 13.9e-3, 21.0e-3)


def ideal_params(offset_at_midscale):
    unit = 8.8e-15
    params = {}
    for side in "PN":
        for bit in range(10):
            params[f"C{side}{bit}"] = (1 << bit) * unit
        params[f"C{side}D"] = unit
        params[f"C{side}T"] = 60e-15
    params.update(OFFSET=offset_at_midscale - MIDSCALE * STEP, FIRST_OFFSET=0.0, STEP=STEP,
                  SIGMA=0.0, MEMORY=0.0, SEED=1)
    return params


def threshold(params, code):
    return params["OFFSET"] + params["STEP"] * code


def best_code(params):
    return min(range(32), key=lambda code: abs(threshold(params, code)))


@pytest.fixture(scope="module", params=OFFSETS, ids=lambda v: f"{1e3 * v:+.1f}mV")
def built(request, tmp_path_factory):
    folder = tmp_path_factory.mktemp("data9")
    params = ideal_params(request.param)
    model.write_params(folder / "model_params.svh", params, "tests/test_trim_data9.py")
    binary = model.compile_model(folder, folder)

    def convert(code, search):
        return model.run_model(binary, [0.0], folder, trim=code, search=search)[0]

    return params, convert


def test_search_writes_the_code_of_least_residual(built):
    params, convert = built
    code, decisions = trim_data9.searched(convert)
    assert code == best_code(params)
    assert abs(threshold(params, code)) <= 0.5 * STEP + 1e-12
    assert len(decisions) == trim.BITS
    assert all(search for _, search, _, _ in decisions)


def test_wrong_polarity_fails_to_trim(built):
    params, convert = built
    code, _ = trim_data9.searched(convert, trim.LATCH)
    assert code != best_code(params)
    assert abs(threshold(params, code)) > STEP


def test_offsets_reach_both_ends():
    codes = [best_code(ideal_params(offset)) for offset in OFFSETS]
    assert codes[0] == 31 and codes[-1] == 0
    assert max(abs(offset) for offset in OFFSETS) <= REACH


def test_decision_outside_a_code_fails():
    reader = trim_data9.Data9(lambda code, search: 1024)
    with pytest.raises(trim.TrimError):
        reader.decide()
    reader = trim_data9.Data9(lambda code, search: -1)
    with pytest.raises(trim.TrimError):
        reader.decide()


def test_offsets_default_pair():
    assert trim_data9.offsets() == trim_data9.OFFSETS == (8e-3, -8e-3)


@pytest.mark.parametrize("text, expected", [
    ("0", (0.0,)),
    ("8,-8", (8e-3, -8e-3)),
    ("-2.5, 4", (-2.5e-3, 4e-3)),
])
def test_offsets_in_millivolts(text, expected):
    assert trim_data9.offsets(text) == pytest.approx(expected, abs=1e-12)


def test_offset_labels():
    assert [trim_data9.label(value) for value in (8e-3, -8e-3, 0.0)] == ["plus", "minus", "zero"]


@pytest.mark.parametrize("text", ["", "eight", "8,,-8", "8,4", "0,-0", "60", "nan"])
def test_offsets_garbled_fail(text):
    with pytest.raises(trim.TrimError):
        trim_data9.offsets(text)
