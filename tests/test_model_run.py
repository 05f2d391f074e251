# =============================================================================
# test_model_run.py   real-number model against known codes
# =============================================================================
import pytest

from pon_trim import converter, model

UNIT = 8.8e-15
VREF = 1.2
LSB = 2 * VREF / 1024


def params(offset=0.0, sigma=0.0, seed=1, top=0.0, memory=0.0, first=0.0, **weights):
    values = {}
    for side in "PN":
        for bit in range(10):
            values[f"C{side}{bit}"] = (1 << bit) * UNIT
        values[f"C{side}D"] = UNIT
        values[f"C{side}T"] = top
    values.update(weights)
    values.update(OFFSET=offset, FIRST_OFFSET=first, STEP=1.38e-3, SIGMA=sigma, MEMORY=memory,
                  SEED=seed)
    return values


def build(folder, values):
    model.write_params(folder / "model_params.svh", values, "tests/test_model_run.py")
    return model.compile_model(folder, folder)


def convert(tmp_path, values, inputs):
    return model.run_model(build(tmp_path, values), inputs, tmp_path)


# inputs between thresholds, both signs, ends of the range
INPUTS = [0.5 * LSB, -0.5 * LSB, 3.3 * LSB, -7.7 * LSB, 0.3001, -0.6123, 1.1987, -1.1999,
          1.25, -1.25]


def test_ideal_model_gives_ideal_codes(tmp_path):
    codes = convert(tmp_path, params(), INPUTS)
    assert codes == [converter.ideal_code(vin, VREF) for vin in INPUTS]


@pytest.mark.parametrize("offset_lsb", [3, -3])
def test_offset_moves_every_threshold_down_by_its_size(tmp_path, offset_lsb):
    values = params(offset=offset_lsb * LSB)
    codes = convert(tmp_path, values, INPUTS[:4])
    assert codes == [converter.ideal_code(vin + offset_lsb * LSB, VREF) for vin in INPUTS[:4]]


def test_top_plate_load_scales_the_offset_alone(tmp_path):
    # 1024 units more on each top plate halve the signal at the comparator
    values = params(offset=3 * LSB, top=1024 * UNIT)
    codes = convert(tmp_path, values, INPUTS[:4] + INPUTS[8:10])
    shifted = [converter.ideal_code(vin + 6 * LSB, VREF) for vin in INPUTS[:4]]
    assert codes == shifted + [1023, 0]


def test_trim_code_raises_the_comparator_threshold(tmp_path):
    binary = build(tmp_path, params())
    step = 1.38e-3
    # code 5 puts the comparator threshold 5 steps up, the converter's 5 steps down
    vin = -4.5 * step
    assert model.run_model(binary, [vin], tmp_path, trim=5)[0] == converter.ideal_code(vin + 5 * step, VREF)
    assert model.run_model(binary, [vin], tmp_path, trim=0)[0] == converter.ideal_code(vin, VREF)
    # the search cell takes half a step back
    vin = -4.7 * step
    assert model.run_model(binary, [vin], tmp_path, trim=5, search=True)[0] == \
        converter.ideal_code(vin + 4.5 * step, VREF)


def test_heavier_msb_moves_the_midscale_code(tmp_path):
    # One unit more in bit 9 of the P array moves the MSB transition from 0 to
    # vref * 0.5 / 1025, a quarter of an LSB up.
    inputs = [0.2 * LSB, 0.3 * LSB, -0.2 * LSB]
    assert convert(tmp_path / "a", params(), inputs) == [512, 512, 511]
    assert convert(tmp_path / "b", params(CP9=513 * UNIT), inputs) == [511, 512, 511]


def test_noise_is_seeded(tmp_path):
    inputs = [0.1 * LSB] * 40
    first = convert(tmp_path / "a", params(sigma=2 * LSB, seed=5), inputs)
    again = convert(tmp_path / "b", params(sigma=2 * LSB, seed=5), inputs)
    other = convert(tmp_path / "c", params(sigma=2 * LSB, seed=6), inputs)
    assert first == again
    assert first != other
    assert len(set(first)) > 2


# -----------------------------------------------------------------------------
# Memory term
# -----------------------------------------------------------------------------
def predicted_code(vin, memory):
    """SAR search on threshold(k) = MEMORY * r(k-1), with ideal arrays.

    At each trial the top-plate difference is -(vin - trial level), and r is
    that difference at the comparison before, zero at the first.
    """
    code, previous = 0, 0.0
    for bit in reversed(range(10)):
        trial = code | (1 << bit)
        residue = -(vin - (trial - 512) * LSB)
        if residue <= memory * previous:
            code = trial
        previous = residue
    return code


# Just below the bit-8 transition at +0.6 V, after a first residue of -0.5955 V
# the threshold of the second comparison sits at 0.5955 * 0.01 V.
MAJOR = 0.5955


def test_memory_moves_a_major_transition_as_the_equation_predicts(tmp_path):
    assert predicted_code(MAJOR, 0.0) == converter.ideal_code(MAJOR, VREF) == 766
    assert predicted_code(MAJOR, -0.01) == 768
    codes = [convert(tmp_path / name, params(memory=memory), [MAJOR, -MAJOR])
             for name, memory in (("a", -0.01), ("b", -0.005), ("c", 0.0))]
    assert codes[0] == [predicted_code(MAJOR, -0.01), predicted_code(-MAJOR, -0.01)]
    # half the memory leaves the transition where it was
    assert codes[1] == [766, predicted_code(-MAJOR, -0.005)] == [766, 257]
    assert codes[2] == [766, 257]


def test_memory_sign(tmp_path):
    # A negative share lowers the next threshold after a positive residue, so
    # a first residue of -0.5955 V raises it and the input below 0.6 V passes.
    # A positive share moves the threshold the other way and changes nothing.
    assert convert(tmp_path / "a", params(memory=-0.01), [MAJOR]) == [768]
    assert convert(tmp_path / "b", params(memory=0.01), [MAJOR]) == [766]
    assert predicted_code(-MAJOR, -0.01) == 255
    assert convert(tmp_path / "c", params(memory=-0.01), [-MAJOR]) == [255]


def test_memory_starts_each_conversion_from_zero(tmp_path):
    # the same input twice, after a full-scale conversion, gives the same code
    values = params(memory=-0.01)
    codes = convert(tmp_path, values, [1.19, MAJOR, -1.19, MAJOR])
    assert codes[1] == codes[3] == 768


def test_missing_memory_fails(tmp_path):
    values = params()
    del values["MEMORY"]
    with pytest.raises(model.ModelError):
        model.write_params(tmp_path / "model_params.svh", values, "test")
    with pytest.raises(model.ModelError):
        model.write_params(tmp_path / "model_params.svh", params(memory=float("nan")), "test")
    with pytest.raises(model.ModelError):
        model.write_params(tmp_path / "model_params.svh", params(memory=0.8), "test")


# -----------------------------------------------------------------------------
# First comparison after tracking
# -----------------------------------------------------------------------------
def first_predicted_code(vin, first):
    """SAR search with FIRST_OFFSET on the first comparison alone, ideal arrays."""
    code = 0
    for index, bit in enumerate(reversed(range(10))):
        trial = code | (1 << bit)
        residue = -(vin - (trial - 512) * LSB)
        if residue <= (first if index == 0 else 0.0):
            code = trial
    return code


# Either side of the bit-8 transitions at +/-0.6 V, which a shift on the
# second comparison would move.
SECOND = [254.5 * LSB, 257.5 * LSB, -254.5 * LSB, -257.5 * LSB]
FAR = [0.3001, -0.6123, 1.1987, -1.1999]


@pytest.mark.parametrize("sign", [1, -1])
def test_first_offset_moves_the_first_decision_alone(tmp_path, sign):
    # The MSB transition moves from 0 to -FIRST_OFFSET, every other stays.
    near = [-sign * 2.95 * LSB, -sign * 3.05 * LSB, -sign * 0.5 * LSB]
    codes = convert(tmp_path, params(first=sign * 3 * LSB), near + SECOND + FAR)
    moved = [512, 508, 512] if sign > 0 else [511, 515, 511]
    assert codes[:3] == moved
    assert codes[:3] == [first_predicted_code(vin, sign * 3 * LSB) for vin in near]
    assert codes[:3] != [converter.ideal_code(vin, VREF) for vin in near]
    assert codes[3:] == [converter.ideal_code(vin, VREF) for vin in SECOND + FAR]


def test_first_offset_is_not_a_common_offset(tmp_path):
    # OFFSET moves the bit-8 transitions as well, FIRST_OFFSET does not
    inputs = [-2.95 * LSB, 254.5 * LSB]
    assert convert(tmp_path / "a", params(first=3 * LSB), inputs) == [512, 766]
    assert convert(tmp_path / "b", params(offset=3 * LSB), inputs) == [512, 769]


def test_first_offset_returns_with_every_conversion(tmp_path):
    # The evaluations are counted from tracking, so every conversion has its
    # priming evaluation and then its first comparison.
    inputs = [-2.95 * LSB, 1.19, -2.95 * LSB, -1.19, -2.95 * LSB]
    codes = convert(tmp_path, params(first=3 * LSB), inputs)
    assert codes[0] == codes[2] == codes[4] == 512


@pytest.mark.parametrize("value", [float("nan"), float("inf"), "3e-3", None, 0.2, -0.2])
def test_garbled_first_offset_fails(tmp_path, value):
    with pytest.raises(model.ModelError):
        model.write_params(tmp_path / "model_params.svh", params(first=value), "test")


def test_missing_first_offset_fails(tmp_path):
    values = params()
    del values["FIRST_OFFSET"]
    with pytest.raises(model.ModelError):
        model.write_params(tmp_path / "model_params.svh", values, "test")


def test_missing_parameter_fails(tmp_path):
    values = params()
    del values["STEP"]
    with pytest.raises(model.ModelError):
        model.write_params(tmp_path / "model_params.svh", values, "test")


def test_bad_parameter_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.write_params(tmp_path / "model_params.svh", params(sigma=float("nan")), "test")
    with pytest.raises(model.ModelError):
        model.write_params(tmp_path / "model_params.svh", params(CP5=-UNIT), "test")


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.compile_model(tmp_path, tmp_path)


def test_garbled_parameter_file_fails(tmp_path):
    (tmp_path / "model_params.svh").write_text("localparam real CP9 = ;\n")
    with pytest.raises(model.ModelError):
        model.compile_model(tmp_path, tmp_path)


def test_bad_inputs_fail(tmp_path):
    binary = build(tmp_path, params())
    with pytest.raises(model.ModelError):
        model.run_model(binary, [], tmp_path)
    with pytest.raises(model.ModelError):
        model.run_model(binary, [0.1, float("nan")], tmp_path)
    with pytest.raises(model.ModelError):
        model.run_model(binary, [0.1], tmp_path, trim=32)


def test_garbled_codes_fail(tmp_path):
    (tmp_path / "codes").write_text("512\n5x2\n")
    with pytest.raises(model.ModelError):
        model.read_codes(tmp_path / "codes", 2)
    (tmp_path / "codes").write_text("512\n")
    with pytest.raises(model.ModelError):
        model.read_codes(tmp_path / "codes", 2)
