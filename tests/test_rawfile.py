# ----------------------------------------------------------------------------
# test_rawfile.py   Known answers for the raw-file reader
# ----------------------------------------------------------------------------
import os
import subprocess

import numpy as np
import pytest

from conftest import CASES
from measure import MeasureError, rawfile, rf


def header(plot, flags, names, points, kind):
    lines = ["Title: test", f"Plotname: {plot}", f"Flags: {flags}", f"No. Variables: {len(names)}",
             f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    return ("\n".join(lines) + f"\n{kind}:\n").encode()


def test_binary_real_and_complex_plots(tmp_path):
    time = np.array([0.0, 1.0, 2.0])
    real = header("Transient", "real", ["time", "v(out)"], 3, "Binary") + np.column_stack([time, 2 * time]).astype("<f8").tobytes()
    data = np.array([[1e9, 0, 0.5, -0.5], [2e9, 0, 0.25, 0.25]])
    complex_plot = header("AC", "complex", ["frequency", "v(out)"], 2, "Binary") + data.astype("<f8").tobytes()
    path = tmp_path / "two.raw"
    path.write_bytes(real + complex_plot)
    first, second = rawfile.read(path)
    assert np.allclose(first["V(OUT)"], [0, 2, 4])
    assert np.allclose(second["v(out)"], [0.5 - 0.5j, 0.25 + 0.25j])
    assert np.allclose(second["frequency"].real, [1e9, 2e9])


def test_ascii_plot(tmp_path):
    text = header("AC", "complex", ["frequency", "v(a)"], 2, "Values").decode()
    text += " 0\t1.0e9,0.0\n\t3.0,4.0\n\n 1\t2.0e9,0.0\n\t-1.0,0.5\n"
    path = tmp_path / "ascii.raw"
    path.write_text(text)
    (plot,) = rawfile.read(path)
    assert np.allclose(plot["v(a)"], [3 + 4j, -1 + 0.5j])


def test_truncated_binary_fails(tmp_path):
    path = tmp_path / "cut.raw"
    path.write_bytes(header("Transient", "real", ["time", "v(out)"], 3, "Binary") + b"\0" * 40)
    with pytest.raises(MeasureError, match="truncated"):
        rawfile.read(path)


def test_empty_and_missing_raw_fail():
    with pytest.raises(MeasureError, match="empty"):
        rawfile.read(CASES / "empty_raw.txt")
    with pytest.raises(MeasureError):
        rawfile.read(CASES / "absent_raw.txt")
    with pytest.raises(MeasureError):
        rawfile.read(CASES / "garbled_raw.txt")


def test_unknown_vector_fails(tmp_path):
    path = tmp_path / "one.raw"
    path.write_bytes(header("Op", "real", ["v(a)"], 1, "Binary") + np.array([1.0]).tobytes())
    with pytest.raises(MeasureError, match="v\\(b\\)"):
        rawfile.read(path)[0]["v(b)"]


def test_ngspice_low_pass_corner(tmp_path):
    deck = tmp_path / "rc.sp"
    deck.write_text("rc low-pass\nV1 in 0 dc 0 ac 1\nR1 in out 1k\nC1 out 0 1n\n"
                    ".control\nset num_threads=1\nac dec 200 1k 10meg\nwrite rc.raw v(out)\n.endc\n.end\n")
    subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, check=True, capture_output=True,
                   env=os.environ | {"SPICE_USERINIT_DIR": str(tmp_path)})
    (plot,) = rawfile.read(tmp_path / "rc.raw")
    freq = plot["frequency"].real
    corner = np.interp(-3.0103, -rf.db20(plot["v(out)"])[::-1] * -1, freq[::-1])
    assert corner == pytest.approx(1 / (2 * np.pi * 1e3 * 1e-9), rel=0.01)
