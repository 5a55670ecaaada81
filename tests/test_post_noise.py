import numpy as np
import pytest

import noise_density
from conftest import CASES, figures_of, run_script, write_table

# one point a decade, none at 1 kHz, so only log-log interpolation gets the answer
FREQUENCY = 3 * np.logspace(0, 5, 6)


def write_noise(path, spectrum):
    write_table(path, ["frequency", "inoise_spectrum", "onoise_spectrum"], [FREQUENCY, spectrum, 7 * spectrum])
    return path


def flicker(corner_density):
    return corner_density * np.sqrt(1e3 / FREQUENCY)


# KNOWN ANSWERS
def test_flicker_slope_at_1k(tmp_path):
    write_noise(tmp_path / "noise.dat", flicker(60e-9))
    result = run_script("noise_density.py", "noise.dat", "--op", CASES / "op_balanced.txt", folder=tmp_path)
    assert result.status == 0, result.stderr
    assert result.figures["vn_1k_nv"] == pytest.approx(60, rel=1e-6)


def test_other_frequency(tmp_path):
    path = write_noise(tmp_path / "noise.dat", flicker(60e-9))
    assert figures_of(noise_density, path, "--at", 4e3)["vn_1k_nv"] == pytest.approx(30, rel=1e-6)


def test_white_noise(tmp_path):
    path = write_noise(tmp_path / "noise.dat", np.full(FREQUENCY.size, 35e-9))
    assert figures_of(noise_density, path)["vn_1k_nv"] == pytest.approx(35, rel=1e-6)


# BAD INPUT
def test_outside_data_fails(tmp_path):
    path = write_noise(tmp_path / "noise.dat", flicker(60e-9))
    for frequency in (1, 1e6):
        result = run_script("noise_density.py", path, "--at", frequency)
        assert result.failed()
        assert "outside" in result.stderr


def test_off_balance_fails(tmp_path):
    path = write_noise(tmp_path / "noise.dat", flicker(60e-9))
    result = run_script("noise_density.py", path, "--op", CASES / "op_off_balance.txt")
    assert result.failed()
    assert "operating point" in result.stderr


def test_zero_density_fails(tmp_path):
    spectrum = flicker(60e-9)
    spectrum[2] = 0
    result = run_script("noise_density.py", write_noise(tmp_path / "noise.dat", spectrum))
    assert result.failed()


def test_missing_column_fails(tmp_path):
    write_table(tmp_path / "noise.dat", ["frequency", "onoise_spectrum"], [FREQUENCY, flicker(60e-9)])
    result = run_script("noise_density.py", tmp_path / "noise.dat")
    assert result.failed()
    assert "inoise_spectrum" in result.stderr


@pytest.mark.parametrize("case, message", [
    ("missing.dat", "cannot read"),
    ("empty.dat", "is empty"),
    ("header_only.dat", "0 rows"),
    ("no_header.dat", "no header"),
    ("garbled.dat", "line 3: not a number"),
    ("ragged.dat", "line 3: 5 values for 6 columns"),
    ("nan.dat", "NaN"),
    ("spaced_names.dat", "names in the header"),
])
def test_bad_file_fails(case, message):
    result = run_script("noise_density.py", CASES / case)
    assert result.failed()
    assert message in result.stderr


# FILTER SHARE
def write_breakdown(path, first, second):
    output = 7 * flicker(60e-9)
    write_table(path, ["frequency", "inoise_spectrum", "onoise_spectrum", "r1", "r2"],
                [FREQUENCY, flicker(60e-9), output, first, second])
    return path


def test_filter_share_is_input_referred(tmp_path):
    # 3 and 4 nV at the output through a gain of 7 give 5/7 nV at the input
    path = write_breakdown(tmp_path / "noise.dat", np.full(FREQUENCY.size, 3e-9), np.full(FREQUENCY.size, 4e-9))
    figures = figures_of(noise_density, path, "--filter", "r1", "r2")
    assert figures["vn_filter_nv"] == pytest.approx(5 / 7, rel=1e-6)
    assert figures["vn_1k_nv"] == pytest.approx(60, rel=1e-6)


def test_silent_filter_resistor_fails(tmp_path):
    path = write_breakdown(tmp_path / "noise.dat", np.full(FREQUENCY.size, 3e-9), np.zeros(FREQUENCY.size))
    result = run_script("noise_density.py", path, "--filter", "r1", "r2")
    assert result.failed()
    assert "r2" in result.stderr


def test_missing_filter_column_fails(tmp_path):
    path = write_noise(tmp_path / "noise.dat", flicker(60e-9))
    assert run_script("noise_density.py", path, "--filter", "r1").failed()


# ASCII RAW FILE
def write_raw(path, names, columns, plotname="Noise Spectral Density Curves"):
    """Writes columns in the layout of an ngspice ASCII raw file of one real plot."""
    data = np.column_stack(columns)
    lines = ["Title: noise test", f"Plotname: {plotname}", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(data)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, row in enumerate(data):
        lines += [f" {point}\t{row[0]:.15e}"] + [f"\t{value:.15e}" for value in row[1:]]
    path.write_text("\n".join(lines) + "\n")
    return path


# Names as ngspice 45 writes them for one kit MOS and one rhigh: a flicker term twice, and
# terms with spaces. The values are made up, each total the root sum of its terms.
MOS_TERMS = ["flicker", "flicker", "ibd", "ibs", "idid", "ididedge", "igd", "igig", "igs", "rbulk",
             "rdrain", "rgate", "rjund", "rjuns", "rsource", "rwell"]
RESISTOR_TERMS = ["body 1/f noise", "body thermal noise", "end 1 parasitic shot noise",
                  "end 1 resistance thermal noise", "end 2 parasitic shot noise",
                  "end 2 resistance thermal noise"]


def write_excerpt(path):
    """An ASCII raw file of the .noise breakdown of one MOS and one resistor at three points."""
    frequency = np.array([10, 10 ** 2.5, 1e4])
    mos = [(k + 1) * 1e-6 / np.sqrt(frequency) for k in range(len(MOS_TERMS))]
    resistor = [(k + 2) * 1e-7 * np.ones(3) for k in range(len(RESISTOR_TERMS))]
    mos_total = np.sqrt(np.sum(np.square(mos), axis=0))
    resistor_total = np.sqrt(np.sum(np.square(resistor), axis=0))
    output = np.hypot(mos_total, resistor_total)
    names = (["frequency", "inoise_spectrum", "onoise_n.xdut.x41.nsg13_hv_nmos"]
             + [f"onoise_n.xdut.x41.nsg13_hv_nmos_{term}" for term in MOS_TERMS]
             + ["onoise_n.xdac.xr1p.nr1"] + [f"onoise_n.xdac.xr1p.nr1_{term}" for term in RESISTOR_TERMS]
             + ["onoise_spectrum"])
    columns = [frequency, output / 40, mos_total, *mos, resistor_total, *resistor, output]
    return write_raw(path, names, columns)


def test_raw_file_of_ngspice(tmp_path):
    path, names, values = noise_density.read_raw(write_excerpt(tmp_path / "noise.raw"))
    assert values.shape == (3, 27)
    assert names[:3] == ["frequency", "inoise_spectrum", "onoise_n.xdut.x41.nsg13_hv_nmos"]
    assert names[3] == names[4] == "onoise_n.xdut.x41.nsg13_hv_nmos_flicker"
    assert names[20] == "onoise_n.xdac.xr1p.nr1_body 1/f noise"
    assert values[:, 0] == pytest.approx([10, 10 ** 2.5, 1e4])
    # the device's total is the root sum of its terms
    assert values[:, 2] == pytest.approx(np.sqrt(np.sum(values[:, 3:19] ** 2, axis=1)), rel=1e-9)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("Noise Spectral Density Curves", "Integrated Noise"), "not the noise spectral density"),
    (lambda text: text.replace("Flags: real", "Flags: complex"), "a real plot is expected"),
    (lambda text: text.replace("No. Points: 3", "No. Points: 4"), "values for 4 points"),
    (lambda text: text.replace("\t5\tonoise", "\t7\tonoise"), "variable 5 is missing or garbled"),
    (lambda text: text.replace("1.000000000000000e+01", "1.0000e+O1", 1), "not a number"),
    (lambda text: text.replace("Variables:", "Vectors:"), "is not a header line"),
    (lambda text: text.split("\nVariables:")[0] + "\n", "not an ASCII raw file"),
    (lambda text: text.replace("Values:", "Data:"), "no 'Values:' line"),
    (lambda text: text.rsplit("\n", 3)[0] + "\n", "values for 3 points"),
    (lambda text: "", "is empty"),
])
def test_garbled_raw_fails(tmp_path, edit, message):
    path = write_excerpt(tmp_path / "noise.raw")
    path.write_text(edit(path.read_text()))
    with pytest.raises(noise_density.DataError, match=message):
        noise_density.read_raw(path)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(noise_density.DataError, match="cannot read"):
        noise_density.read_raw(tmp_path / "noise.raw")


# DEVICE CLASSES
def classes_of(case, source_drains):
    ports, devices = noise_density.flatten((CASES / case).read_text(), "core")
    classes = noise_density.classify(devices, noise_density.PAIR_DRAINS, source_drains, ports)
    return {label: sorted(".".join(path) for path, found in classes.items() if found == label)
            for label in noise_density.CLASSES}


def test_classes_of_an_extracted_core():
    classes = classes_of("noise_core_extracted.spice", ("sump", "sumn"))
    assert classes["chopped"] == sorted(f"x{k}" for k in (0, 1, 2, 3, 6, 7, 8, 9, 10, 11))
    assert classes["tail"] == ["x4", "x5"]
    assert classes["unchopped"] == sorted([f"x{k}" for k in (12, 13, 14, 15, 16, 17)] + ["c0", "c1", "c2"])


def test_classes_of_a_chopped_schematic():
    classes = classes_of("noise_core_chopped.spice", ("dp", "dn"))
    switches = ["xnsn", "xnsp", "xnxn", "xnxp"]
    assert classes["chopped"] == sorted(["xgmin.xinp", "xgmin.xinn", "xgmfb.xinp", "xgmfb.xinn", "xsrcp", "xsrcn",
                                         "xrsrcp", "xrsrcn"] + [f"xchopc.{name}" for name in switches])
    assert classes["tail"] == ["xgmfb.xtail", "xgmin.xtail"]
    exchange = [f"xexchange.xn{path}{side}" for path in ("1", "2") for side in ("inp", "inn", "fbp", "fbn")]
    assert classes["unchopped"] == sorted(exchange + ["xexchange.xnsharep", "xexchange.xnsharen", "xsensesp", "xtdiode"])


def test_source_drains_follow_the_ports():
    ports, _ = noise_density.flatten((CASES / "noise_core_chopped.spice").read_text(), "core")
    assert noise_density.source_drain_nets(ports) == ("dp", "dn")
    ports, _ = noise_density.flatten((CASES / "noise_core_extracted.spice").read_text(), "core")
    assert noise_density.source_drain_nets(ports) == ("sump", "sumn")


@pytest.mark.parametrize("case, drains, message", [
    ("noise_core_tailless.spice", ("sump", "sumn"), "no tail device"),
    ("noise_core_extracted.spice", ("dp", "dn"), "no summing-node source"),
])
def test_core_without_a_class_fails(case, drains, message):
    with pytest.raises(noise_density.DataError, match=message):
        classes_of(case, drains)


@pytest.mark.parametrize("text, message", [
    ("* empty\n", "no subcircuit core"),
    (".subckt core a b\nr1 a b 1k\n", "not closed"),
    ("+ a b\n", "begins with a continuation"),
    (".subckt core a b\nx1 a b pair\n.ends\n.subckt pair p q r\nr1 p q 1\n.ends\n", "2 nets for the 3 ports"),
])
def test_garbled_netlist_fails(text, message):
    with pytest.raises(noise_density.DataError, match=message):
        noise_density.flatten(text, "core")


def test_core_without_pair_drain_ports_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text((CASES / "noise_core_extracted.spice").read_text().replace(" OFN ", " OFX "))
    with pytest.raises(noise_density.DataError, match="no port OFN"):
        noise_density.core_classes(path)


# BREAKDOWN
GAIN = 7.0
BREAKDOWN_FREQUENCY = np.logspace(1, 4, 13)


def device(name, white, flicker, flicker_term="_flicker", thermal_term="_idid"):
    """Total and terms of one device, output-referred, from input-referred white and flicker powers."""
    white_density = GAIN * np.sqrt(np.full(BREAKDOWN_FREQUENCY.size, white))
    flicker_density = GAIN * np.sqrt(flicker / BREAKDOWN_FREQUENCY)
    total = np.sqrt(white_density ** 2 + flicker_density ** 2)
    return [(name, total), (name + flicker_term, flicker_density), (name + thermal_term, white_density)]


def breakdown_columns(missing=0.0):
    parts = (device("onoise_n.xdut.x0.nsg13_hv_nmos", 4e-16, 6e-13)              # input pair
             + device("onoise_n.xdut.x6.nsg13_hv_pmos", 2e-16, 3e-13)            # summing-node source
             + device("onoise_n.xdut.x9.nr1", 1e-16, 1e-13, "_body 1/f noise", "_body thermal noise")
             + device("onoise_n.xdut.x4.nsg13_hv_nmos", 1e-17, 2e-14)            # tail
             + device("onoise_n.xdut.x12.nsg13_hv_nmos", 3e-16, 5e-15)           # OTA
             + device("onoise_n.xdac.xr2p.nr1", 9e-16, 0.0, "_body 1/f noise", "_body thermal noise")
             + device("onoise_rrefp", 1e-18, 1e-18, "_1overf", "_thermal"))
    output = np.sqrt(sum(values ** 2 for name, values in parts if name.count("_") in (1, 3) and
                         not name.endswith(("_flicker", "_idid", "_1overf", "_thermal")) and " " not in name))
    output = output * (1 + missing)
    names = ["frequency", "inoise_spectrum", "onoise_spectrum"] + [name for name, _ in parts]
    columns = [BREAKDOWN_FREQUENCY, output / GAIN, output] + [values for _, values in parts]
    return names, columns


def test_breakdown_of_known_classes(tmp_path):
    names, columns = breakdown_columns()
    raw = write_raw(tmp_path / "noise.raw", names, columns)
    frequency, classes = noise_density.split(raw, CASES / "noise_core_extracted.spice")
    assert frequency == pytest.approx(BREAKDOWN_FREQUENCY)
    expected = {"chopped": (7e-16, 1e-12), "tail": (1e-17, 2e-14), "unchopped": (3e-16 + 9e-16 + 1e-18, 5e-15 + 1e-18)}
    for label, (white, flicker) in expected.items():
        power, flicker_power = classes[label]
        assert power == pytest.approx(white + flicker / BREAKDOWN_FREQUENCY, rel=1e-9)
        assert flicker_power == pytest.approx(flicker / BREAKDOWN_FREQUENCY, rel=1e-9)


def test_breakdown_that_misses_the_output_fails(tmp_path):
    names, columns = breakdown_columns(missing=0.05)
    raw = write_raw(tmp_path / "noise.raw", names, columns)
    with pytest.raises(noise_density.DataError, match="miss the output density"):
        noise_density.split(raw, CASES / "noise_core_extracted.spice")


def test_core_device_outside_the_netlist_fails(tmp_path):
    names, columns = breakdown_columns()
    names = [name.replace("xdut.x12.", "xdut.x99.") for name in names]
    raw = write_raw(tmp_path / "noise.raw", names, columns)
    with pytest.raises(noise_density.DataError, match="belongs to no device"):
        noise_density.split(raw, CASES / "noise_core_extracted.spice")


def test_flicker_of_chopped_and_unchopped_devices(tmp_path):
    names, columns = breakdown_columns()
    write_raw(tmp_path / "noise.raw", names, columns)
    write_noise(tmp_path / "noise.dat", flicker(60e-9))
    (tmp_path / "cells.spice").write_text((CASES / "noise_core_extracted.spice").read_text())
    result = run_script("noise_density.py", "noise.dat", "--split", "noise.raw", folder=tmp_path)
    assert result.status == 0, result.stderr
    assert result.figures["flicker_chopped_v2"] == pytest.approx(1e-12, rel=1e-6)
    assert result.figures["flicker_unchopped_v2"] == pytest.approx(5e-15 + 1e-18, rel=1e-6)
    assert result.figures["vn_1k_nv"] == pytest.approx(60, rel=1e-6)


@pytest.mark.parametrize("missing", ["noise.raw", "cells.spice"])
def test_split_without_its_files_fails(tmp_path, missing):
    names, columns = breakdown_columns()
    write_raw(tmp_path / "noise.raw", names, columns)
    write_noise(tmp_path / "noise.dat", flicker(60e-9))
    (tmp_path / "cells.spice").write_text((CASES / "noise_core_extracted.spice").read_text())
    (tmp_path / missing).unlink()
    result = run_script("noise_density.py", "noise.dat", "--split", "noise.raw", folder=tmp_path)
    assert result.failed()
    assert "cannot read" in result.stderr and missing in result.stderr
