import subprocess
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "doc"))
import datasheet_figures  # noqa: E402

LIMITS = """
[[spec]]
name = "gain"
figure = "loop.gain_error_pct"
unit = "%"
min = -3.0
max = 3.0

[[spec]]
name = "thd_mc"
figure = "model.thd_db"
unit = "dB"
max = -72
samples = 3
"""


def write(folder, limits=LIMITS, values=None):
    (folder / "rows.toml").write_text(limits)
    (folder / "values.csv").write_text(values or "row,where,value,unit,netlist\n"
                                       "gain,typical,0.5,%,configured\n"
                                       "gain,slow_cold,-1.25,%,configured\n"
                                       "gain,fast_hot,2.0,%,configured\n"
                                       "thd_mc,typical sample 1,-80,dB,configured\n"
                                       "thd_mc,typical sample 2,-90,dB,configured\n"
                                       "thd_mc,typical sample 3,-85,dB,configured\n")
    return [str(folder / "rows.toml")], [str(folder / "values.csv")]


def cells(text, name):
    lines = text.splitlines()
    start = lines.index(f"   * - {name}")
    return [line.split("- ", 1)[1] for line in lines[start + 1:start + 8]]


def test_least_typical_and_greatest(tmp_path):
    limits, values = write(tmp_path)
    text = datasheet_figures.table(datasheet_figures.read_rows(limits), datasheet_figures.read_values(values))
    assert cells(text, "gain") == [">= -3 and <= 3", "-1.25", "0.5", "2", "", "%", "extracted core"]


def test_samples_give_median_and_sigma(tmp_path):
    limits, values = write(tmp_path)
    text = datasheet_figures.table(datasheet_figures.read_rows(limits), datasheet_figures.read_values(values))
    assert cells(text, "thd_mc")[1:5] == ["-90", "-85", "-80", "sigma 5 over 3"]


def test_order_of_the_values_does_not_matter(tmp_path):
    limits, values = write(tmp_path, values="row,where,value,unit,netlist\n"
                                            "gain,fast_hot,2.0,%,configured\n"
                                            "gain,slow_cold,-1.25,%,configured\n"
                                            "gain,typical,0.5,%,configured\n")
    text = datasheet_figures.table(datasheet_figures.read_rows(limits), datasheet_figures.read_values(values))
    assert cells(text, "gain")[1:4] == ["-1.25", "0.5", "2"]
    assert cells(text, "thd_mc")[1] == "not run"


@pytest.mark.parametrize("values", ["row,where\ngain,typical\n", "row,where,value\ngain,typical,abc\n", ""])
def test_garbled_values_fail(tmp_path, values):
    limits, paths = write(tmp_path, values=values or "x")
    (tmp_path / "sheet.rst").write_text(f"{datasheet_figures.BEGIN}\n{datasheet_figures.END}\n")
    if not values:
        paths = [str(tmp_path / "missing.csv")]
    process = subprocess.run([sys.executable, str(ROOT / "doc" / "datasheet_figures.py"), "--limits", *limits,
                              "--values", *paths, "--run", "test", "--document", str(tmp_path / "sheet.rst")],
                             capture_output=True, text=True)
    assert process.returncode == 1 and "Traceback" not in process.stderr and process.stderr.strip()


def test_unknown_bench_fails(tmp_path):
    limits, values = write(tmp_path, limits=LIMITS.replace("loop.gain_error_pct", "mystery.gain"))
    with pytest.raises(datasheet_figures.FigureError, match="mystery"):
        datasheet_figures.table(datasheet_figures.read_rows(limits), datasheet_figures.read_values(values))


def test_table_goes_between_the_markers(tmp_path):
    limits, values = write(tmp_path)
    sheet = tmp_path / "sheet.rst"
    sheet.write_text(f"Intro\n\n{datasheet_figures.BEGIN}\nold table\n{datasheet_figures.END}\n\nAfter\n")
    assert datasheet_figures.main(["--limits", *limits, "--values", *values, "--run", "run X",
                                   "--document", str(sheet)]) == 0
    text = sheet.read_text()
    assert "old table" not in text and "from run X" in text and "   * - gain" in text
    assert text.startswith("Intro") and text.endswith("After\n")


def test_document_without_markers_fails(tmp_path):
    limits, values = write(tmp_path)
    sheet = tmp_path / "sheet.rst"
    sheet.write_text("no markers\n")
    assert datasheet_figures.main(["--limits", *limits, "--values", *values, "--run", "run X",
                                   "--document", str(sheet)]) == 1
    assert sheet.read_text() == "no markers\n"
