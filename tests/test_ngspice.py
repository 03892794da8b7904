import pytest

from klasize import kit, ngspice


def test_reads_name_value_lines():
    result = ngspice.parse("gain_db             =  6.255462e+01\nidd_ua = 8.2e+01\nDoing analysis at TEMP = 27.0\n")
    assert ngspice.expect(result, ["gain_db", "idd_ua"]) == {"gain_db": 62.55462, "idd_ua": 82.0}


def test_failed_measure_fails(cases):
    result = ngspice.parse((cases / "failed_measure.out").read_text())
    with pytest.raises(ngspice.SimulationError, match="failed"):
        ngspice.expect(result, ["gain_db", "gbw_mhz"])


def test_pole_zero_give_up_fails(cases):
    # the case carries ngspice's give-up warning (cktpzstr.c) beside a pole it still printed
    result = ngspice.parse((cases / "pz_gave_up.out").read_text())
    with pytest.raises(ngspice.SimulationError):
        ngspice.expect(result, ["pole_hz"])


def test_garbled_output_fails(cases):
    result = ngspice.parse((cases / "garbled.out").read_text())
    with pytest.raises(ngspice.SimulationError):
        ngspice.expect(result, ["gain_db", "gbw_mhz", "pm_deg"])


def test_missing_and_non_finite_figures_fail():
    with pytest.raises(ngspice.SimulationError, match="missing"):
        ngspice.expect(ngspice.parse("gain_db = 60\n"), ["gain_db", "pm_deg"])
    with pytest.raises(ngspice.SimulationError, match="not finite"):
        ngspice.expect(ngspice.parse("gain_db = nan\n"), ["gain_db"])
    with pytest.raises(ngspice.SimulationError, match="not finite"):
        ngspice.expect(ngspice.parse("gain_db = inf\n"), ["gain_db"])


def test_missing_ngspice_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(kit.KitError, match="ngspice"):
        ngspice.run("title\n.end\n", tmp_path / "run")


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="does not exist"):
        kit.spiceinit()
    with pytest.raises(kit.KitError):
        kit.check_kit("nokit")


def test_run_folder_has_the_kit_spiceinit_and_one_thread(tmp_path):
    folder = kit.prepare_run_folder(tmp_path / "run")
    text = (folder / ".spiceinit").read_text()
    assert "psp103.osdi" in text
    assert "set num_threads=1" in text
