import pytest

from klasize import spec, window


@pytest.fixture
def limits(root):
    return spec.read(root / "signoff" / "opamp.limits.toml")


def good(gain=60.0, gbw=20.0, pm=70.0, idd=90.0):
    return {"gain_db": gain, "gbw_mhz": gbw, "pm_deg": pm, "idd_ua": idd}


def sweep_with(changes):
    """A sweep that holds everywhere but at the offsets given."""
    return {offset: changes.get(offset, good()) for offset in window.offsets()}


def test_the_span_ends_on_the_last_offset_that_holds(limits):
    sweep = sweep_with({0.1: good(gain=56.0), 0.125: good(gain=55.999), -0.2: good(pm=59.999)})
    low, high = window.span(limits, "tt", 1.2, sweep)
    assert (low, high) == (pytest.approx(0.6 - 0.175), pytest.approx(0.7))


@pytest.mark.parametrize("figure, value", [("gbw", 9.999), ("idd", 150.001), ("pm", 59.999), ("gain", 55.999)])
def test_each_row_just_past_its_limit_ends_the_span(limits, figure, value):
    sweep = sweep_with({0.05: good(**{figure: value})})
    assert window.span(limits, "tt", 1.2, sweep)[1] == pytest.approx(0.625)
    sweep = sweep_with({0.05: good(**{figure: {"gbw": 10.0, "idd": 150.0, "pm": 60.0, "gain": 56.0}[figure]})})
    assert window.span(limits, "tt", 1.2, sweep)[1] == pytest.approx(0.6 + window.SPAN_V)


def test_a_sweep_that_fails_at_the_centre_has_no_span(limits):
    assert window.span(limits, "tt", 1.2, sweep_with({0.0: good(gain=50.0)})) is None
    with pytest.raises(window.WindowError, match="no run at VDD/2"):
        window.span(limits, "tt", 1.2, {0.025: good()})


def test_an_offset_that_was_not_run_ends_the_span(limits):
    sweep = sweep_with({})
    del sweep[-0.1]
    assert window.span(limits, "tt", 1.2, sweep)[0] == pytest.approx(0.525)
    partial = sweep_with({0.075: {"gain_db": 60.0, "gbw_mhz": 20.0, "pm_deg": 70.0}})
    assert window.span(limits, "tt", 1.2, partial)[1] == pytest.approx(0.65)


@pytest.mark.parametrize("order", [1, -1])
def test_the_narrowest_span_is_reported_in_both_orders(order):
    spans = dict(list({"tt": (0.3, 0.9), "ss_hot": (0.45, 0.75), "ff_cold": (0.35, 0.85)}.items())[::order])
    assert window.narrowest(spans) == ("ss_hot", (0.45, 0.75))
    spans["ff_hot"] = None
    assert window.narrowest(spans) == ("ff_hot", None)
    with pytest.raises(window.WindowError):
        window.narrowest({})


def test_sweep_files_round_trip_and_a_missing_or_garbled_one_fails(tmp_path):
    sweeps = {"tt": {0.0: good(), -0.025: good(gain=59.5)}}
    path = tmp_path / "sweep.txt"
    window.write(path, sweeps, "a test")
    assert window.read(path) == sweeps
    with pytest.raises(window.WindowError, match="missing"):
        window.read(tmp_path / "none.txt")
    path.write_text("tt 0 gain_db sixty\n")
    with pytest.raises(window.WindowError, match="cannot read"):
        window.read(path)
    path.write_text("tt 0 gain_db\n")
    with pytest.raises(window.WindowError, match="cannot read"):
        window.read(path)
    path.write_text("# only a title\n")
    with pytest.raises(window.WindowError, match="no sweep"):
        window.read(path)


def test_the_range_of_a_real_sweep_matches_a_reading_of_its_records(limits, cases):
    # the signed-off op-amp of commit a6a84f0 on its extracted netlist; at ss_hot (VDD/2 = 0.57 V) the records
    # give 55.985 dB at -150 mV and 57.104 dB at -125 mV, 56.087 dB at +150 mV and 55.603 dB at +175 mV, with
    # every other row met, so the range was labelled by reading each record as 0.445 to 0.720 V
    sweeps = window.read(cases / "window_committed.txt")
    assert window.span(limits, "ss_hot", 1.14, sweeps["ss_hot"]) == (pytest.approx(0.445), pytest.approx(0.72))
    spans = {corner["name"]: window.span(limits, corner["name"], corner["vdd"], sweeps[corner["name"]])
             for corner in limits.corners}
    assert window.narrowest(spans)[0] == "ss_hot"
