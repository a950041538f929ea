"""Sequencer RTL: lint, synthesis and the d_cosim library build."""

import json
import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "cms_sequencer.sv"
WRAPPER = ROOT / "benches" / "cosim" / "sequencer_cosim.sv"


def run(command, **kwargs):
    result = subprocess.run(command, capture_output=True, text=True, **kwargs)
    assert result.returncode == 0, result.stdout + result.stderr
    return result


def test_verilator_lint():
    run(["verilator", "--lint-only", "-Wall", "--top-module", "sequencer_cosim",
         str(WRAPPER), str(RTL)])


def test_icarus_lint(tmp_path):
    result = run(["iverilog", "-g2012", "-Wall", "-o", str(tmp_path / "sequencer.vvp"),
                  str(RTL), str(WRAPPER)])
    assert "warning" not in (result.stdout + result.stderr).lower()


def test_synthesis_has_no_latch_and_registered_outputs(tmp_path):
    netlist = tmp_path / "sequencer.json"
    run(["yosys", "-q", "-p",
         f"read_slang {RTL}; synth -top cms_sequencer; opt_clean -purge; write_json {netlist}"])
    module = json.loads(netlist.read_text())["modules"]["cms_sequencer"]
    cell_types = [cell["type"] for cell in module["cells"].values()]
    assert not [kind for kind in cell_types if "LATCH" in kind.upper() or "_SR_" in kind]

    # Every output bit must be the Q of a flip-flop, so no phase can glitch
    flop_outputs = {}
    for cell in module["cells"].values():
        if "DFF" in cell["type"]:
            for bit in cell["connections"]["Q"]:
                flop_outputs[bit] = cell["type"]
    outputs = {name: port["bits"] for name, port in module["ports"].items()
               if port["direction"] == "output"}
    assert len(outputs) == 13
    assert sum(len(bits) for bits in outputs.values()) == 16
    combinational = [name for name, bits in outputs.items()
                     if any(bit not in flop_outputs for bit in bits)]
    assert combinational == []

    # A flop that resets to 1 is mapped to a reset-low cell with an inverter after it
    reset_high = [name for name, bits in outputs.items()
                  if any(not re.match(r"\$_DFFE?_[PN]N0", flop_outputs[bit]) for bit in bits)]
    assert reset_high == []


def test_cosim_library_builds_from_a_bare_tree(tmp_path):
    tree = tmp_path / "tree"
    for relative in ("Makefile.cosim", "rtl/cms_sequencer.sv", "benches/cosim/sequencer_cosim.sv"):
        (tree / relative).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / relative, tree / relative)
    home = tmp_path / "home"
    home.mkdir()
    environment = dict(os.environ, HOME=str(home))
    run(["make", "-f", "Makefile.cosim", "cosim"], cwd=tree, env=environment)
    assert (tree / "build" / "cosim" / "sequencer_cosim.so").stat().st_size > 0
    assert not list(home.iterdir())
