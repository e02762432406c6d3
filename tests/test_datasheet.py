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
    for corner, top, bottom, gain in (("tt", 2.283, 1.291, 0.9921), ("slow", 2.370, 1.467, 0.9870), ("fast", 2.206, 1.105, 0.9950)):
        write_inl(tmp_path, corner, f"inl_pct = 0.0017\nvout_reset_v = {top}\nvout_min_v = {bottom}\nfollower_gain = {gain}\n")
    text = datasheet.corner_table(tmp_path, datasheet.OUTPUT_RANGE)
    lines = [line.strip() for line in text.splitlines()]
    reset = lines.index("* - ``vout`` at the reset level")
    assert lines[reset + 1:reset + 5] == ["- 2.283", "- 2.370", "- 2.206", "- V"]
    swing = lines.index("* - swing for 1 pC")
    assert lines[swing + 1:swing + 4] == ["- 0.992", "- 0.903", "- 1.101"]
    full = lines.index("* - ``vout`` swing at full scale (1 V at ``out``)")
    assert lines[full + 1:full + 4] == ["- 0.992", "- 0.987", "- 0.995"]


def test_corner_table_takes_the_named_corners(tmp_path):
    for corner, move in (("tt", -0.25), ("fast", 0.5)):
        folder = tmp_path / "spec/supply_step" / corner
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"read_move_up_mv = {move}\nread_move_down_mv = {-move}\n"
                                         f"q_move_up_fc = {2 * move}\nq_move_down_fc = {-2 * move}\n")
    text = datasheet.corner_table(tmp_path, datasheet.SUPPLY_STEP, ("tt", "fast"))
    lines = [line.strip() for line in text.splitlines()]
    assert lines[5:7] == ["- tt", "- fast"]
    down = lines.index("* - the same, as input charge, ``vdd`` down")
    assert lines[down + 1:down + 4] == ["- 0.500", "- -1.000", "- fC"]


def test_output_range_needs_every_corner(tmp_path):
    write_inl(tmp_path, "tt", "vout_reset_v = 2.283\nvout_min_v = 1.291\nfollower_gain = 0.99\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.corner_table(tmp_path, datasheet.OUTPUT_RANGE)


def test_corner_table_refuses_a_missing_figure(tmp_path):
    for corner in datasheet.CORNERS:
        write_inl(tmp_path, corner, "vout_reset_v = 2.283\nvout_min_v = 1.291\n")
    with pytest.raises(datasheet.DatasheetError, match="follower_gain"):
        datasheet.corner_table(tmp_path, datasheet.OUTPUT_RANGE)


def test_full_scale_from_each_corner_capacitance():
    sets = {
        "tt 27 C": parameters(c_low=1.006e-12, c_high=8.05e-12),
        "tt 85 C": parameters(temp=85.0, c_low=2e-12, c_high=16e-12),
        "slow -40 C": parameters(corner="slow", temp=-40.0, c_low=1.105e-12, c_high=8.84e-12),
        "fast 85 C": parameters(corner="fast", temp=85.0, c_low=0.905e-12, c_high=7.24e-12),
    }
    lines = [line.strip() for line in datasheet.full_scale(sets).splitlines()]
    low = lines.index("* - full-scale charge, low range")
    assert lines[low + 1:low + 5] == ["- 1.006", "- 1.105", "- 0.905", "- pC"]
    high = lines.index("* - full-scale charge, high range")
    assert lines[high + 1:high + 4] == ["- 8.050", "- 8.840", "- 7.240"]


def test_full_scale_needs_every_corner():
    with pytest.raises(datasheet.DatasheetError, match="slow"):
        datasheet.full_scale({"tt 27 C": parameters(), "fast 85 C": parameters(corner="fast", temp=85.0)})


@pytest.mark.parametrize("text", ["vout_reset_v = 2.283\n", "vout_reset_v = 2.283\nvout_min_v = low\n",
                                  "vout_reset_v = 2.283\nnote: something\nvout_min_v = 1.2\n", ""])
def test_corner_table_refuses_garbled_or_missing(tmp_path, text):
    write_inl(tmp_path, "tt", text + "follower_gain = 0.99\n" if text else text)
    for corner in ("slow", "fast"):
        write_inl(tmp_path, corner, "vout_reset_v = 2.283\nvout_min_v = 1.291\nfollower_gain = 0.99\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.corner_table(tmp_path, datasheet.OUTPUT_RANGE)
