# ----------------------------------------------------------------------------
# test_logic_netlist.py  sequencer netlist to SPICE with split supplies
# ----------------------------------------------------------------------------

import json
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "logic"
SCRIPT = ROOT / "scripts" / "netlist_spice.py"


def write(tmp_path, design=None, supplies=(), cells=CASES / "split_cells.sp"):
    source = CASES / "split_netlist.json"
    if design is not None:
        source = tmp_path / "design.json"
        source.write_text(json.dumps(design) if isinstance(design, dict) else design)
    out = tmp_path / "out.sp"
    command = [sys.executable, str(SCRIPT), str(source), "--top", "top", "--cells", str(cells),
               "--spice", str(out)]
    for entry in supplies:
        command += ["--supply", entry]
    result = subprocess.run(command, capture_output=True, text=True, timeout=60)
    lines = out.read_text().splitlines() if out.exists() else []
    return result, [line for line in lines if line and not line.startswith("*")]


def case():
    return json.loads((CASES / "split_netlist.json").read_text())


def test_each_part_on_its_own_rail(tmp_path):
    result, lines = write(tmp_path, supplies=["part_off=VDDG"])
    assert result.returncode == 0, result.stderr
    assert ".subckt part_on a y VDD VSS" in lines
    assert ".subckt part_off a b z VDD VSS" in lines
    assert ".subckt top a b y z VDD VDDG VSS" in lines
    assert "Xu_on a y VDD VSS part_on" in lines
    assert "Xu_off y b z VDDG VSS part_off" in lines
    # kit pins in the kit's order, output first
    assert "X0 y a VDD VSS sg13g2_inv_1" in lines
    assert "X0 z a b VDD VSS sg13g2_nand2_1" in lines
    # children ahead of the level that holds them
    subckts = [line.split()[1] for line in lines if line.startswith(".subckt")]
    assert subckts.index("top") == len(subckts) - 1


def test_the_other_part_renamed(tmp_path):
    result, lines = write(tmp_path, supplies=["part_on=VDDG"])
    assert result.returncode == 0, result.stderr
    assert "Xu_on a y VDDG VSS part_on" in lines
    assert "Xu_off y b z VDD VSS part_off" in lines


def test_one_rail_without_supply_option(tmp_path):
    result, lines = write(tmp_path)
    assert result.returncode == 0, result.stderr
    assert ".subckt top a b y z VDD VSS" in lines
    assert "Xu_off y b z VDD VSS part_off" in lines


def test_kit_cell_beside_parts_fails(tmp_path):
    design = case()
    design["modules"]["top"]["cells"]["glue"] = {"type": "sg13g2_inv_1", "connections": {"A": [2], "Y": [5]}}
    result, lines = write(tmp_path, design, ["part_off=VDDG"])
    assert result.returncode != 0
    assert "supply is not defined" in result.stderr


def test_cell_missing_from_the_kit_fails(tmp_path):
    design = case()
    design["modules"]["part_on"]["cells"]["gate"]["type"] = "sg13g2_xor2_1"
    design["modules"]["sg13g2_xor2_1"] = {"attributes": {"blackbox": "1"}, "ports": {}, "cells": {}, "netnames": {}}
    result, lines = write(tmp_path, design)
    assert result.returncode != 0
    assert "sg13g2_xor2_1" in result.stderr


def test_supply_of_an_unknown_module_fails(tmp_path):
    result, lines = write(tmp_path, supplies=["part_gone=VDDG"])
    assert result.returncode != 0
    assert lines == []


def test_supply_on_ground_fails(tmp_path):
    result, lines = write(tmp_path, supplies=["part_off=VSS"])
    assert result.returncode != 0
    assert lines == []


def test_garbled_design_fails(tmp_path):
    result, lines = write(tmp_path, "{ not json")
    assert result.returncode != 0
    assert lines == []
