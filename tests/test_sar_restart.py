import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_search_restarts_after_en_pulse(tmp_path):
    binary = tmp_path / "tb.vvp"
    subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-o", str(binary), "-s", "sar_restart_tb",
         str(ROOT / "rtl" / "meason_sar.sv"), str(ROOT / "tests" / "cases" / "sar_restart_tb.sv")],
        check=True)
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, check=True)
    summary = re.search(r"^(\d+) passed, (\d+) failed$", result.stdout, re.M)
    assert summary, result.stdout
    assert summary.group(2) == "0", result.stdout
    assert summary.group(1) == "13", result.stdout
