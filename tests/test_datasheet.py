import json

import numpy as np
import pytest

from tickbridge import datasheet, measure
from tickbridge.datasheet import DatasheetError

HEADER = "row,where,value,unit,netlist\n"


def make_row(**given):
    fields = dict(name="supply_gain_1m", figure="psr.supply_gain_1m_db", unit="dB", about="", low=None, high=-30,
                  corners=["tt", "ss_cold"], samples=0, statistic="", stretch=False, own=False)
    return datasheet.Row(**(fields | given))


def make_record(corner="tt"):
    frequency = np.logspace(2, 8, 61)
    level = -60 + 10 * np.log10(1 + (frequency / 1e5) ** 2)
    model = float(np.interp(6.0, np.log10(frequency), level))
    return {"corner": corner, "source": "model", "frequency_hz": frequency.tolist(),
            "supply_gain_db": level.tolist(), "supply_phase_deg": [0.0] * len(frequency),
            "noise_frequency_hz": [10.0, 100.0, 1000.0], "noise_density_nv": [400.0, 120.0, 50.0],
            "supply_gain_1m_db": model, "transistor_supply_gain_1m_db": model - 1.2, "delta_db": 1.2}


def write_record(folder, record):
    path = folder / "model_records.json"
    path.write_text(json.dumps(record))
    return path


# worst value

def test_worst_over_corners_in_both_orders():
    supply = [("tt", -40.6), ("ff_hot", -39.4), ("ss_cold", -41.7)]
    margins = [("tt", 76.4), ("ff_hot", 70.6), ("ss_cold", 90.7)]
    for order in (supply, supply[::-1]):
        assert datasheet.worst(order, None, -30) == ("ff_hot", -39.4)
    for order in (margins, margins[::-1]):
        assert datasheet.worst(order, 55, None) == ("ff_hot", 70.6)


def test_worst_two_sided_tie_and_beyond():
    offset = [("tt, 3sigma of 20 samples", -2.91), ("tt, 3sigma of 20 samples", 2.34)]
    for order in (offset, offset[::-1]):
        assert datasheet.worst(order, -10, 10)[1] == -2.91
    tie = [("ss_hot", 1.0), ("ff_hot", 1.0)]
    for order in (tie, tie[::-1]):
        assert datasheet.worst(order, None, 2) == ("ff_hot", 1.0)
    assert datasheet.worst([("tt", -41.7), ("ff_hot", -39.4)], None, -40) == ("ff_hot", -39.4)
    with pytest.raises(DatasheetError):
        datasheet.worst([], None, -30)


def test_row_status_and_reason(tmp_path):
    values = {"supply_gain_1m": [("tt", -40.6, "dB"), ("ss_cold", -29.0, "dB")]}
    items = {"supply_gain_1m": {"name": "supply_gain_1m", "status": "fail", "text": "-29 dB (at most -30)"}}
    pending = {"tickbridge:spec:supply_gain_1m": "the ss_cold loop is short of gain"}
    line = datasheet.judge([make_row()], values, items, pending, "tickbridge", tmp_path)
    assert line.status == "unmet" and line.corner_worst == ("ss_cold", -29.0) and line.typical == -40.6
    assert line.reasons[0][3] == "the ss_cold loop is short of gain"

    # a report that passes what values.csv fails is garbled
    items["supply_gain_1m"]["status"] = "pass"
    with pytest.raises(DatasheetError):
        datasheet.judge([make_row()], values, items, {}, "tickbridge", tmp_path)

    line = datasheet.judge([make_row(name="model_agreement", figure="model.delta_db", high=3)], values,
                           {"model_agreement": {"status": "fail", "text": "no bench"}}, {}, "tickbridge", tmp_path)
    assert line.status == "not measured" and line.netlist == "model"


def test_row_must_cover_its_corners():
    row = make_row()
    with pytest.raises(DatasheetError, match="ss_cold"):
        datasheet.row_values(row, {"supply_gain_1m": [("tt", -40.6, "dB")]})
    with pytest.raises(DatasheetError, match="not dB"):
        datasheet.row_values(row, {"supply_gain_1m": [("tt", -40.6, "%"), ("ss_cold", -41.7, "%")]})
    sampled = make_row(samples=2, corners=["tt"])
    found = [("tt sample 1", -37.0, "dB"), ("tt sample 2", -44.0, "dB")]
    assert len(datasheet.row_values(sampled, {"supply_gain_1m": found})) == 2
    with pytest.raises(DatasheetError):
        datasheet.row_values(sampled, {"supply_gain_1m": found[:1]})


# run files

def test_values_read(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "noise,tt,4.84,uV,schematic\noffset,\"tt, 3sigma of 20 samples\",-2.9,mV,schematic\n")
    values = datasheet.read_values(path)
    assert values["noise"] == [("tt", 4.84, "uV")]
    assert values["offset"][0][0] == "tt, 3sigma of 20 samples"


@pytest.mark.parametrize("text", ["", "row,where,value\nnoise,tt,4.84\n", HEADER,
                                  HEADER + "noise,tt,abc,uV,schematic\n", HEADER + "noise,tt,nan,uV,schematic\n",
                                  HEADER + "noise,tt,4.84\n"])
def test_garbled_values_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(DatasheetError):
        datasheet.read_values(path)


def test_missing_values_fail(tmp_path):
    with pytest.raises(DatasheetError, match="values.csv is missing"):
        datasheet.read_values(tmp_path / "values.csv")


def test_report_read_and_refused(tmp_path):
    path = tmp_path / "report.json"
    with pytest.raises(DatasheetError, match="missing"):
        datasheet.read_report(path)
    path.write_text("{\"verdict\": ")
    with pytest.raises(DatasheetError, match="not JSON"):
        datasheet.read_report(path)
    path.write_text(json.dumps({"verdict": "PARTIAL", "checks": {"spec": {}}, "inputs": {}}))
    with pytest.raises(DatasheetError, match="PARTIAL"):
        datasheet.read_report(path)
    path.write_text(json.dumps({"verdict": "OPEN", "checks": {"spec": {}}, "inputs": {}}))
    assert datasheet.read_report(path)["verdict"] == "OPEN"


def test_run_older_than_tree_fails():
    report = {"inputs": {"benches/noise.sp": "0" * 64, "benches/none.sp": "0" * 64}}
    with pytest.raises(DatasheetError, match="benches/noise.sp differs; benches/none.sp is missing"):
        datasheet.run_commit(report)


def test_netlist_kind(tmp_path):
    with pytest.raises(DatasheetError, match="cells.spice is missing"):
        datasheet.netlist_kind(tmp_path)
    (tmp_path / "cells.spice").write_text("* The cells of bench psr\n* diffamp, extracted by Magic\n"
                                          ".subckt diffamp A B\n.ends\n* bias, extracted by Magic\n"
                                          ".subckt bias A B\n.ends\n")
    assert datasheet.netlist_kind(tmp_path) == "extracted"
    (tmp_path / "cells.spice").write_text("* The cells of bench psr\n* diffamp, extracted by Magic\n"
                                          ".subckt diffamp A B\n.ends\n.subckt bias A B\n.ends\n")
    assert datasheet.netlist_kind(tmp_path) == "extracted and schematic"
    (tmp_path / "cells.spice").write_text("* The cells of bench psr\n.subckt bias A B\n.ends\n.subckt diffamp A B\n.ends\n")
    assert datasheet.netlist_kind(tmp_path) == "schematic"


def test_raw_file_missing_cut_or_short_of_a_vector(tmp_path):
    lines = ["Title: t", "Date: d", "Plotname: AC Analysis", "Flags: real", "No. Variables: 2", "No. Points: 2",
             "Variables:", "\t0\tfrequency\tfrequency", "\t1\tv(out)\tvoltage", "Values:",
             " 0\t1.0", "\t2.0", " 1\t10.0", "\t3.0", ""]
    (tmp_path / "whole.raw").write_text("\n".join(lines))
    (tmp_path / "cut.raw").write_text("\n".join(lines[:-2]))
    assert list(datasheet.read_plot(tmp_path, "whole.raw", ("v(out)",))["v(out)"]) == [2.0, 3.0]
    with pytest.raises(DatasheetError, match="truncated"):
        datasheet.read_plot(tmp_path, "cut.raw", ("v(out)",))
    with pytest.raises(DatasheetError, match="missing"):
        datasheet.read_plot(tmp_path, "none.raw", ("v(out)",))
    with pytest.raises(DatasheetError, match="v\\(vref\\)"):
        datasheet.read_plot(tmp_path, "whole.raw", ("v(out)", "v(vref)"))


# model records

def test_model_record_read(tmp_path):
    record = datasheet.read_model_record(write_record(tmp_path, make_record()), "tt")
    assert record["frequency_hz"][0] == 100 and record["delta_db"] == 1.2


def test_model_record_missing(tmp_path):
    with pytest.raises(DatasheetError, match="model_records.json is missing"):
        datasheet.read_model_record(tmp_path / "model_records.json", "tt")


@pytest.mark.parametrize("change", [
    {"corner": "ss_cold"},
    {"source": "transistors"},
    {"delta_db": 3.5},
    {"supply_gain_1m_db": "-39"},
    {"delta_db": True},
    {"noise_density_nv": [400.0, 120.0]},
    {"noise_density_nv": [400.0, "120", 50.0]},
    {"noise_frequency_hz": [100.0, 10.0, 1000.0]},
    {"frequency_hz": [1e2, 1e3]},
])
def test_garbled_model_record_fails(tmp_path, change):
    with pytest.raises(DatasheetError):
        datasheet.read_model_record(write_record(tmp_path, make_record() | change), "tt")


def test_model_curve_in_other_units_fails(tmp_path):
    record = make_record()
    record["supply_gain_db"] = [10 ** (level / 20) for level in record["supply_gain_db"]]
    with pytest.raises(DatasheetError, match="1 MHz"):
        datasheet.read_model_record(write_record(tmp_path, record), "tt")


def test_model_record_not_json(tmp_path):
    path = tmp_path / "model_records.json"
    path.write_text("{\"corner\": \"tt\", ")
    with pytest.raises(DatasheetError, match="not JSON"):
        datasheet.read_model_record(path, "tt")


def test_model_record_compared_with_this_run():
    values = {"supply_gain_1m": [("tt", -40.0, "dB")], "model_agreement": [("tt", 1.2, "dB")]}
    record = make_record() | {"transistor_supply_gain_1m_db": -40.0}
    datasheet.check_records({"tt": record}, values)
    with pytest.raises(DatasheetError, match="transistors"):
        datasheet.check_records({"tt": record | {"transistor_supply_gain_1m_db": -38.0}}, values)
    with pytest.raises(DatasheetError, match="model_agreement"):
        datasheet.check_records({"tt": record | {"delta_db": 2.0}}, values)


# nonlinearity curve

def test_endpoint_deviation():
    x = np.linspace(-0.02, 0.02, 401)
    level, deviation = datasheet.endpoint_deviation(x, 32 * x, -0.5, 0.5)
    assert level[0] == -0.5 and level[-1] == 0.5 and np.max(np.abs(deviation)) < 1e-12

    # a bow of 1 mV at mid-scale is 0.1 % of the 1 V span, at the top of the curve
    bowed = 32 * x + 1e-3 * (1 - (32 * x / 0.5) ** 2)
    level, deviation = datasheet.endpoint_deviation(x, bowed, -0.5, 0.5)
    peak = measure.endpoint_nonlinearity(x, bowed, -0.5, 0.5)
    assert deviation[np.argmax(np.abs(deviation))] == pytest.approx(peak)
    assert peak == pytest.approx(1e-3, rel=0.01)
    assert deviation[0] == 0 and deviation[-1] == 0
