import importlib.util
import os
import shutil
import subprocess
import sys

import pytest

from klasize import cli, optimize

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")


@pytest.mark.parametrize("url", ["sqlite//build/size/opamp.db", "nokitdb://host/study", "not a url", "://"])
def test_a_garbled_storage_url_fails_and_writes_nothing(root, tmp_path, capsys, url):
    work, out = tmp_path / "work", tmp_path / "opamp.toml"
    status = cli.main(["size", "opamp", "--trials", "2", "--batch", "2", "--storage", url,
                       "--start", str(root / "designs" / "opamp.hand.toml"),
                       "--limits", str(root / "signoff" / "opamp.limits.toml"),
                       "--work", str(work), "--out", str(out)])
    assert status == 2
    assert "is not a database URL" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


def test_a_database_url_is_read_without_writing(tmp_path):
    parsed = optimize.storage_for(f"sqlite:///{tmp_path}/size/opamp.db", tmp_path / "work")
    assert parsed.get_backend_name() == "sqlite"
    assert optimize.storage_for(None, tmp_path / "work") is None
    assert list(tmp_path.iterdir()) == []


def test_a_missing_database_driver_fails_clearly(tmp_path):
    # the project installs no PostgreSQL driver, so the URL reads but the storage cannot open
    if importlib.util.find_spec("psycopg2") is not None:
        pytest.skip("a PostgreSQL driver is installed here")
    with pytest.raises(optimize.OptimiserError, match="driver"):
        optimize.open_study("opamp", {"w1": 1.0}, 2, 2, 1, tmp_path / "work",
                            storage="postgresql://user@localhost/klasize")
    assert not (tmp_path / "work").exists()


@needs_ngspice
def test_two_processes_share_one_sqlite_study(root, tmp_path):
    url = f"sqlite:///{tmp_path}/study.db"
    env = dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    processes = []
    for seed in (1, 2):
        command = [sys.executable, "-m", "klasize", "size", "opamp", "--search", "tpe", "--trials", "6",
                   "--batch", "2", "--seed", str(seed), "--second-seed", "none", "--storage", url, "--workers", "1",
                   "--work", str(tmp_path / f"work{seed}"), "--out", str(tmp_path / f"opamp{seed}.toml")]
        processes.append(subprocess.Popen(command, cwd=root, env=env, stdout=subprocess.PIPE,
                                          stderr=subprocess.STDOUT, text=True))
    for process in processes:
        output, _ = process.communicate(timeout=900)
        # with no second seed the convergence check fails, which is the exit status 1
        assert process.returncode == 1 and "CONVERGENCE FAIL" in output, output

    import optuna

    study = optuna.load_study(study_name="opamp", storage=url)
    numbers = [trial.number for trial in study.trials]
    assert len(numbers) == len(set(numbers)) == 6
    assert all(trial.state == optuna.trial.TrialState.COMPLETE for trial in study.trials)
    assert {trial.user_attrs["seed"] for trial in study.trials} == {1, 2}
    reports = [(tmp_path / f"work{seed}" / "report.md").read_text().split("Convergence:")[0] for seed in (1, 2)]
    assert reports[0].split("Command:")[1].split("\n", 2)[2] == reports[1].split("Command:")[1].split("\n", 2)[2]
