import pytest

from conftest import ROOT, run_build
from routedtank import params

GOOD = ROOT / "params" / "qvco.toml"
SIZES = ROOT / "params" / "qvco_sizes.toml"


def write(tmp_path, text, sizes=None):
    path = tmp_path / "qvco.toml"
    path.write_text(text)
    (tmp_path / "qvco_sizes.toml").write_text(SIZES.read_text() if sizes is None else sizes)
    return path


def edited(tmp_path, old, new):
    text = GOOD.read_text()
    assert old in text
    return write(tmp_path, text.replace(old, new, 1))


def edited_sizes(tmp_path, old, new):
    text = SIZES.read_text()
    assert old in text
    return write(tmp_path, GOOD.read_text(), text.replace(old, new, 1))


def test_the_project_parameters_load_with_their_sizes():
    values = params.load(GOOD)
    assert values["kit"] == "ihp-sg13g2"
    assert values["switch"]["l"] == 0.13
    assert values["switch"]["w"] == params.read(SIZES)["switch"]["w"]


def test_the_inputs_alone_hold_no_derived_size():
    values = params.load(GOOD, sized=False)
    assert "w" not in values["switch"] and "common_gate" not in values


def test_the_varactor_length_is_one_of_the_characterised_lengths():
    assert params.load(GOOD)["varactor"]["l"] in params.VARACTOR_LENGTHS


def test_a_size_given_by_hand_fails(tmp_path):
    with pytest.raises(params.ParameterError, match=r"\[switch\] has unknown keys \['w'\]"):
        params.load(edited(tmp_path, "[switch]\n", "[switch]\nw = 144.0\n"))


def test_a_missing_sizes_file_fails(tmp_path):
    path = edited(tmp_path, "", "")
    (tmp_path / "qvco_sizes.toml").unlink()
    with pytest.raises(params.ParameterError, match="cannot read"):
        params.load(path)
    assert params.load(path, sized=False)["kit"] == "ihp-sg13g2"


def test_a_parameter_file_that_names_no_sizes_fails(tmp_path):
    with pytest.raises(params.ParameterError, match="'sizes'"):
        params.load(edited(tmp_path, 'sizes = "qvco_sizes.toml"\n', ""))


def test_a_garbled_file_fails(tmp_path):
    path = write(tmp_path, GOOD.read_text()[:200] + "\n[switch\nw = ")
    with pytest.raises(params.ParameterError, match="not valid TOML"):
        params.load(path)


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(params.ParameterError, match="cannot read"):
        params.load(tmp_path / "absent.toml")


def test_a_missing_table_fails(tmp_path):
    text = GOOD.read_text()
    start = text.index("[varactor]")
    end = text.index("[layout]")
    with pytest.raises(params.ParameterError, match=r"\[varactor\] is missing"):
        params.load(write(tmp_path, text[:start] + text[end:]))


def test_a_missing_key_fails(tmp_path):
    with pytest.raises(params.ParameterError, match="gate_instances is missing"):
        params.load(edited(tmp_path, "gate_instances = 2\n", ""))


def test_a_missing_size_fails(tmp_path):
    with pytest.raises(params.ParameterError, match="instances is missing"):
        params.load(edited_sizes(tmp_path, "l = 0.26\ninstances = 15\n", "l = 0.26\n"))


def test_an_unknown_key_fails(tmp_path):
    with pytest.raises(params.ParameterError, match="unknown keys"):
        params.load(edited(tmp_path, "gate_instances = 2\n", "gate_instances = 2\nwidth = 3\n"))


def test_a_word_in_place_of_a_number_fails(tmp_path):
    with pytest.raises(params.ParameterError, match="must be a number"):
        params.load(edited(tmp_path, "l = 0.13\n", 'l = "short"\n'))


def test_a_fraction_in_place_of_a_count_fails(tmp_path):
    with pytest.raises(params.ParameterError, match="whole number"):
        params.load(edited(tmp_path, "gate_instances = 2\n", "gate_instances = 2.5\n"))


def test_a_length_just_under_the_minimum_fails(tmp_path):
    with pytest.raises(params.ParameterError, match="outside"):
        params.load(edited(tmp_path, "l = 0.13\n", "l = 0.125\n"))
    assert params.load(edited(tmp_path, "l = 0.13\n", "l = 0.13\n"))["switch"]["l"] == 0.13


def test_a_clearance_just_under_the_well_spacing_fails(tmp_path):
    with pytest.raises(params.ParameterError, match="outside"):
        params.load(edited(tmp_path, "ring_clearance = 0.7\n", "ring_clearance = 0.645\n"))
    assert params.load(edited(tmp_path, "ring_clearance = 0.7\n", "ring_clearance = 0.65\n"))


def test_an_odd_finger_count_fails(tmp_path):
    with pytest.raises(params.ParameterError, match="even whole number"):
        params.load(edited_sizes(tmp_path, "w = 128.0\n", "w = 136.0\n"))
    assert params.load(edited_sizes(tmp_path, "w = 128.0\n", "w = 144.0\n"))["switch"]["w"] == 144.0


def test_the_kit_nokit_fails(tmp_path):
    with pytest.raises(params.ParameterError, match="kit 'nokit' is not supported"):
        params.load(edited(tmp_path, 'kit = "ihp-sg13g2"', 'kit = "nokit"'))


def test_a_missing_kit_fails(tmp_path):
    with pytest.raises(params.ParameterError, match="'kit' is missing"):
        params.load(edited(tmp_path, 'kit = "ihp-sg13g2"\n', ""))


def test_the_build_stops_with_a_clear_error_on_nokit(tmp_path):
    path = edited(tmp_path, 'kit = "ihp-sg13g2"', 'kit = "nokit"')
    result = run_build(tmp_path / "out", params=path)
    assert result.returncode != 0
    assert "kit 'nokit' is not supported" in result.stderr
    assert not (tmp_path / "out" / "gds").exists()


# the inputs of the buffered mirror, the tracking wells, the supply budget and the measured
# degrees per percent

def edited_in_table(tmp_path, table, key, value):
    """The project's file with key of [table] set to value, or removed where value is None."""
    text = GOOD.read_text()
    start = text.index(f"[{table}]\n")
    line_start = text.index(f"\n{key} = ", start) + 1
    line_end = text.index("\n", line_start) + 1
    line = "" if value is None else f"{key} = {value}\n"
    return write(tmp_path, text[:line_start] + line + text[line_end:])


NEW_INPUTS = [
    ("core", "supply_budget_ma", "0.5", "20.0", "0.49", "20.01"),
    ("mirror", "reference_resistor_kohm", "0.1", "100.0", "0.09", "100.1"),
    ("mirror", "resistor_w", "0.5", "10.0", "0.495", "10.005"),
    ("mirror", "follower_w", "0.15", "1000.0", "0.145", "1000.005"),
    ("mirror", "follower_l", "0.13", "10.0", "0.125", "10.005"),
    ("mirror", "follower_fingers", "1", "256", "0", "257"),
    ("mirror", "load_fingers", "1", "256", "0", "257"),
    ("mirror", "bypass_side_um", "7.0", "100.0", "6.995", "100.005"),
    ("wells", "drop_v", "0.05", "0.6", "0.045", "0.605"),
    ("budget", "deg_per_pct_0v0", "1.0", "10000.0", "0.99", "10000.5"),
    ("budget", "deg_per_pct_0v6", "1.0", "10000.0", "0.99", "10000.5"),
]


@pytest.mark.parametrize("table,key,low,high,under,over", NEW_INPUTS)
def test_a_new_input_loads_at_its_limits_and_fails_just_past_them(tmp_path, table, key, low, high, under, over):
    for value in (low, high):
        loaded = params.load(edited_in_table(tmp_path, table, key, value), sized=False)
        assert loaded[table][key] == pytest.approx(float(value))
    for value in (under, over):
        with pytest.raises(params.ParameterError, match="outside"):
            params.load(edited_in_table(tmp_path, table, key, value), sized=False)


@pytest.mark.parametrize("table,key", [entry[:2] for entry in NEW_INPUTS])
def test_a_new_input_that_is_missing_or_garbled_fails(tmp_path, table, key):
    with pytest.raises(params.ParameterError, match=f"{key} is missing"):
        params.load(edited_in_table(tmp_path, table, key, None), sized=False)
    with pytest.raises(params.ParameterError, match="must be a number"):
        params.load(edited_in_table(tmp_path, table, key, '"many"'), sized=False)
    with pytest.raises(params.ParameterError, match="not valid TOML"):
        params.load(edited_in_table(tmp_path, table, key, "4.9 mA"), sized=False)


def test_a_fraction_of_a_follower_finger_fails(tmp_path):
    with pytest.raises(params.ParameterError, match="whole number"):
        params.load(edited_in_table(tmp_path, "mirror", "follower_fingers", "10.5"), sized=False)


def test_a_missing_tracking_resistor_in_the_sizes_fails(tmp_path):
    with pytest.raises(params.ParameterError, match=r"\[wells\] is missing"):
        params.load(edited_sizes(tmp_path, "[wells]\ntracking_kohm = 60.0\n", ""))
    assert params.load(edited_sizes(tmp_path, "tracking_kohm = 60.0\n", "tracking_kohm = 60.0\n"))[
        "wells"]["tracking_kohm"] == 60.0
