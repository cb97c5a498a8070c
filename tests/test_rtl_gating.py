# ----------------------------------------------------------------------------
# test_rtl_gating.py    gated strobe_ctrl against the same logic ungated
# ----------------------------------------------------------------------------
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from benchlib.rtl import cell_models
from benches.logic_reset import LANES, OUTPUTS

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "dll_ctrl.sv"

# The top and every module below it, each with its clock gates
MODULES = ("dll_ctrl", "lane_ctrl", "strobe_ctrl")
SOURCES = {name: ROOT / "rtl" / f"{name}.sv" for name in MODULES}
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
# random otherwise; each lane's rd_hold toggles at random, and register writes
# and reads, the lane offsets' among them, come at random.
TESTBENCH = """`timescale 1ns / 1ps
module gating_tb;
    logic        rst_n;
    logic        clk_upd = 1'b0, pd_late = 1'b0;
    logic [{lanes_last}:0]  rd_hold = '0;
    logic [3:0]  reg_addr = 4'd0;
    logic [15:0] reg_wdata = 16'd0;
    logic        reg_we = 1'b0;
{declarations}
    logic [31:0] state = 32'd{seed};
    int          target, mismatches = 0, locked = 0, moves = 0, writes = 0, lane_writes = 0;
    logic [19:0] last_fine;

    strobe_ctrl #(.LANES({lanes})) gated (
        .clk_upd, .rst_n, .pd_late, .rd_hold, .reg_addr, .reg_wdata, .reg_we,
{gated_ports}
    );

    strobe_ctrl_ungated #(.LANES({lanes})) plain (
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
            if (state[6:3] < 4'd{lanes})
                rd_hold[state[6:3]] = !rd_hold[state[6:3]];
            reg_we = state[11:7] == 5'd0 || (state[11:7] == 5'd1 && state[15]);
            reg_addr = state[15:12];
            reg_wdata = state[31:16];
            if (reg_we && reg_addr == 4'd3)
                writes++;
            if (reg_we && reg_addr[3:2] == 2'b10)
                lane_writes++;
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
        $display("lane_writes %0d", lane_writes);
        $finish;
    end
endmodule
"""


def ungated(text):
    """An RTL file with every clock gate replaced by its input clock, its modules renamed."""
    text = GATE.sub(lambda found: f"    assign {found['gated']} = {found['clock']};", text)
    if "sg13g2_lgcp_1" in text:
        raise AssertionError("the clock gates were not all found")
    return re.sub(r"\b({})\b".format("|".join(MODULES)), r"\1_ungated", text)


def gate_count(text):
    return len(GATE.findall(text))


def bench_text(seed):
    declarations = "\n".join(
        f"    logic [{width - 1}:0] {name}_{copy};" for copy in ("gated", "plain") for name, width in OUTPUTS.items())
    return TESTBENCH.format(
        declarations=declarations,
        seed=seed,
        cycles=CYCLES,
        lanes=LANES,
        lanes_last=LANES - 1,
        gated_ports=",\n".join(f"        .{name}({name}_gated)" for name in OUTPUTS),
        plain_ports=",\n".join(f"        .{name}({name}_plain)" for name in OUTPUTS),
        gated_all=", ".join(f"{name}_gated" for name in OUTPUTS),
        plain_all=", ".join(f"{name}_plain" for name in OUTPUTS),
    )


def counts(tmp_path, seed, sources=None):
    """Run gated against ungated; sources maps a module to its file, the project's by default."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on the PATH")
    sources = {**SOURCES, **(sources or {})}
    plain = []
    for name, path in sources.items():
        plain.append(tmp_path / f"{name}_ungated.sv")
        plain[-1].write_text(ungated(path.read_text()))
    bench = tmp_path / "gating_tb.sv"
    bench.write_text(bench_text(seed))
    image = tmp_path / "gating_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "gating_tb", "-o", str(image), str(bench),
                    *map(str, sources.values()), *map(str, plain), *map(str, cell_models())],
                   check=True, capture_output=True, timeout=300)
    run = subprocess.run(["vvp", "-n", str(image)], cwd=tmp_path, capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stdout
    found = dict(re.findall(r"^(\w+) (\d+)$", run.stdout, flags=re.MULTILINE))
    return {name: int(found[name]) for name in ("mismatches", "locked", "moves", "writes", "lane_writes")}


def test_gates_found():
    # dll_ctrl gates its register block, search, sequence flops, the coarse
    # and fine parts of both master copies, the held slave code and the read
    # flops; each lane its offset and its code
    assert {name: gate_count(path.read_text()) for name, path in SOURCES.items()} == \
        {"dll_ctrl": 9, "lane_ctrl": 2, "strobe_ctrl": 0}
    for path in SOURCES.values():
        assert "sg13g2_lgcp_1" not in ungated(path.read_text())


@pytest.mark.parametrize("seed", SEEDS)
def test_gated_outputs_match(tmp_path, seed):
    result = counts(tmp_path, seed)
    assert result["mismatches"] == 0

    # The run must reach lock, move the code and write the control and lane registers
    assert result["locked"] > CYCLES // 20
    assert result["moves"] > 100
    assert result["writes"] > 10
    assert result["lane_writes"] > 10


def test_dropped_edge_is_seen(tmp_path):
    # A master gate open only on moves loses the acquisition codes
    text = RTL.read_text()
    old = "assign master_load      = state != TRACK || override || restart || move;"
    assert old in text
    broken = tmp_path / "dll_ctrl_broken.sv"
    broken.write_text(text.replace(old, "assign master_load      = move;"))
    assert counts(tmp_path, SEEDS[0], {"dll_ctrl": broken})["mismatches"] > 0


def test_lane_gate_on_hold_alone_is_seen(tmp_path):
    # A lane gate that opens on its hold but not on its own enable is still
    # equal; one that drops the hold sample lets a lane move in its read
    text = SOURCES["lane_ctrl"].read_text()
    old = "assign lane_load = !hold_now && !hold_last;"
    assert old in text
    broken = tmp_path / "lane_ctrl_broken.sv"
    broken.write_text(text.replace(old, "assign lane_load = !hold_last;")
                      .replace(".GATE (lane_load && lane_changes),", ".GATE (!hold_now && !hold_last && lane_changes),"))
    assert counts(tmp_path, SEEDS[0], {"lane_ctrl": broken})["mismatches"] > 0
