# ----------------------------------------------------------------
# test_datasheet.py  datasheet inputs read from a run
# ----------------------------------------------------------------

import pathlib

import pytest

from duira import datasheet
from duira.wrdata import MeasurementError

ROOT = pathlib.Path(__file__).resolve().parents[1]


def test_bench_figures_reads_every_printed_value(tmp_path):
    (tmp_path / "run.log").write_text("noise_na = 6.07\ncode 1: string 0.2 nA\nnoise_na = 10.0\n")
    (tmp_path / "post.log").write_text("drive_us = -1.5e-3\n")
    figures = datasheet.bench_figures(str(tmp_path))
    assert figures == {"noise_na": [6.07, 10.0], "drive_us": [-1.5e-3]}


def test_values_table_by_row_and_corner(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        "charge,\"slow, worst of 10 samples\",-1.7,%,extracted\n"
        "inl,tt,0.016,LSB,extracted\n")
    values = datasheet.load_values(str(tmp_path))
    assert values["charge"][0][:3] == ("slow", -1.7, "extracted")
    assert values["inl"][0][:2] == ("tt", 0.016)


def test_garbled_values_table_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text("name,value\ninl,0.1\n")
    with pytest.raises(MeasurementError):
        datasheet.load_values(str(tmp_path))
    with pytest.raises(MeasurementError):
        datasheet.load_values(str(tmp_path / "missing"))


def test_limit_text_both_forms():
    assert datasheet.limit_text({"min": -3.0, "max": 3.0, "unit": "%"}) == "-3 to 3 %"
    assert datasheet.limit_text({"max": 20.0, "unit": "nA"}) == "at most 20 nA"
    assert datasheet.limit_text({"min": 50.0, "unit": "deg"}) == "at least 50 deg"


def test_margin_table_takes_least_and_fails_on_a_gap():
    names = [f"margin_{device}_c{code}_{level}_mv" for device, _ in datasheet.MARGIN_DEVICES
             for code in (127, 1) for level in (0, 1)]
    margins = {corner: {name: [100.0 + index] for name in names} for index, corner in enumerate(datasheet.CORNERS)}
    margins["fast"]["margin_xpcz_c127_1_mv"] = [42.0]
    table = datasheet.margin_table(margins)
    assert table[5][0].startswith("xpcz") and table[5][2] == "42"
    del margins["slow"]["margin_xnox_c1_0_mv"]
    with pytest.raises(MeasurementError):
        datasheet.margin_table(margins)


def test_typical_is_the_nominal_run_with_the_worst_sample_named():
    row = {"name": "charge", "figure": "cycle.charge_pct", "min": -3.0, "max": 3.0, "unit": "%", "samples": 10}
    values = {"charge": [("tt", -1.24, "extracted", "tt sample 3"), ("tt", 0.9, "extracted", "tt sample 1"),
                         ("slow", -1.3, "extracted", "slow sample 2")]}
    table = datasheet.characteristics([row], values, {}, {"cycle": {"charge_pct": [-0.1]}})
    assert table[0][3] == "-0.1 (worst sample -1.24)"
    assert table[0][2] == "-1.3" and table[0][4] == "0.9"
    with pytest.raises(MeasurementError):
        datasheet.characteristics([row], values, {}, {"cycle": {}})


def test_logic_rows_name_no_corner():
    row = {"name": "logic_slack", "figure": "flow.slack_ns", "min": 0.0, "unit": "ns"}
    table = datasheet.characteristics([row], {"logic_slack": [("tt", 0.2523, "", "tt")]}, {})
    assert "tt" not in table[0][1] and "libraries" in table[0][1]
    assert table[0][3] == "0.252"


def test_compliance_conditions_name_elec_itself():
    row = {"name": "compliance", "figure": "compliance.change_pct", "max": 1.0, "unit": "%"}
    table = datasheet.characteristics([row], {"compliance": [("fast", 0.23, "extracted", "fast")]}, {})
    assert table[0][1] == "codes 1 and 127, ELEC from 0.5 V to VDD - 0.5 V, fast"


def test_source_follows_what_the_bench_includes():
    channel = datasheet.channel_benches(str(ROOT))
    assert {"standby", "wake", "leak", "cycle", "inl"} <= channel
    assert not {"follower", "classab", "short", "dac_rout"} & channel
    row = {"name": "standby_leak_na", "figure": "leak.leak_na", "max": 1.0, "unit": "nA"}
    assert datasheet.source_text(row, {"extracted"}, str(ROOT)) == datasheet.extraction_text(str(ROOT))
    row = {"name": "quiescent", "figure": "follower.iq_ua", "min": 3.0, "max": 30.0, "unit": "uA"}
    assert datasheet.source_text(row, {"schematic"}, str(ROOT)) == "schematic"


def test_extraction_text_names_the_drawn_blocks(tmp_path):
    (tmp_path / "signoff").mkdir()
    cells = {"duira_bias": "", "duira_ccii": "build/layout/duira_ccii.gds", "duira_dac": ""}
    toml = "".join(f'[[cell]]\nname = "{name}"\nlayout = "{layout}"\n' for name, layout in cells.items())
    (tmp_path / "signoff" / "duira.toml").write_text(toml)
    assert datasheet.extraction_text(str(tmp_path)) == "extracted CCII core, with the bias and DAC as schematics"
    other = tmp_path / "all"
    (other / "signoff").mkdir(parents=True)
    (other / "signoff" / "duira.toml").write_text(toml.replace('layout = ""', 'layout = "x.gds"'))
    assert datasheet.extraction_text(str(other)) == "every block extracted"


def test_drawn_blocks_take_their_size_from_the_lef(tmp_path):
    (tmp_path / "signoff").mkdir()
    config = ('kind = "analog"\nname = "short_drawn"\n[[cell]]\nname = "duira_short"\nlef = "short.lef"\n'
              '[[spec]]\nname = "rsw"\nfigure = "short.rsw_ohm"\nmax = 250.0\nunit = "Ohm"\n')
    (tmp_path / "signoff" / "duira_short.toml").write_text(config)
    (tmp_path / "signoff" / "duira.toml").write_text('[[cell]]\nname = "duira_short"\n')
    (tmp_path / "short.lef").write_text("MACRO duira_short\n  SIZE 20.500 BY 40.000 ;\nEND duira_short\n")
    blocks = datasheet.drawn_blocks(str(tmp_path))
    assert [(block["cell"], block["width"], block["height"]) for block in blocks] == [("duira_short", 20.5, 40.0)]
    for corner, value in zip(datasheet.CORNERS, (41.0, 60.0, 30.0)):
        folder = tmp_path / "build" / "signoff" / "short_drawn" / "spec" / "short" / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"rsw_ohm = {value}\n")
    text = "\n".join(datasheet.handover(str(tmp_path), blocks))
    assert "20.5 x 40" in text and "820" in text and "60" in text
    (tmp_path / "short.lef").write_text("MACRO duira_short\nEND duira_short\n")
    with pytest.raises(MeasurementError):
        datasheet.drawn_blocks(str(tmp_path))


def test_settle_times_nominal_and_worst_sample(tmp_path):
    for corner in datasheet.CORNERS:
        for folder, times in ((corner, [0.8, 0.6, 0.9, 1.0]), (f"{corner}_sample_1", [0.7, 0.5, 1.4, 1.1]),
                              (f"{corner}_sample_2", [0.9, 0.6, 1.2, 1.0])):
            path = tmp_path / "spec" / "cycle" / folder
            path.mkdir(parents=True)
            (path / "post.log").write_text("".join(f"settle_us = {value}\n" for value in times))
    times = datasheet.settle_times(str(tmp_path))
    assert times["slow"] == ([0.8, 0.6, 0.9, 1.0], [0.9, 0.6, 1.4, 1.1])
    assert datasheet.settle_table(times)[2][1:] == ["0.9 / 1.4"] * 3
    (tmp_path / "spec" / "cycle" / "fast_sample_2" / "post.log").write_text("settle_us = 1.0\n")
    with pytest.raises(MeasurementError):
        datasheet.settle_times(str(tmp_path))


def test_readme_blocks_and_open_items_come_from_pending_at_generation(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "pending").write_text("first_item     one reason\nsecond_item    another\n")
    text = datasheet.open_items_text(str(tmp_path))
    assert "`first_item`, `second_item`" in text
    (tmp_path / "signoff" / "pending").write_text("")
    assert datasheet.open_items_text(str(tmp_path)).startswith("Nothing stands open")
    readme = "head\n" + datasheet.README_BLOCKS["open"] + "\nold words\n<!-- end of open -->\ntail\n"
    assert datasheet.replace_block(readme, "open", ["new words"]) == \
        "head\n" + datasheet.README_BLOCKS["open"] + "\nnew words\n<!-- end of open -->\ntail\n"
    with pytest.raises(MeasurementError):
        datasheet.replace_block("no blocks here\n", "run", ["words"])


def test_committed_readme_names_every_pending_item():
    text = (ROOT / "README.md").read_text()
    block = text.split(datasheet.README_BLOCKS["open"], 1)[1].split("<!-- end of open -->", 1)[0]
    assert block.strip() == datasheet.open_items_text(str(ROOT))


def test_number_prints_round_off_as_zero():
    from duira.datasheet import number
    assert number(9.96e-15) == "0"
    assert number(-3.4e-13) == "0"
    assert number(0.000342) == "0.000342"
    assert number(-0.0613) == "-0.0613"
