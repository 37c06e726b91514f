import numpy as np
import pytest

from scripts.rawfile import SpiceOutputError, check_log, read_raw

RAW = """Title: probe
Date: none
Plotname: Transient Analysis
Flags: real
No. Variables: 3
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(xdut.p0)\tvoltage
\t2\ti(vsupply)\tcurrent
Values:
 0\t0.000000e+00
\t9.000000e-01
\t-1.000000e-03
 1\t1.000000e-09
\t9.500000e-01
\t-1.200000e-03
"""


def write(tmp_path, text, name="run.raw"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_reads_names_and_values(tmp_path):
    data = read_raw(write(tmp_path, RAW))
    assert list(data) == ["time", "v(xdut.p0)", "i(vsupply)"]
    assert np.allclose(data["time"], [0, 1e-9])
    assert np.allclose(data["v(xdut.p0)"], [0.9, 0.95])
    assert np.allclose(data["i(vsupply)"], [-1e-3, -1.2e-3])


def test_missing_file_fails(tmp_path):
    with pytest.raises(SpiceOutputError):
        read_raw(tmp_path / "absent.raw")


def test_cut_short_fails(tmp_path):
    with pytest.raises(SpiceOutputError, match="values for 2 points"):
        read_raw(write(tmp_path, RAW[:RAW.rindex("\t9.5")]))


def test_garbled_value_fails(tmp_path):
    with pytest.raises(SpiceOutputError, match="bad value"):
        read_raw(write(tmp_path, RAW.replace("9.500000e-01", "9.5O0000e-01")))


def test_no_values_section_fails(tmp_path):
    with pytest.raises(SpiceOutputError):
        read_raw(write(tmp_path, RAW.replace("Values:", "Valves:")))


def test_complex_data_fails(tmp_path):
    with pytest.raises(SpiceOutputError, match="complex"):
        read_raw(write(tmp_path, RAW.replace("Flags: real", "Flags: complex")))


def test_clean_log_passes(tmp_path):
    assert "Circuit" in check_log(write(tmp_path, "Circuit: probe\nNo. of Data Rows : 20\n", "run.log"))


@pytest.mark.parametrize("line", [
    "Error: no such vector v(xdut.p0)",
    "Warning: Transient op started",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-09, timestep = 1e-21: trouble with node x",
])
def test_failed_run_log_fails(tmp_path, line):
    with pytest.raises(SpiceOutputError):
        check_log(write(tmp_path, f"Circuit: probe\n{line}\n", "run.log"))


def test_missing_log_fails(tmp_path):
    with pytest.raises(SpiceOutputError):
        check_log(tmp_path / "absent.log")
