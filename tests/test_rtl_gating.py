# ----------------------------------------------------------------------------
# test_rtl_gating.py    gated dll_ctrl against the same logic ungated
# ----------------------------------------------------------------------------
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from benchlib.rtl import cell_models
from benches.logic_reset import OUTPUTS

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "dll_ctrl.sv"
CYCLES = 20000
SEEDS = (1, 7, 4242, 90210)

GATE = re.compile(
    r"^\s*sg13g2_lgcp_1\s+\w+\s*\(\s*"
    r"\.CLK\s*\((?P<clock>\w+)\),\s*"
    r"\.GATE\s*\(.*\),\s*"
    r"\.GCLK\s*\((?P<gated>\w+)\)\s*\);",
    re.MULTILINE,
)

# rst_n falls from x, since a declared initial value makes no negedge event.
# Inputs move a quarter period after the rising edge. pd_late follows the
# master code against a target most of the time, so the loop locks, and is
# random otherwise; register writes and reads come at random.
TESTBENCH = """`timescale 1ns / 1ps
module gating_tb;
    logic        rst_n;
    logic        clk_upd = 1'b0, pd_late = 1'b0, rd_hold = 1'b0;
    logic [2:0]  reg_addr = 3'd0;
    logic [15:0] reg_wdata = 16'd0;
    logic        reg_we = 1'b0;
{declarations}
    logic [31:0] state = 32'd{seed};
    int          target, mismatches = 0, locked = 0, moves = 0, writes = 0;
    logic [19:0] last_fine;

    dll_ctrl gated (
        .clk_upd, .rst_n, .pd_late, .rd_hold, .reg_addr, .reg_wdata, .reg_we,
{gated_ports}
    );

    dll_ctrl_ungated plain (
        .clk_upd, .rst_n, .pd_late, .rd_hold, .reg_addr, .reg_wdata, .reg_we,
{plain_ports}
    );

    function automatic logic [31:0] next(input logic [31:0] value);
        value ^= value << 13;
        value ^= value >> 17;
        value ^= value << 5;
        return value;
    endfunction

    function automatic int position(input logic [15:0] sel, input logic [19:0] fine);
        int coarse = 0;
        for (int k = 0; k < 16; k++)
            if (sel[k])
                coarse = k;
        return 16 * coarse + $countones(fine);
    endfunction

    task automatic compare();
        if ({{{gated_all}}} !== {{{plain_all}}})
            mismatches++;
    endtask

    initial begin
        state  = next(state);
        target = 40 + state % 200;
        #0.5 rst_n = 1'b0;
        repeat (2) begin
            #7.5 clk_upd = 1'b1;
            #7.5 clk_upd = 1'b0;
        end
        rst_n = 1'b1;
        repeat ({cycles}) begin
            #3.75 clk_upd = 1'b1;
            #3.75;
            compare();
            state = next(state);
            if (state[1:0] == 2'd0)
                pd_late = state[2];
            else
                pd_late = position(sel_a_plain, fine_a_plain) > target;
            if (state[6:3] == 4'd0)
                rd_hold = !rd_hold;
            reg_we = state[11:7] == 5'd0;
            reg_addr = state[14:12];
            reg_wdata = state[31:16];
            if (reg_we && reg_addr == 3'd3)
                writes++;
            if (state[31:20] == 12'd0)
                target = 40 + state[19:12] % 200;
            #3.75 clk_upd = 1'b0;
            #3.75;
            compare();
            if (lock_plain)
                locked++;
            if (fine_a_plain !== last_fine)
                moves++;
            last_fine = fine_a_plain;
        end
        $display("mismatches %0d", mismatches);
        $display("locked %0d", locked);
        $display("moves %0d", moves);
        $display("writes %0d", writes);
        $finish;
    end
endmodule
"""


def ungated(text):
    """dll_ctrl with every clock gate replaced by its input clock, renamed."""
    text, count = GATE.subn(lambda found: f"    assign {found['gated']} = {found['clock']};", text)
    if count == 0 or "sg13g2_lgcp_1" in text:
        raise AssertionError("the clock gates of dll_ctrl were not all found")
    return re.sub(r"^module dll_ctrl\b", "module dll_ctrl_ungated", text, count=1, flags=re.MULTILINE)


def bench_text(seed):
    declarations = "\n".join(
        f"    logic [{width - 1}:0] {name}_{copy};" for copy in ("gated", "plain") for name, width in OUTPUTS.items())
    return TESTBENCH.format(
        declarations=declarations,
        seed=seed,
        cycles=CYCLES,
        gated_ports=",\n".join(f"        .{name}({name}_gated)" for name in OUTPUTS),
        plain_ports=",\n".join(f"        .{name}({name}_plain)" for name in OUTPUTS),
        gated_all=", ".join(f"{name}_gated" for name in OUTPUTS),
        plain_all=", ".join(f"{name}_plain" for name in OUTPUTS),
    )


def counts(tmp_path, seed, rtl=RTL):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on the PATH")
    plain = tmp_path / "dll_ctrl_ungated.sv"
    plain.write_text(ungated(rtl.read_text()))
    bench = tmp_path / "gating_tb.sv"
    bench.write_text(bench_text(seed))
    image = tmp_path / "gating_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "gating_tb", "-o", str(image), str(bench), str(rtl), str(plain),
                    *map(str, cell_models())], check=True, capture_output=True, timeout=300)
    run = subprocess.run(["vvp", "-n", str(image)], cwd=tmp_path, capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stdout
    found = dict(re.findall(r"^(\w+) (\d+)$", run.stdout, flags=re.MULTILINE))
    return {name: int(found[name]) for name in ("mismatches", "locked", "moves", "writes")}


def test_gates_found():
    assert "sg13g2_lgcp_1" not in ungated(RTL.read_text())


@pytest.mark.parametrize("seed", SEEDS)
def test_gated_outputs_match(tmp_path, seed):
    result = counts(tmp_path, seed)
    assert result["mismatches"] == 0

    # The run must reach lock, move the code and write the control register
    assert result["locked"] > CYCLES // 20
    assert result["moves"] > 100
    assert result["writes"] > 10


def test_dropped_edge_is_seen(tmp_path):
    # A master gate open only on moves loses the acquisition codes
    text = RTL.read_text()
    old = "assign master_load = state != TRACK || override || restart || move;"
    assert old in text
    broken = tmp_path / "dll_ctrl_broken.sv"
    broken.write_text(text.replace(old, "assign master_load = move;"))
    assert counts(tmp_path, SEEDS[0], broken)["mismatches"] > 0
