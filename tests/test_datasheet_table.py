import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LIMITS = CASES / "datasheet_limits.toml"
VALUES = CASES / "datasheet_values.csv"


def run(values, *configs, markdown=None):
    arguments = [sys.executable, str(ROOT / "scripts" / "datasheet_table.py"), str(values), "--run", "a test run"]
    for config in configs or (LIMITS,):
        arguments += ["--config", str(config)]
    if markdown:
        arguments += ["--markdown", str(markdown)]
    return subprocess.run(arguments, capture_output=True, text=True)


def entries(text):
    """Table rows as lists of cells, without the header."""
    rows, current = [], None
    for line in text.splitlines():
        if line.startswith("   * - "):
            current = [line[7:]]
            rows.append(current)
        elif line.startswith("     - ") and current is not None:
            current.append(line[7:])
    return {row[0]: row[1:] for row in rows[1:]}


def test_known_table():
    result = run(VALUES)
    assert result.returncode == 0, result.stderr
    table = entries(result.stdout)
    assert table["Input-referred current noise"] == [
        "tt, ss_hot, ff_hot", "0.61", "0.65", "0.69", "nA rms", "≤ 1", "extracted macro"]
    assert table["Residual input offset"] == [
        "tt, ss_cold, 2 seeds each", "0.02", "0.02 to 0.12", "0.31", "mV", "≤ 0.6", "extracted macro"]
    assert table["Supply rejection at 1 kHz"][1:] == ["56.2", "64.9", "64.9", "dB", "≥ 60 (stretch)", "extracted macro"]
    assert table["Worst slack, fast corner"] == [
        "one run, no analog corner", "0.25", "0.25", "0.25", "ns", "≥ 0", "routed"]
    assert "a test run" in result.stdout.splitlines()[0]


def test_order_of_the_records_does_not_matter(tmp_path):
    lines = VALUES.read_text().splitlines()
    reordered = tmp_path / "values.csv"
    reordered.write_text("\n".join([lines[0]] + lines[:0:-1]) + "\n")
    assert entries(run(reordered).stdout) == entries(run(VALUES).stdout)


def test_row_without_figures_is_listed(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("".join(line + "\n" for line in VALUES.read_text().splitlines() if not line.startswith("psrr")))
    result = run(values)
    assert result.returncode == 0
    assert "Not measured in this run: psrr." in result.stdout


@pytest.mark.parametrize("bad, message", [
    ("noise_current,tt,0.6x5,nA rms,schematic", "not a number"),
    ("noise_current,tt,nan,nA rms,schematic", "not a finite number"),
    ("noise_current,tt sample,0.65,nA rms,schematic", "cannot read where"),
    ("noise_figure,tt,3,dB,schematic", "unknown rows"),
])
def test_garbled_values_fail(tmp_path, bad, message):
    values = tmp_path / "values.csv"
    values.write_text(VALUES.read_text() + bad + "\n")
    result = run(values)
    assert result.returncode == 1
    assert message in result.stderr


def test_missing_values_file_fails(tmp_path):
    result = run(tmp_path / "values.csv")
    assert result.returncode == 1
    assert "no values file" in result.stderr


def test_bench_without_a_netlist_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS.read_text().replace("noise.in_rms_na", "hum.in_rms_na"))
    result = run(VALUES, limits)
    assert result.returncode == 1
    assert "no netlist known for bench hum" in result.stderr


def test_markdown_gets_a_netlist_column():
    result = run(VALUES, markdown=CASES / "datasheet_table.md")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0].endswith("| Status | Netlist |")
    assert lines[2].startswith("| Input-referred current noise |") and lines[2].endswith("| extracted macro |")
    assert lines[4].endswith("| routed |")


def test_markdown_row_unknown_to_the_specification_fails(tmp_path):
    table = tmp_path / "table.md"
    table.write_text((CASES / "datasheet_table.md").read_text().replace("Supply rejection", "Hum rejection"))
    result = run(VALUES, markdown=table)
    assert result.returncode == 1
    assert "no row of the specification reads '| Hum rejection" in result.stderr
