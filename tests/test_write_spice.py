import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
LIBERTY = KIT_CELLS / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"

# A routed netlist in miniature, without power pins as the flow writes it
NETLIST = """module meason_sar (clk, rst_n, trim);
 input clk;
 input rst_n;
 output [1:0] trim;

 wire _000_;
 wire \\count[0] ;

 sky130_fd_sc_hd__dfrtp_1 \\count[0]$_DFF_PN0_  (.D(_000_),
    .Q(\\count[0] ),
    .RESET_B(rst_n),
    .CLK(clk));
 sky130_fd_sc_hd__ha_1 _1_ (.A(\\count[0] ),
    .B(rst_n),
    .COUT(trim[1]),
    .SUM(trim[0]));
 sky130_fd_sc_hd__inv_1 _2_ (.A(\\count[0] ),
    .Y(_000_));
endmodule
"""


def write_spice(tmp_path, netlist, liberty=LIBERTY):
    spice = tmp_path / "meason_sar.spice"
    result = subprocess.run(
        ["yosys", "-q", "-c", str(ROOT / "scripts" / "flow" / "write_spice.tcl")],
        env={**os.environ, "TMPDIR": "/tmp", "FLOW_NETLIST": str(netlist), "FLOW_LIBERTY": str(liberty),
             "FLOW_KIT_SPICE": str(KIT_CELLS / "spice" / "sky130_fd_sc_hd.spice"), "FLOW_SPICE": str(spice)},
        capture_output=True, text=True)
    return result, spice


def test_cells_in_kit_port_order_on_the_block_rails(tmp_path):
    netlist = tmp_path / "6_final.v"
    netlist.write_text(NETLIST)
    result, spice = write_spice(tmp_path, netlist)
    assert result.returncode == 0, result.stderr
    lines = spice.read_text().splitlines()
    assert ".SUBCKT meason_sar clk rst_n trim[0] trim[1] VDD VSS" in lines
    instances = sorted(" ".join(line.split()[1:]) for line in lines if line.startswith("X"))
    assert instances == [
        "clk _000_ rst_n VSS VSS VDD VDD count_0_ sky130_fd_sc_hd__dfrtp_1",
        "count_0_ VSS VSS VDD VDD _000_ sky130_fd_sc_hd__inv_1",
        "count_0_ rst_n VSS VSS VDD VDD trim[1] trim[0] sky130_fd_sc_hd__ha_1",
    ]
    assert ".ENDS meason_sar" in lines
    assert sorted(path.name for path in tmp_path.iterdir()) == ["6_final.v", "meason_sar.spice"]


def test_missing_netlist_fails_without_output(tmp_path):
    result, spice = write_spice(tmp_path, tmp_path / "6_final.v")
    assert result.returncode != 0
    assert not spice.exists()


def test_missing_liberty_fails_without_output(tmp_path):
    netlist = tmp_path / "6_final.v"
    netlist.write_text(NETLIST)
    result, spice = write_spice(tmp_path, netlist, liberty=tmp_path / "missing.lib")
    assert result.returncode != 0
    assert not spice.exists()


def test_netlist_without_the_block_fails(tmp_path):
    netlist = tmp_path / "6_final.v"
    netlist.write_text(NETLIST.replace("module meason_sar", "module other"))
    result, spice = write_spice(tmp_path, netlist)
    assert result.returncode != 0
    assert not spice.exists()
