# ==============================================================================
# test_datasheet.py   datasheet tables from a small sign-off run
# ==============================================================================

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet_tables  # noqa: E402
import results_table  # noqa: E402

HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"


def about(name):
    row = results_table.rows()[name]
    return row.get("about", name)


def write_report(folder, table_rows, values, logs, facts="date=2026-12-24 commit=abc1234 benches=blocks,noise"):
    spec = folder / "spec"
    spec.mkdir(parents=True)
    (spec / "table.md").write_text(HEADER + "".join(table_rows))
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(values))
    for (bench, corner), (text, extracted) in logs.items():
        run = spec / bench / corner
        run.mkdir(parents=True)
        (run / "run.log").write_text(text)
        (run / "cells.spice").write_text("* The cells of bench\n" + ("* core, extracted by Magic\n" if extracted else "") + ".subckt x a\n.ends\n")
    if facts is not None:
        (folder / "sim_facts.txt").write_text(facts + "\n")


@pytest.fixture
def report(tmp_path):
    rows = [f"| {about('window_late')} | at least 0.2, at most 0.3 | 0.31 | % | ss_hot | 0.24 | 0.31 | missed on the schematic |\n",
            f"| {about('input_noise')} | at most 0.11 | 0.05 | % | tt | 0.05 | 0.05 | met on the schematic |\n"]
    values = ["window_late,tt,0.24,%,schematic\n", "window_late,ss_hot,0.31,%,schematic\n", "input_noise,tt,0.05,%,schematic\n"]
    logs = {("blocks", "tt"): ("window_late_pct = 2.4e-01\nheld_gain = 7.0e-01\ncin_reset_p_ff = 6.5e+01\n", True),
            ("blocks", "ss_hot"): ("window_late_pct = 3.1e-01\n", True),
            ("noise", "tt"): ("noise_pct = 5.0e-02\n", False)}
    write_report(tmp_path / "report", rows, values, logs)
    target = tmp_path / "datasheet.rst"
    shutil.copy(ROOT / "doc" / "datasheet.rst", target)
    return tmp_path / "report", target


def table_row(text, name):
    """The cells of the list-table row that begins with ``name``."""
    lines = text.split("\n")
    start = lines.index(f"   * - ``{name}``")
    cells = [lines[start][len("   * - "):]]
    for line in lines[start + 1:]:
        if not line.startswith("     -"):
            break
        cells.append(line[len("     -"):].strip())
    return cells


def test_missed_row_shows_its_figure(report):
    folder, target = report
    datasheet_tables.main(folder, target)
    cells = table_row(target.read_text(), "window_late")
    assert cells[2] == "0.24" and cells[3] == "0.31"
    assert cells[5] == "blocks, ss_hot"
    assert cells[6] == "core extracted, the rest schematic"
    assert cells[7] == "missed"


def test_rows_not_measured_are_marked(report):
    folder, target = report
    datasheet_tables.main(folder, target)
    text = target.read_text()
    for name in ("model_agreement", "sequencer_bench", "inl"):
        cells = table_row(text, name)
        assert cells[-1] == "not measured"
        assert cells[2] == "" and cells[3] == ""
    assert table_row(text, "model_agreement")[6] == "model"


def test_schematic_bench_is_named_so(report):
    folder, target = report
    datasheet_tables.main(folder, target)
    cells = table_row(target.read_text(), "input_noise")
    assert cells[6] == "schematic" and cells[7] == "met"


def test_corner_tables_take_each_corner(report):
    folder, target = report
    datasheet_tables.main(folder, target)
    text = target.read_text()
    window = text.split(".. begin window")[1].split(".. end window")[0]
    lines = window.split("\n")
    start = lines.index("   * - change, referred to the input")
    assert [line.strip("- ").strip() for line in lines[start + 1:start + 6]] == ["% FS", "0.24", "not measured", "0.31", "not measured"]
    assert "commit abc1234" in window


def test_missing_table_fails(report):
    folder, target = report
    (folder / "spec" / "table.md").unlink()
    with pytest.raises(SystemExit):
        datasheet_tables.main(folder, target)


def test_garbled_table_fails(report):
    folder, target = report
    (folder / "spec" / "table.md").write_text(HEADER + "| a row | with | too few |\n")
    with pytest.raises(SystemExit):
        datasheet_tables.main(folder, target)


def test_unnamed_run_fails(tmp_path):
    write_report(tmp_path / "report", [], [], {}, facts=None)
    target = tmp_path / "datasheet.rst"
    shutil.copy(ROOT / "doc" / "datasheet.rst", target)
    with pytest.raises(SystemExit):
        datasheet_tables.main(tmp_path / "report", target)


def test_target_without_markers_fails(report, tmp_path):
    folder, _ = report
    target = tmp_path / "plain.rst"
    target.write_text("no markers here\n")
    with pytest.raises(SystemExit):
        datasheet_tables.main(folder, target)


def test_power_rest_is_the_whole_less_the_blocks(tmp_path):
    rows = [f"| {about('power')} | at most 12 | 11 | mW | tt | 11 | 11 | met on the schematic |\n"]
    values = ["power,tt,11.0,mW,schematic\n"]
    logs = {("blocks", "tt"): ("power_front_mw = 2.5e+00\npower_blocks_mw = 1.08e+01\n", True)}
    write_report(tmp_path / "report", rows, values, logs)
    target = tmp_path / "datasheet.rst"
    shutil.copy(ROOT / "doc" / "datasheet.rst", target)
    datasheet_tables.main(tmp_path / "report", target)
    power = target.read_text().split(".. begin power")[1].split(".. end power")[0].split("\n")
    rest = power.index("   * - rest: sequencer, clock cell and the difference between the benches")
    assert power[rest + 2].strip("- ").strip() == "0.20"
    front = power.index("   * - bias, transconductor, common-mode source, levels, with the drivers' rail loads")
    assert power[front + 2].strip("- ").strip() == "2.50"
