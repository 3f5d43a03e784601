import json

import pytest

from scripts import datasheet

NETLIST = """* comparator, extracted by Magic
.subckt comparator VDD VSS CLK
X0 A B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X1 A B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X2 A VSS VSS rppd w=1u l=10u b=0
Cw0 A VSS 1e-15
.ends
"""


def block_run(folder, cell, config, verdict="PASS", lvs="29 devices and 9 ports match", row=None, value="2.5"):
    run = folder / config
    (run / "netlists").mkdir(parents=True)
    (run / "spec").mkdir()
    (run / "netlists" / f"{cell}.spice").write_text(NETLIST.replace("comparator", cell))
    report = {"verdict": verdict, "figures": {f"{cell}.area_um2": 1156.7, f"{cell}.wiring_fF": 82.4},
              "checks": {"lvs": {"items": [{"name": cell, "text": lvs}]}}}
    (run / "report.json").write_text(json.dumps(report))
    (run / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\n" + f'{row},"tt, sigma of 30 samples",{value},mV,layout\n')


ROWS = {"core": "core_ota_ugf_fast", "comparator": "comparator_offset_drawn", "dac": "dac_unit_error_drawn"}


def all_blocks(folder, **changes):
    for cell, config in datasheet.BLOCKS.items():
        block_run(folder, cell, config, row=ROWS[cell], **changes.get(cell, {}))


def test_blocks_give_counts_and_rows_both_ways(tmp_path):
    all_blocks(tmp_path)
    schematic = tmp_path / "schematic"
    (schematic / "spec").mkdir(parents=True)
    (schematic / "spec" / "values.csv").write_text(
        'row,where,value,unit,netlist\ncomparator_offset_drawn,"tt, sigma of 30 samples",3.35,mV,schematic\n')
    text = datasheet.block_tables(tmp_path, [schematic])
    assert "| comparator | 1157 | 3 | 29 | 82 |" in text
    offset = next(line for line in text.splitlines() if line.startswith("| Comparator input offset"))
    assert "| 2.5 | 3.35 |" in offset
    unit = next(line for line in text.splitlines() if line.startswith("| Feedback DAC unit error"))
    assert "| 2.5 |  |" in unit


def test_block_that_did_not_pass_fails(tmp_path):
    all_blocks(tmp_path, dac={"verdict": "FAIL"})
    with pytest.raises(datasheet.DatasheetError, match="zebdualrate_dac"):
        datasheet.block_tables(tmp_path, [])


def test_block_run_missing_fails(tmp_path):
    all_blocks(tmp_path)
    (tmp_path / "zebdualrate_core" / "report.json").unlink()
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.block_tables(tmp_path, [])


def test_block_without_its_lvs_item_fails(tmp_path):
    all_blocks(tmp_path)
    path = tmp_path / "zebdualrate_dac" / "report.json"
    report = json.loads(path.read_text())
    report["checks"]["lvs"]["items"] = []
    path.write_text(json.dumps(report))
    with pytest.raises(datasheet.DatasheetError, match="no LVS count"):
        datasheet.block_tables(tmp_path, [])
