import tomllib

import pytest

from routedtank.analysis import schematic_runs
from routedtank.analysis.schematic_runs import RunsError

TRAN = "startup_ns = 5.2\nlock_tau_ns = 14.9\nswing_mvpp = 1957\nsupply_current_ma = 2.54\nfrequency_ghz = 6.1\n"
TUNE = "f_0p0_ghz = 6.2\nf_0p2_ghz = 6.19\nf_0p6_ghz = 6.1\nf_1p2_ghz = 5.25\ntuning_range_pct = 16.7\n"


def spec_folder(tmp_path, tran=TRAN, tune=TUNE):
    for folder in schematic_runs.TRAN_FOLDERS.values():
        (tmp_path / "tran" / folder).mkdir(parents=True)
        (tmp_path / "tran" / folder / "command.log").write_text(tran)
    (tmp_path / "tune" / "tt").mkdir(parents=True)
    (tmp_path / "tune" / "tt" / "post.log").write_text(tune)
    return tmp_path


def test_the_record_holds_every_figure_at_each_vtune(tmp_path):
    record = tomllib.loads(schematic_runs.record(spec_folder(tmp_path), "of commit abc"))
    assert record["tran_0p6"]["frequency_ghz"] == 6.1
    assert record["tran_1p2"]["vtune"] == 1.2
    assert record["tune"]["tuning_range_pct"] == 16.7
    assert "f_0p2_ghz" not in record["tune"]


def test_the_record_names_its_generator_and_run(tmp_path):
    first = schematic_runs.record(spec_folder(tmp_path), "of commit abc").splitlines()[0]
    assert "routedtank.analysis.schematic_runs" in first and "of commit abc" in first


@pytest.mark.parametrize("tran, message", [
    (TRAN.replace("lock_tau_ns = 14.9\n", ""), "no lock_tau_ns"),
    (TRAN + "frequency_ghz = 6.2\n", "printed twice"),
    (TRAN.replace("2.54", "2.5x"), "not a number"),
    (TRAN.replace("2.54", "nan"), "not a number"),
])
def test_a_missing_doubled_or_garbled_figure_fails(tmp_path, tran, message):
    with pytest.raises(RunsError, match=message):
        schematic_runs.record(spec_folder(tmp_path, tran=tran), "x")


def test_a_missing_run_folder_fails(tmp_path):
    spec = spec_folder(tmp_path)
    (spec / "tune" / "tt" / "post.log").unlink()
    with pytest.raises(RunsError, match="cannot be read"):
        schematic_runs.record(spec, "x")


def test_the_command_fails_without_writing_on_a_missing_folder(tmp_path, capsys):
    out = tmp_path / "record.toml"
    assert schematic_runs.main(["--spec", str(tmp_path / "none"), "--run", "x", "--out", str(out)]) == 1
    assert not out.exists()
    assert capsys.readouterr().err.startswith("error: ")
