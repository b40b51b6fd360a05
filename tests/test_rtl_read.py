"""RTL read by every front end"""

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rtl/pll_ctrl.sv", "rtl/pll_ctrl_count.sv"]


def yosys(script):
    binary = shutil.which("yosys")
    assert binary, "yosys is not on PATH"
    return subprocess.run([binary, "-q", "-p", script], cwd=ROOT, capture_output=True, text=True, timeout=300)


@pytest.mark.parametrize("reader", [
    f"read_verilog -sv -Irtl {' '.join(SOURCES)}",
    f"read_slang -Irtl {' '.join(SOURCES)} --top pll_ctrl",
])
def test_yosys_reads_the_logic_and_its_table(reader):
    result = yosys(f"{reader}; hierarchy -check -top pll_ctrl; proc")
    assert result.returncode == 0, result.stdout + result.stderr


def test_trim_table_is_a_function():
    text = (ROOT / "rtl" / "pll_ctrl_table.svh").read_text()
    assert "function automatic logic [15:0] kg(input logic [2:0] bin);" in text
    assert "localparam" not in text
