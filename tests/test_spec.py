import pytest

from klasize import spec


def test_reads_the_locked_opamp_limits(root):
    limits = spec.read(root / "signoff" / "opamp.limits.toml")
    assert [corner["name"] for corner in limits.corners] == ["tt", "ss_hot", "ff_cold", "ff_hot"]
    assert [row.name for row in limits.binding()] == ["gain", "gbw", "pm", "idd", "offset_sigma", "area"]
    assert limits.row("offset_sigma").samples == 40
    assert len(limits.points()) == 7


def test_missing_file_fails(tmp_path):
    with pytest.raises(spec.SpecError, match="missing"):
        spec.read(tmp_path / "none.limits.toml")


def test_garbled_file_fails(cases):
    with pytest.raises(spec.SpecError, match="TOML"):
        spec.read(cases / "garbled.limits.toml")


def test_unknown_kit_fails(cases):
    with pytest.raises(spec.SpecError, match="nokit"):
        spec.read(cases / "nokit.limits.toml")


def test_row_without_bound_fails(cases):
    with pytest.raises(spec.SpecError, match="neither min nor max"):
        spec.read(cases / "unbounded.limits.toml")


def test_row_margin_just_past_each_limit():
    low = spec.Row(name="gain", figure="loop.gain_db", min=56)
    assert low.holds(56.0)
    assert not low.holds(55.999)
    high = spec.Row(name="idd", figure="dc.idd_ua", max=150)
    assert high.holds(150.0)
    assert not high.holds(150.001)
    assert not high.holds(float("nan"))
    assert not high.holds(None)
