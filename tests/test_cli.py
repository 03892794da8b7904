import subprocess
import sys


def klasize(*args, cwd):
    return subprocess.run([sys.executable, "-m", "klasize", *args], cwd=cwd, capture_output=True, text=True)


def test_wrong_kit_is_a_clear_error_and_keeps_the_design(root, tmp_path, cases):
    design = tmp_path / "opamp.toml"
    design.write_text("kept\n")
    done = klasize("size", "opamp", "--hand", "--limits", str(cases / "nokit.limits.toml"),
                   "--out", str(design), "--work", str(tmp_path / "work"), cwd=root)
    assert done.returncode == 2
    assert "nokit" in done.stderr
    assert design.read_text() == "kept\n"


def test_unknown_block_is_refused(root):
    done = klasize("netlist", "nosuchblock", cwd=root)
    assert done.returncode != 0
    assert "unknown block" in done.stderr


def test_garbled_design_keeps_the_netlist(root, tmp_path):
    design = tmp_path / "opamp.toml"
    design.write_text("block = \"opamp\"\n[device.M1\n")
    out = tmp_path / "opamp.spice"
    out.write_text("kept\n")
    done = klasize("netlist", "opamp", "--design", str(design), "--out", str(out), cwd=root)
    assert done.returncode == 2
    assert out.read_text() == "kept\n"


def test_netlist_names_the_design_file_it_was_given(root, tmp_path):
    for block in ("opamp_fc", "biasgen"):
        design = tmp_path / f"{block}.toml"
        design.write_text((root / "designs" / f"{block}.toml").read_text())
        out = tmp_path / f"{block}.spice"
        done = klasize("netlist", block, "--design", str(design), "--out", str(out), cwd=root)
        assert done.returncode == 0, done.stderr
        assert out.read_text().splitlines()[0].endswith(f"from {design}")
