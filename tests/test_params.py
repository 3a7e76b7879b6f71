import pytest

from conftest import ROOT, run_build
from routedtank import params

GOOD = ROOT / "params" / "qvco.toml"


def write(tmp_path, text):
    path = tmp_path / "qvco.toml"
    path.write_text(text)
    return path


def edited(tmp_path, old, new):
    text = GOOD.read_text()
    assert old in text
    return write(tmp_path, text.replace(old, new, 1))


def test_the_project_parameters_load():
    values = params.load(GOOD)
    assert values["kit"] == "ihp-sg13g2"
    assert values["switch"]["w"] == 304.0


def test_varactor_length_is_long():
    assert params.load(GOOD)["varactor"]["l"] >= 0.5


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
    with pytest.raises(params.ParameterError, match="instances is missing"):
        params.load(edited(tmp_path, "instances = 8\n", ""))


def test_an_unknown_key_fails(tmp_path):
    with pytest.raises(params.ParameterError, match="unknown keys"):
        params.load(edited(tmp_path, "instances = 8\n", "instances = 8\nwidth = 3\n"))


def test_a_word_in_place_of_a_number_fails(tmp_path):
    with pytest.raises(params.ParameterError, match="must be a number"):
        params.load(edited(tmp_path, "l = 0.5\n", 'l = "half"\n'))


def test_a_fraction_in_place_of_a_count_fails(tmp_path):
    with pytest.raises(params.ParameterError, match="whole number"):
        params.load(edited(tmp_path, "instances = 8\n", "instances = 8.5\n"))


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
        params.load(edited(tmp_path, "w = 304.0\n", "w = 296.0\n"))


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
