import pytest

from scripts.spice import Environment


def test_missing_variable_stops(tmp_path):
    with pytest.raises(SystemExit, match="SIGNOFF_HEADER"):
        Environment({"SIGNOFF_NETLIST": "x", "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"})


def test_bad_supply_stops(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    with pytest.raises(SystemExit, match="SIGNOFF_VDD"):
        Environment({"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(header),
                     "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8V"})


def test_missing_header_file_stops(tmp_path):
    with pytest.raises(SystemExit, match="does not exist"):
        Environment({"SIGNOFF_HEADER": str(tmp_path / "none"), "SIGNOFF_NETLIST": str(tmp_path / "none"),
                     "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"})


def test_preamble_includes_models_cells_and_top(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    env = Environment({"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(header),
                       "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_VDD": "1.62",
                       "SIGNOFF_CORNER": "ss_cold"})
    text = env.preamble("title line")
    assert text.splitlines()[0] == "title line"
    assert f".include {header}" in text
    assert "eurythm.spice" in text
    assert env.vdd == 1.62
    assert (tmp_path / "run" / ".spiceinit").is_file()
