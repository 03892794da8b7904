import shutil

import pytest

from klasize import ngspice, optimize, spec
from klasize.blocks import opamp

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")


@pytest.fixture
def limits(root):
    return spec.read(root / "signoff" / "opamp.limits.toml")


@pytest.fixture
def hand(root):
    return opamp.load(root / "designs" / "opamp.hand.toml")


def figures(gain=60.0, gbw=15.0, pm=70.0, idd=90.0, offset=1.0):
    return {"gain_db": gain, "gbw_mhz": gbw, "pm_deg": pm, "idd_ua": idd, "offset_mv": offset}


def test_start_point_round_trips(hand):
    again = opamp.design_from(opamp.params_of(hand), hand.ibias_range_ua)
    assert opamp.netlist(again) == opamp.netlist(hand)


def test_sizes_snap_to_the_pcell_grid(hand):
    params = opamp.params_of(hand)
    params["w1"] = 9.7049
    params["l6"] = 0.1301
    design = opamp.design_from(params)
    assert design.devices["M1"].w == 9.70
    assert design.devices["M6"].l == 0.13


@pytest.mark.parametrize("name, value, row", [
    ("gain_db", 56.999, "gain"), ("gbw_mhz", 9.999, "gbw"), ("pm_deg", 62.999, "pm"),
    ("idd_ua", 150.001, "idd"), ("offset_mv", 1.6001, "offset_sigma"),
])
def test_just_past_each_limit_is_infeasible(limits, hand, name, value, row):
    evaluation = optimize.Evaluation(figures={("tt", 10.0, 0.0): figures(), ("ff_hot", 10.0, 0.0): figures()})
    assert all(v <= 0 for v, _where in optimize.constraints(hand, evaluation, limits).values())
    evaluation.figures[("ff_hot", 10.0, 0.0)][name] = value
    result = optimize.constraints(hand, evaluation, limits)
    assert result[row][0] > 0 and result[row][1] == "ff_hot 10uA"
    assert [r for r, (v, _w) in result.items() if v > 0] == [row]


def test_at_each_limit_with_margins_is_feasible(limits, hand):
    edge = figures(gain=57.0, gbw=10.0, pm=63.0, idd=150.0, offset=1.6)
    evaluation = optimize.Evaluation(figures={("tt", 10.0, 0.0): edge})
    assert all(v <= 0 for v, _where in optimize.constraints(hand, evaluation, limits).values())


def test_worst_point_in_both_orders(limits, hand):
    low = figures(gain=58.0, idd=120.0)
    high = figures(gain=61.0, idd=95.0)
    for order in ([("a", 10.0, 0.0), ("b", 10.0, 0.0)], [("b", 10.0, 0.0), ("a", 10.0, 0.0)]):
        values = {"a": low, "b": high}
        evaluation = optimize.Evaluation(figures={key: values[key[0]] for key in order})
        result = optimize.constraints(hand, evaluation, limits)
        assert result["gain"] == (pytest.approx((57.0 - 58.0) / 56.0), "a 10uA")
        assert result["idd"] == (pytest.approx((120.0 - 150.0) / 150.0), "a 10uA")


def test_failed_or_missing_figures_are_infeasible(limits, hand):
    failed = optimize.Evaluation(figures={("tt", 10.0, 0.0): figures()}, failure="loop at tt 10uA: gbw_mhz: missing")
    assert all(v > 0 for v, _where in optimize.constraints(hand, failed, limits).values())
    partial = figures()
    del partial["pm_deg"]
    result = optimize.constraints(hand, optimize.Evaluation(figures={("tt", 10.0, 0.0): partial}), limits)
    assert result["pm"][0] > 0
    empty = optimize.constraints(hand, optimize.Evaluation(), limits)
    assert empty["gain"][0] > 0


def test_batch_split_gives_each_copy_its_own_failure():
    text = "\n".join([
        "c000i0_gain_db = 60.1",
        "c000i0_gbw_mhz = 12.0",
        "c000i0_pm_deg = 70.0",
        "c001i0_gain_db = 58.2",
        " meas ac c001i0_unity_hz when loopdb_c001i0=0 failed!",
        "c001i0_pm_deg = 70.0",
        "c010i0_gain_db = nan",
        "c010i0_gbw_mhz = 12.0",
        "c010i0_pm_deg = 70.0",
    ])
    copies, shared = ngspice.split(ngspice.parse(text), ["c000i0", "c001i0", "c010i0"], ["gain_db", "gbw_mhz", "pm_deg"])
    assert shared == []
    assert copies["c000i0"] == {"gain_db": 60.1, "gbw_mhz": 12.0, "pm_deg": 70.0}
    assert "failed" in copies["c001i0"]
    assert "not finite" in copies["c010i0"]


def test_batch_split_reports_a_failure_that_names_no_copy():
    copies, shared = ngspice.split(ngspice.parse("c000i0_gain_db = 60\nTimestep too small; time = 1e-9\n"),
                                   ["c000i0"], ["gain_db"])
    assert copies["c000i0"] == {"gain_db": 60.0}
    assert shared and "Timestep" in shared[0]


@needs_ngspice
def test_a_candidate_whose_simulation_fails_is_marked_with_its_reason(limits, hand, tmp_path, monkeypatch):
    real = ngspice.run

    def broken(deck, folder, timeout=ngspice.TIMEOUT_S):
        result = real(deck, folder, timeout)
        if ".param ibias=12u" in deck and "ac dec" in deck:
            result.failures.append("doAnalyses: iteration limit reached")
        return result

    monkeypatch.setattr(ngspice, "run", broken)
    first, second = optimize.evaluate([hand, hand], limits.corners[:1], [10.0, 12.0], tmp_path, workers=1)
    for evaluation in (first, second):
        assert "loop at tt 12uA" in evaluation.failure and "iteration limit" in evaluation.failure
        assert evaluation.runs == 4
        assert all(v > 0 for v, _where in optimize.constraints(hand, evaluation, limits).values())
    kept = sorted(path.name for path in tmp_path.iterdir())
    assert kept == ["c000_tt_12uA_+0mV_loop", "c001_tt_12uA_+0mV_loop"]


@needs_ngspice
def test_smoke_run_is_reproducible(limits, hand, tmp_path):
    first = optimize.run(limits, hand, trials=4, batch=2, seed=5, work_dir=tmp_path / "a", workers=2, method="tpe")
    second = optimize.run(limits, hand, trials=4, batch=2, seed=5, work_dir=tmp_path / "b", workers=2, method="tpe")
    assert [t.params for t in first.trials] == [t.params for t in second.trials]
    assert [t.value for t in first.trials] == [t.value for t in second.trials]
    assert first.trials[0].params == opamp.params_of(hand)
    best = optimize.best_trial(first)
    # the hand point was sized for 9 to 12 uA at VDD/2, so it need not meet the window and the wider range
    assert best is None or best.value <= hand.drawn_area_um2() + 1e-9


@needs_ngspice
def test_study_resumes_and_refuses_other_settings(limits, hand, tmp_path):
    optimize.run(limits, hand, trials=2, batch=2, seed=5, work_dir=tmp_path, workers=2, method="tpe")
    study = optimize.run(limits, hand, trials=4, batch=2, seed=5, work_dir=tmp_path, workers=2, method="tpe")
    assert len(study.trials) == 4
    with pytest.raises(optimize.OptimiserError, match="other settings"):
        optimize.run(limits, hand, trials=4, batch=3, seed=5, work_dir=tmp_path, workers=2, method="tpe")
