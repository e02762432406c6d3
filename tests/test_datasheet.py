import dataclasses
import json

import pytest

from doc import datasheet, plots, records
from model import params
from tests.test_model import parameters
from wolframcup.measure import MeasureError

VALUES = """row,where,value,unit,netlist
leakage,tt temp=85,-0.004,pA,schematic
leakage,slow temp=85,-0.0068,pA,schematic
leakage,fast temp=85,0.0086,pA,schematic
pedestal,"tt, 3sigma of 30 samples",-1.31,fC,schematic
pedestal,"tt, 3sigma of 30 samples",-1.08,fC,schematic
"""


def test_values_by_row(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    values = datasheet.read_values(path)
    assert values["leakage"]["unit"] == "pA"
    assert values["leakage"]["values"][1] == ("slow temp=85", -0.0068)


@pytest.mark.parametrize("order", [1, -1])
def test_spread_in_either_order(order):
    measured = [("tt temp=85", -0.004), ("slow temp=85", -0.0068), ("fast temp=85", 0.0086)][::order]
    assert datasheet.spread(measured) == (-0.0068, -0.004, 0.0086)


def test_typical_of_sample_bounds_is_their_middle():
    assert datasheet.spread([("tt, 3sigma of 30 samples", -1.31), ("tt, 3sigma of 30 samples", -1.08)]) == (
        -1.31, pytest.approx(-1.195), -1.08)


def test_garbled_values_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nleakage,tt,about one,pA,schematic\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(path)


def test_missing_values_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(tmp_path / "values.csv")


def write_parameters(run, name, **changes):
    folder = run / "spec/model" / name
    folder.mkdir(parents=True)
    params.save(parameters(**changes), folder / "parameters.json")


def test_records_read_error_by_hand():
    # 10 pA for 1 ms with 1 pA of leakage reads back 11 fC less the finite-gain share, less 10 fC
    error = records.read_error(10e-12, 1e-3, parameters(), False)
    assert error == pytest.approx(11e-15 / 1.0011 - 10e-15, rel=1e-9)


def test_records_window_is_cut_at_the_swing():
    assert records.window_for(1e-12, parameters(), False) == 1e-3
    assert records.window_for(10e-9, parameters(), False) == pytest.approx(0.9e-12 / 10e-9)
    assert records.window_for(10e-9, parameters(), True) == pytest.approx(7.2e-12 / 10e-9)


def test_records_need_every_corner(tmp_path):
    write_parameters(tmp_path, "tt")
    write_parameters(tmp_path, "fast", corner="fast", temp=85.0)
    with pytest.raises(params.ParameterError, match="slow"):
        records.load_run(tmp_path)


def test_records_order_and_repeated_hot_run(tmp_path):
    write_parameters(tmp_path, "fast", corner="fast", temp=85.0)
    write_parameters(tmp_path, "fast_temp_85", corner="fast", temp=85.0)
    write_parameters(tmp_path, "slow", corner="slow", temp=-40.0)
    write_parameters(tmp_path, "tt")
    assert list(records.load_run(tmp_path)) == ["tt 27 C", "slow -40 C", "fast 85 C"]


def test_records_refuse_a_garbled_parameter_file(tmp_path):
    write_parameters(tmp_path, "tt")
    write_parameters(tmp_path, "slow", corner="slow", temp=-40.0)
    folder = tmp_path / "spec/model/fast"
    folder.mkdir(parents=True)
    values = dataclasses.asdict(parameters())
    values["c_high"] = None
    (folder / "parameters.json").write_text(json.dumps(values))
    with pytest.raises(params.ParameterError):
        records.load_run(tmp_path)


def test_proof_plot_without_a_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        plots.proof(tmp_path, "no run", tmp_path / "proof.png")


def write_inl(run, corner, text):
    folder = run / "spec/inl" / corner
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(text)


def test_output_range_by_corner(tmp_path):
    for corner, top, bottom in (("tt", 2.283, 1.291), ("slow", 2.370, 1.467), ("fast", 2.206, 1.105)):
        write_inl(tmp_path, corner, f"inl_pct = 0.0017\nvout_reset_v = {top}\nvout_min_v = {bottom}\n")
    text = datasheet.output_range(tmp_path)
    lines = [line.strip() for line in text.splitlines()]
    reset = lines.index("* - ``vout`` at the reset level")
    assert lines[reset + 1:reset + 4] == ["- 2.283", "- 2.370", "- 2.206"]
    swing = lines.index("* - swing for 1 pC")
    assert lines[swing + 1:swing + 4] == ["- 0.992", "- 0.903", "- 1.101"]


def test_output_range_needs_every_corner(tmp_path):
    write_inl(tmp_path, "tt", "vout_reset_v = 2.283\nvout_min_v = 1.291\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.output_range(tmp_path)


@pytest.mark.parametrize("text", ["vout_reset_v = 2.283\n", "vout_reset_v = 2.283\nvout_min_v = low\n",
                                  "vout_reset_v = 2.283\nnote: something\nvout_min_v = 1.2\n", ""])
def test_bench_figures_refuse_garbled_or_missing(tmp_path, text):
    path = tmp_path / "post.log"
    path.write_text(text)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.bench_figures(path, ("vout_reset_v", "vout_min_v"))
