import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import datasheet_plots as plots  # noqa: E402
import datasheet_table as table  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "datasheet"
ROOT = Path(__file__).resolve().parents[1]


def test_table_rows_of_a_model_record():
    rows = plots.table_rows(CASES / "records.txt", ("touch_ff", "out_mv", "deviation_pct"))
    assert rows == [("tt", [0, 0.8, 0]), ("tt", [300, 548.7, 0]),
                    ("fast_hot", [0, 0.9, 0]), ("fast_hot", [150, 270.0, -0.01])]
    residuals = plots.calibration(CASES / "records.txt", "fast_hot")
    assert residuals == {1: [(-100, -20.0, 12.0)]}
    assert plots.calibration(CASES / "records.txt")[255][1] == (-99, -0.5, 0.7)


def test_garbled_or_missing_record_fails(tmp_path):
    garbled = tmp_path / "records.txt"
    garbled.write_text((CASES / "records.txt").read_text().replace("tt 300 548.7 +0.0000", "tt 300 548.7"))
    with pytest.raises(plots.RecordError):
        plots.table_rows(garbled, ("touch_ff", "out_mv", "deviation_pct"))
    garbled.write_text((CASES / "records.txt").read_text().replace("548.7", "5x8.7"))
    with pytest.raises(plots.RecordError):
        plots.table_rows(garbled, ("touch_ff", "out_mv", "deviation_pct"))
    with pytest.raises(plots.RecordError):
        plots.table_rows(CASES / "records.txt", ("tx_khz", "error_pct"))
    with pytest.raises(plots.RecordError):
        plots.table_rows(tmp_path / "none.txt", ("touch_ff",))


def test_noise_against_temperature_is_sorted_and_named():
    assert plots.noise(CASES / "values.csv") == [(-20, 17.96), (27, 20.37), (85, 23.58)]
    assert plots.by_corner(CASES / "values.csv", "channel") == {"tt": 543.5, "slow_cold": 555.1, "fast_hot": 523.0}
    with pytest.raises(plots.RecordError):
        plots.noise(CASES / "values.csv", "channel")
    with pytest.raises(plots.RecordError):
        plots.by_corner(CASES / "values.csv", "display")


def test_figure_table(monkeypatch):
    monkeypatch.chdir(ROOT)
    lines = table.table(CASES / "config.toml", CASES / "values.csv")
    assert lines[2] == ("| output for a 300 fF touch | 400 to 800 | 544 | 555 | 523 | mV | "
                        "extracted core, bench `channel` |")
    assert lines[3] == ("| input-referred noise | at most 30 | 18 to 23.6 |  |  | uV rms | "
                        "extracted core, .noise estimate, bench `noise` |")
    assert lines[4].startswith("| display shift | at most 10 | 0.1 to 0.3 |")


def test_cell_takes_least_and_greatest_in_either_order():
    assert table.cell([("a", 2.0), ("b", 0.5)]) == "0.5 to 2"
    assert table.cell([("a", 0.5), ("b", 2.0)]) == "0.5 to 2"


def test_figure_table_fails_without_a_value(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    values = tmp_path / "values.csv"
    values.write_text("\n".join(line for line in (CASES / "values.csv").read_text().splitlines()
                                if not line.startswith("noise")) + "\n")
    with pytest.raises(table.TableError):
        table.table(CASES / "config.toml", values)
    values.write_text((CASES / "values.csv").read_text().replace("543.5", "n/a"))
    with pytest.raises(table.TableError):
        table.table(CASES / "config.toml", values)


def test_table_goes_between_the_markers(tmp_path):
    sheet = tmp_path / "sheet.md"
    sheet.write_text(f"intro\n{table.BEGIN}\nold\n{table.END}\nafter\n")
    table.write(sheet, ["| a |", "| b |"])
    assert sheet.read_text() == f"intro\n{table.BEGIN}\n| a |\n| b |\n{table.END}\nafter\n"
    sheet.write_text(f"intro\n{table.END}\n{table.BEGIN}\n")
    with pytest.raises(table.TableError):
        table.write(sheet, ["| a |"])
