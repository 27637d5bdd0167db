import os

import numpy as np
import pytest

from tools import datasheet
from tools.datasheet import DatasheetError

CORNERS = ["tt", "ss", "ff"]


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)
    return path


def write_reject(rundir, samples, corners=CORNERS):
    for corner in corners:
        for sample in range(1, samples + 1):
            write(os.path.join(rundir, "spec", "reject", f"{corner}_sample_{sample}", "command.log"),
                  f"bias_code = 7\nbal_code = 18\nrejection_db = {50 + sample * 0.1}\nuntrimmed_db = {35 + sample * 0.1}\n")


def write_model(path, rows):
    lines = ["frequency_hz,model_re,model_im,transistor_re,transistor_im"]
    lines += [",".join(str(value) for value in row) for row in rows]
    return write(path, "\n".join(lines) + "\n")


# worst value

@pytest.mark.parametrize("entries", [
    [("tt", 45.0, "dB"), ("ss sample 3", 42.0, "dB")],
    [("ss sample 3", 42.0, "dB"), ("tt", 45.0, "dB")],
])
def test_worst_of_a_min_row(entries):
    assert datasheet.worst({"name": "rejection", "min": 40}, entries) == (42.0, "ss sample 3")


@pytest.mark.parametrize("entries", [
    [("tt", 0.3, "dB"), ("ff panel=1", 0.5, "dB")],
    [("ff panel=1", 0.5, "dB"), ("tt", 0.3, "dB")],
])
def test_worst_of_a_max_row(entries):
    assert datasheet.worst({"name": "flatness", "max": 1.0}, entries) == (0.5, "ff panel=1")


def test_worst_of_a_row_with_both_limits():
    entries = [("tt", 9.0, ""), ("ss", 1.5, ""), ("ff", 6.0, "")]
    assert datasheet.worst({"name": "window", "min": 1, "max": 10}, entries) == (1.5, "ss")


def test_reported_row_gives_its_range():
    row = {"name": "drift", "unit": "%", "stretch": True}
    line = datasheet.table_line(row, [("tt", 10.3, "%"), ("ss", 10.6, "%"), ("ff", 10.1, "%")], CORNERS, "schematic")
    assert line[3:] == ["10.1 to 10.6 %", "ff to ss", "schematic", "reported"]


def test_unmeasured_and_incomplete_rows_stay_visible():
    row = {"name": "noise", "max": 40, "unit": "pA/rtHz"}
    assert datasheet.table_line(row, [], CORNERS, "extracted core")[-1] == "not measured"
    line = datasheet.table_line(row, [("tt", 17.0, "pA/rtHz"), ("ss", 15.0, "pA/rtHz")], CORNERS, "extracted core")
    assert line[-1] == "incomplete: no value at ff"


# netlist marking

@pytest.mark.parametrize("first, expected", [
    ("* core, extracted by the project", "extracted"),
    ("* core", "schematic"),
])
def test_core_marking_from_the_first_line(tmp_path, first, expected):
    write(os.path.join(tmp_path, "netlists", "core.spice"), f"{first}\n.subckt core vdd vss\n.ends\n")
    assert datasheet.core_netlist(str(tmp_path)) == expected


def test_core_marking_of_an_unknown_netlist_fails(tmp_path):
    write(os.path.join(tmp_path, "netlists", "core.spice"), ".subckt core vdd vss\n.ends\n")
    with pytest.raises(DatasheetError, match="names neither"):
        datasheet.core_netlist(str(tmp_path))


def test_row_marking_follows_the_cells_of_its_bench(tmp_path):
    rundir = str(tmp_path)
    write(os.path.join(rundir, "spec", "zt", "tt", "cells.spice"), "* The cells of bench zt\n.subckt core a b\n.ends\n.subckt tia a b\n.ends\n")
    write(os.path.join(rundir, "spec", "refdc", "tt", "cells.spice"), "* The cells of bench refdc\n.subckt ref a b\n.ends\n")
    cache = {}
    assert datasheet.marking({"figure": "zt.zt_min_ohm"}, rundir, "extracted", cache) == "extracted core"
    assert datasheet.marking({"figure": "refdc.vref_ratio"}, rundir, "extracted", cache) == "schematic"
    assert datasheet.marking({"figure": "model.error_db"}, rundir, "extracted", cache) == "model (against the extracted core)"


# missing and garbled inputs

def test_missing_values_csv_fails(tmp_path, capsys):
    limits = write(os.path.join(tmp_path, "limits.toml"),
                   '[[corner]]\nname = "tt"\n\n[[spec]]\nname = "power"\nfigure = "power.power_mw"\nmax = 3\n')
    config = write(os.path.join(tmp_path, "config.toml"), f'include = "{limits}"\n')
    document = write(os.path.join(tmp_path, "doc", "datasheet.md"), "# touchrx\n")
    rundir = os.path.join(tmp_path, "run")
    write(os.path.join(rundir, "netlists", "core.spice"), "* core, extracted by the project\n")
    status = datasheet.main([rundir, "--run", "test run", "--config", config, "--datasheet", document,
                             "--plots", os.path.join(tmp_path, "doc")])
    assert status == 1
    assert "values.csv: missing" in capsys.readouterr().err


def test_garbled_values_csv_fails(tmp_path):
    path = write(os.path.join(tmp_path, "values.csv"), "row,where,value,unit,netlist\npower,tt,2.1x,mW,schematic\n")
    with pytest.raises(DatasheetError, match="not a number"):
        datasheet.read_values(path, CORNERS)


def test_reject_logs_are_read(tmp_path):
    write_reject(str(tmp_path), 40)
    rejection = datasheet.read_reject(str(tmp_path), CORNERS, 40, {}, "rejection")
    trimmed, untrimmed = rejection["ss"]
    assert len(trimmed) == 40
    assert trimmed[0] == pytest.approx(50.1)
    assert untrimmed[-1] == pytest.approx(39.0)


def test_garbled_reject_log_fails(tmp_path):
    write_reject(str(tmp_path), 40)
    write(os.path.join(tmp_path, "spec", "reject", "ff_sample_7", "command.log"), "rejection_db = 5x.1\nuntrimmed_db = 40\n")
    with pytest.raises(DatasheetError, match="ff_sample_7.*unreadable rejection_db"):
        datasheet.read_reject(str(tmp_path), CORNERS, 40, {}, "rejection")


def test_reject_log_without_a_figure_fails(tmp_path):
    write_reject(str(tmp_path), 40)
    write(os.path.join(tmp_path, "spec", "reject", "tt_sample_3", "command.log"), "rejection_db = 51.0\n")
    with pytest.raises(DatasheetError, match="tt_sample_3.*no untrimmed_db"):
        datasheet.read_reject(str(tmp_path), CORNERS, 40, {}, "rejection")


def test_reject_corner_short_of_samples_fails(tmp_path):
    write_reject(str(tmp_path), 40, ["tt", "ff"])
    write_reject(str(tmp_path), 39, ["ss"])
    with pytest.raises(DatasheetError, match="39 samples at ss"):
        datasheet.read_reject(str(tmp_path), CORNERS, 40, {}, "rejection")


def test_reject_log_from_another_run_fails(tmp_path):
    write_reject(str(tmp_path), 40)
    values = {"rejection": [("tt sample 2", 48.0, "dB")]}
    with pytest.raises(DatasheetError, match="another run"):
        datasheet.read_reject(str(tmp_path), CORNERS, 40, values, "rejection")


def test_model_response_is_read_and_drawn(tmp_path):
    frequency = np.logspace(4, 7, 20)
    response = 1e3 / (1 + 1j * frequency / 5e6)
    rows = [(f, r.real * 1.01, r.imag, r.real, r.imag) for f, r in zip(frequency, response)]
    path = write_model(os.path.join(tmp_path, "spec", "model", "tt", "model_response.csv"), rows)
    read, model, transistor = datasheet.read_model_response(path)
    assert np.allclose(read, frequency)
    assert np.allclose(transistor, response)
    png = os.path.join(tmp_path, "model.png")
    datasheet.plot_model({"tt": (read, model, transistor)}, png, "test run", "extracted core")
    assert os.path.getsize(png) > 0


def test_missing_model_response_fails(tmp_path):
    with pytest.raises(DatasheetError, match="model_response.csv: missing"):
        datasheet.read_model(str(tmp_path), ["tt"])


def test_model_response_with_a_wrong_header_fails(tmp_path):
    path = write(os.path.join(tmp_path, "model_response.csv"), "frequency_hz,model_db,transistor_db\n1e6,60,60\n")
    with pytest.raises(DatasheetError, match="header"):
        datasheet.read_model_response(path)


# generated blocks

def test_only_the_generated_blocks_are_rewritten():
    text = "\n".join([
        "# touchrx",
        "<!-- begin generated by tools/datasheet.py from old/run: results; do not edit -->",
        "old table",
        "<!-- end generated by tools/datasheet.py: results -->",
        "hand-written",
    ])
    result = datasheet.replace_blocks(text, {"results": "new table"}, "build/signoff/touchrx")
    assert result.split("\n") == [
        "# touchrx",
        "<!-- begin generated by tools/datasheet.py from build/signoff/touchrx: results; do not edit -->",
        "new table",
        "<!-- end generated by tools/datasheet.py: results -->",
        "hand-written",
    ]


def test_a_missing_block_fails():
    with pytest.raises(DatasheetError, match="no generated block model"):
        datasheet.replace_blocks("# touchrx\n", {"model": "figure"}, "build/signoff/touchrx")
