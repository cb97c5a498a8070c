#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic_reset.py    unknown strobe_ctrl outputs after reset in Icarus, four lanes
# ----------------------------------------------------------------------------
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benchlib.rtl import cell_models  # noqa: E402

WORKDIR = ROOT / "build" / "work" / "logic_reset"

# strobe_ctrl at its default of four lanes
LANES = 4
OUTPUTS = {
    "sel_a": 16, "sel_b": 16, "sel_s": 16 * LANES,
    "fine_a": 20, "fine_b": 20, "fine_s": 20 * LANES,
    "trim_m": 2, "trim_s": 2 * LANES, "clamp": LANES,
    "lock": 1, "lol": 1, "trim_fail": 1,
    "reg_rdata": 16,
}
CYCLES = 64

# ----------------------------------------------------------------------------
# Testbench
# ----------------------------------------------------------------------------

# rst_n falls from x at 0.5 ns rather than starting at 0, because a declared
# initial value makes no negedge event. The clock is stopped until the first
# sample, which checks the asynchronous assertion on its own. Each lane has
# its own rd_hold, and the lane offsets take random writes.
TESTBENCH = """`timescale 1ns / 1ps
module reset_tb;
    logic        rst_n;
    logic        clk_upd = 1'b0, pd_late = 1'b0;
    logic [{lanes_last}:0]  rd_hold = '0;
    logic [3:0]  reg_addr = 4'd0;
    logic [15:0] reg_wdata = 16'd0;
    logic        reg_we = 1'b0;
{declarations}
    logic [{last}:0] observed, unknown;
    logic [15:0] lfsr = 16'hace1;
    int          samples = 0;

    strobe_ctrl #(.LANES({lanes})) dut (.*);

    assign observed = {{{concatenation}}};

    task automatic sample();
        for (int k = 0; k <= {last}; k++)
            if (observed[k] !== 1'b0 && observed[k] !== 1'b1)
                unknown[k] = 1'b1;
        samples++;
    endtask

    initial begin
        unknown = '0;
        #0.5 rst_n = 1'b0;
        #0.5 sample();
        #2 clk_upd = 1'b1;
        #2 clk_upd = 1'b0;
        sample();
        repeat (2) begin
            #7.5 clk_upd = 1'b1;
            #7.5 clk_upd = 1'b0;
        end
        rst_n = 1'b1;
        repeat ({cycles}) begin
            #7.5 clk_upd = 1'b1;
            #7.5 clk_upd = 1'b0;
            sample();
            lfsr = {{lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]}};
            pd_late = lfsr[0];
            for (int k = 0; k < {lanes}; k++)
                rd_hold[k] = lfsr[5 + k] & lfsr[6 + k];
            reg_addr = reg_addr + 4'd1;
            reg_we = lfsr[11] && reg_addr[3:2] == 2'b10;
            reg_wdata = lfsr;
        end
        $display("samples %0d", samples);
        $display("unknown %0d", $countones(unknown));
        for (int k = 0; k <= {last}; k++)
            if (unknown[k])
                $display("unknown bit %0d", k);
        $finish;
    end
endmodule
"""


def testbench_text():
    declarations = "\n".join(f"    logic [{width - 1}:0] {name};" for name, width in OUTPUTS.items())
    width = sum(OUTPUTS.values())
    return TESTBENCH.format(
        declarations=declarations,
        last=width - 1,
        concatenation=", ".join(OUTPUTS),
        cycles=CYCLES,
        lanes=LANES,
        lanes_last=LANES - 1,
    )


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def unknown_outputs(sources, workdir=WORKDIR):
    """Number of output bits that were x or z at any sample after reset."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} is not on the PATH")
    sources = [Path(source) for source in sources]
    if not sources:
        raise RuntimeError("no RTL sources")
    for source in sources:
        if not source.is_file():
            raise RuntimeError(f"{source} does not exist")
    sources += cell_models()

    workdir.mkdir(parents=True, exist_ok=True)
    bench = workdir / "reset_tb.sv"
    bench.write_text(testbench_text())
    image = workdir / "reset_tb.vvp"
    image.unlink(missing_ok=True)

    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-s", "reset_tb", "-o", str(image), str(bench), *map(str, sources)],
        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=300,
    )
    if compile_run.returncode != 0:
        raise RuntimeError(f"iverilog failed:\n{compile_run.stdout}")

    simulation = subprocess.run(
        ["vvp", "-n", str(image)], cwd=workdir,
        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=300,
    )
    (workdir / "reset_tb.log").write_text(simulation.stdout)
    if simulation.returncode != 0:
        raise RuntimeError(f"vvp exited {simulation.returncode}:\n{simulation.stdout}")

    samples = re.search(r"^samples (\d+)$", simulation.stdout, re.MULTILINE)
    count = re.search(r"^unknown (\d+)$", simulation.stdout, re.MULTILINE)
    if samples is None or count is None:
        raise RuntimeError(f"the testbench printed no result:\n{simulation.stdout}")
    if int(samples.group(1)) != CYCLES + 2:
        raise RuntimeError(f"{samples.group(1)} samples taken, {CYCLES + 2} expected")
    return int(count.group(1))


def main():
    parser = argparse.ArgumentParser(description="Count strobe_ctrl output bits left unknown after reset.")
    parser.add_argument("sources", nargs="*", help="RTL files (default: rtl/*.sv)")
    arguments = parser.parse_args()
    sources = arguments.sources or sorted((ROOT / "rtl").glob("*.sv"))
    try:
        workdir = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else WORKDIR
        count = unknown_outputs(sources, workdir)
    except (RuntimeError, subprocess.TimeoutExpired) as error:
        print(f"logic_reset: {error}", file=sys.stderr)
        return 1
    print(f"unknown_outputs = {count}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
