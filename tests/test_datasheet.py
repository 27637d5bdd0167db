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


# the sign-off's table

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Untouched rejection at 1 MHz after trim | at least 40 | 45.79 | dB | ss sample 38 | 45.79 | 80.339 | met on the schematic |
| Bias drift, reported | no limit | 10.319 | % | tt | 10.319 | 10.583 | measured on the schematic (stretch) |
"""
ROWS = [
    {"name": "rejection", "figure": "reject.rejection_db", "min": 40, "about": "Untouched rejection at 1 MHz after trim"},
    {"name": "bias_drift", "figure": "bias.drift_pct", "stretch": True, "about": "Bias drift, reported"},
]


def test_table_lines_take_the_sign_off_figures(tmp_path):
    entries = datasheet.read_table(write(os.path.join(tmp_path, "table.md"), TABLE), ROWS)
    assert datasheet.table_line(ROWS[0], entries[0], "extracted core") == [
        "`rejection`", ROWS[0]["about"], "at least 40 dB", "45.79 dB", "ss sample 38", "extracted core", "met"]
    assert datasheet.table_line(ROWS[1], entries[1], "schematic")[2:] == [
        "reported", "10.319 to 10.583 %", "all runs", "schematic", "measured (stretch)"]


def test_table_in_another_order_fails(tmp_path):
    path = write(os.path.join(tmp_path, "table.md"), TABLE)
    with pytest.raises(DatasheetError, match="expected the row bias_drift"):
        datasheet.read_table(path, ROWS[::-1])


def test_table_short_of_rows_fails(tmp_path):
    path = write(os.path.join(tmp_path, "table.md"), TABLE)
    with pytest.raises(DatasheetError, match="2 rows, the configuration has 3"):
        datasheet.read_table(path, ROWS + [dict(ROWS[0], name="again")])


def test_garbled_table_fails(tmp_path):
    path = write(os.path.join(tmp_path, "table.md"), TABLE.replace("| 45.79 | dB |", "| 45.79 dB |"))
    with pytest.raises(DatasheetError, match="7 cells"):
        datasheet.read_table(path, ROWS)


def test_unmeasured_row_stays_visible(tmp_path):
    entries = datasheet.read_table(write(os.path.join(tmp_path, "table.md"),
                                         TABLE.replace("| 45.79 | dB | ss sample 38 | 45.79 | 80.339 |", "|  | dB |  |  |  |")), ROWS)
    assert datasheet.table_line(ROWS[0], entries[0], "extracted core")[3] == "not measured"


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

def test_missing_table_fails(tmp_path, capsys):
    limits = write(os.path.join(tmp_path, "limits.toml"),
                   '[[corner]]\nname = "tt"\n\n[[spec]]\nname = "power"\nfigure = "power.power_mw"\nmax = 3\n')
    config = write(os.path.join(tmp_path, "config.toml"), f'include = "{limits}"\n')
    document = write(os.path.join(tmp_path, "doc", "datasheet.md"), "# touchrx\n")
    rundir = os.path.join(tmp_path, "run")
    write(os.path.join(rundir, "netlists", "core.spice"), "* core, extracted by the project\n")
    status = datasheet.main([rundir, "--run", "test run", "--config", config, "--datasheet", document,
                             "--plots", os.path.join(tmp_path, "doc")])
    assert status == 1
    assert "table.md: missing" in capsys.readouterr().err


def test_garbled_values_csv_fails(tmp_path):
    path = write(os.path.join(tmp_path, "values.csv"), "row,where,value,unit,netlist\npower,tt,2.1x,mW,schematic\n")
    with pytest.raises(DatasheetError, match="not a number"):
        datasheet.read_values(path)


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
    values = {"rejection": {"tt sample 2": 48.0}}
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
