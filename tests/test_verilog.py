"""Verilog models are written from the Liberty files and behave as stated."""
import subprocess

import pytest

from conftest import COMBINATIONAL_CELLS
from probefabric import cells, kit, liberty, verilog

CELLS = cells.names()


@pytest.mark.parametrize("cell", CELLS)
def test_committed_model_equals_regenerated(cell):
    assert verilog.model_path(cell).read_text() == verilog.model_text(cell)


def test_liberty_function_translation():
    assert verilog.to_verilog_expr("!A") == "~A"
    assert verilog.to_verilog_expr("(A*B)+C'") == "(A&B)|~C"
    with pytest.raises(verilog.VerilogError):
        verilog.to_verilog_expr("A ? B : C")


@pytest.mark.parametrize("cell", COMBINATIONAL_CELLS)
@pytest.mark.parametrize("define,corner", [(None, "tt_025C_1v80"), ("PROBEFABRIC_0V50", "tt_025C_0v50")])
def test_model_applies_the_liberty_delays(cell, define, corner, tmp_path):
    """Icarus with -gspecify: the output follows the input after the Liberty delay at the
    reference point (inv_1: Y falls as A rises; buf_2: X rises)."""
    lib = liberty.read(liberty.lib_path(corner))
    (out_pin, in_pin, sense, t), = liberty.arcs(lib, cell)
    load = verilog.REF_FANOUT * liberty.pin_cap(lib, "inv_1", "A")
    slew = t["cell_fall"][0][0]
    fall, rise = liberty.interp(t["cell_fall"], slew, load), liberty.interp(t["cell_rise"], slew, load)
    first, second = (fall, rise) if sense == "negative_unate" else (rise, fall)
    was = "1" if sense == "negative_unate" else "0"          # the output while the input is 0
    eps = 0.002
    tb = tmp_path / "tb.v"
    tb.write_text(f"""`timescale 1ns / 1ps
module tb; reg A; wire Y; {cell} dut(.{in_pin}(A), .{out_pin}(Y));
initial begin
  A = 0; #1000; A = 1;
  #{first - eps:.4f} $display("S1 %b", Y); #{2 * eps:.4f} $display("S2 %b", Y);
  #1000; A = 0;
  #{second - eps:.4f} $display("S3 %b", Y); #{2 * eps:.4f} $display("S4 %b", Y);
  $finish;
end
endmodule
""")
    cmd = [kit.tool("iverilog"), "-g2012", "-gspecify", "-o", str(tmp_path / "a.vvp")]
    cmd += [f"-D{define}"] if define else []
    subprocess.run(cmd + [str(verilog.model_path(cell)), str(tb)], check=True)
    out = subprocess.run([kit.tool("vvp"), "-n", str(tmp_path / "a.vvp")], capture_output=True, text=True).stdout
    flip = {"0": "1", "1": "0"}
    assert [l.split()[1] for l in out.splitlines() if l.startswith("S")] == [was, flip[was], flip[was], was], out


def test_model_simulation_gives_the_inverse(tmp_path):
    vecs = [{"A": a} for a in (0, 1, 1, 0)]
    assert [o["Y"] for o in verilog.simulate("inv_1", vecs, 1000.0, tmp_path)] == ["1", "0", "0", "1"]
