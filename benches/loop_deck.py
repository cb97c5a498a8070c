# ----------------------------------------------------------------------------
# loop_deck.py    closed-loop transistor deck with dll_ctrl in d_cosim
# ----------------------------------------------------------------------------
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from benchlib import Deck
from benchlib.corner import ROOT
from benchlib.spice import cosim_problem, place_link

VVP = ROOT / "build" / "rtl" / "dll_ctrl.vvp"

# ngspice lowercases the deck, sim_args included, so d_cosim opens the image
# through a link of this all-lowercase name in the run folder
IMAGE_LINK = "dll_ctrl.vvp"
COSIM_MODEL = f'.model dll_ctrl d_cosim simulation="ivlng" sim_args=["{IMAGE_LINK}"]'

# d_cosim port order: inputs then outputs, each vector MSB first
INPUTS = (["clk_upd", "rst_n", "pd_late", "rd_hold"]
          + [f"addr{bit}" for bit in range(2, -1, -1)]
          + [f"wdata{bit}" for bit in range(15, -1, -1)]
          + ["we"])
OUTPUTS = ([f"sel_{copy}{bit}" for copy in "abs" for bit in range(15, -1, -1)]
           + [f"fine_{copy}{bit}" for copy in "abs" for bit in range(19, -1, -1)]
           + ["trim_m1", "trim_m0", "trim_s1", "trim_s0", "lock", "lol", "trim_fail"]
           + [f"rdata{bit}" for bit in range(15, -1, -1)])

# Every copy inverts, so copy S's output falls on a rising strobe edge
COPY_INVERTS = True

# Register port
ADDR_CONTROL = 3
ADDR_OVERRIDE = 4
CONTROL_OVERRIDE = 1 << 2
CONTROL_RESTART = 1 << 3
CONTROL_SKIP = 1 << 4

# Stimulus timing, in update cycles of 8 CK periods
RESET_RELEASE_NS = 2.0
OVERRIDE_WINDOW = (1.5, 3.0)
CONTROL_WINDOW = (3.0, 4.0)
TRACK_START = 4.0

EDGE_PS = 100.0          # source edges
LOGIC_EDGE_PS = 50.0     # dll_ctrl output edges
CLOCK_TO_OUT_PS = 200.0  # dll_ctrl clock-to-output

# Every strobe corner lies on a corner of the CK sources, whose first edge
# starts at CK_DELAY_PS. A corner 31 ps before a CK edge is a breakpoint that
# shortened the master delay by up to 1.9 ps (design notes, section 1.20).
CK_DELAY_PS = 500.0


@dataclass
class Schedule:
    period_ps: float
    update_cycles: int
    bursts: tuple        # update cycle at which each read burst starts
    burst_length: int = 8
    reads_from: float | None = None   # update cycle from which reads run unbroken to the end
    track_start: float = TRACK_START  # update cycle after which the first update edge tracks

    @property
    def update_ps(self):
        return 8 * self.period_ps

    @property
    def stop_ps(self):
        return self.update_cycles * self.update_ps

    @property
    def ck_period_written_ps(self):
        """CK period as the CK sources write it, to 0.1 ps."""
        return round(self.period_ps, 1)

    @property
    def ck_high_written_ps(self):
        """Flat top of a CK source pulse as written, to 0.1 ps."""
        return round(self.period_ps / 2 - EDGE_PS, 1)

    def ck_edge_ps(self, index):
        """Start of CK source edge index, rising at even index, falling at odd, as ngspice places it."""
        return (CK_DELAY_PS + (index // 2) * self.ck_period_written_ps
                + (index % 2) * (EDGE_PS + self.ck_high_written_ps))

    def update_edge_index(self, cycle):
        """CK source edge index of the rising edge that starts update cycle cycle."""
        index = 16 * cycle
        if abs(index - round(index)) > 1e-9:
            raise ValueError(f"update cycle {cycle} does not start on a CK edge")
        return int(round(index))

    @property
    def reads_start_ps(self):
        """First strobe edge of the unbroken read, on the CK edge that starts its update cycle."""
        return None if self.reads_from is None else self.ck_edge_ps(self.update_edge_index(self.reads_from))

    @property
    def reads_edges(self):
        """Strobe edges of the unbroken read, whole CK cycles that end half a period before the stop."""
        if self.reads_from is None:
            return 0
        cycles = int((self.stop_ps - self.reads_start_ps - self.period_ps / 2) // self.period_ps)
        return 2 * cycles

    @property
    def power_window_ps(self):
        """Whole CK cycles inside the unbroken read, from its second cycle to its last edge."""
        if self.reads_from is None:
            return None
        start = self.reads_start_ps + self.period_ps
        return start, self.reads_start_ps + self.reads_edges / 2 * self.period_ps


def override_word(coarse, fine, trim):
    return (trim << 9) | (fine << 4) | coarse


def _pwl(points):
    """PWL text from (time ps, volts) pairs, time strictly increasing."""
    return " ".join(f"{time:.1f}p {volts:.4g}" for time, volts in points)


def _step_points(windows, vdd, edge=EDGE_PS):
    """A logic level high inside each (start, stop) window in ps."""
    points = [(0.0, 0.0)]
    for start, stop in windows:
        points += [(start, 0.0), (start + edge, vdd), (stop, vdd), (stop + edge, 0.0)]
    return points


def register_writes(code, schedule, override_steps=(), start=None):
    """(window in ps, address, word) of each register write.

    Without override steps the start code is loaded, then skip acquisition
    with restart. With them the master is held by override, and each further
    code is written one update cycle after the one before. A start code
    after them is written in the next update cycle, and override is then
    cleared with skip acquisition, so the loop tracks from that code.
    """
    update = schedule.update_ps
    override = (OVERRIDE_WINDOW[0] * update, OVERRIDE_WINDOW[1] * update)
    control = (CONTROL_WINDOW[0] * update, CONTROL_WINDOW[1] * update)
    writes = [(override, ADDR_OVERRIDE, override_word(*code))]
    if not override_steps:
        writes.append((control, ADDR_CONTROL, CONTROL_SKIP | CONTROL_RESTART))
        return writes
    writes.append((control, ADDR_CONTROL, CONTROL_OVERRIDE))
    for index, step in enumerate(override_steps):
        begin = (CONTROL_WINDOW[1] + index) * update
        writes.append(((begin, begin + update), ADDR_OVERRIDE, override_word(*step)))
    if start is not None:
        begin = (CONTROL_WINDOW[1] + len(override_steps)) * update
        writes.append(((begin, begin + update), ADDR_OVERRIDE, override_word(*start)))
        writes.append(((begin + update, begin + 2 * update), ADDR_CONTROL, CONTROL_SKIP | CONTROL_RESTART))
    return writes


def tracking_start(override_steps):
    """Update cycle after which the first update edge loads the start code, for a deck that probes first.

    The skip write is taken at the update edge inside its window, override
    clears at the next, and tracking loads the start code at the one after.
    """
    return CONTROL_WINDOW[1] + len(override_steps) + 3


def register_sources(code, vdd, schedule, override_steps=(), start=None):
    """PWL sources for the register writes."""
    writes = register_writes(code, schedule, override_steps, start)

    # Back-to-back windows merge, so a bit that stays set has no glitch
    def level(windows):
        merged = []
        for start, stop in sorted(windows):
            if merged and start <= merged[-1][1]:
                merged[-1] = (merged[-1][0], max(stop, merged[-1][1]))
            else:
                merged.append((start, stop))
        return _pwl(_step_points(merged, vdd))

    lines = []
    for bit in range(3):
        windows = [window for window, address, _ in writes if address >> bit & 1]
        lines.append(f"Vaddr{bit} addr{bit} 0 pwl({level(windows)})")
    for bit in range(16):
        windows = [window for window, _, word in writes if word >> bit & 1]
        lines.append(f"Vwdata{bit} wdata{bit} 0 pwl({level(windows)})")
    lines.append(f"Vwe we 0 pwl({level([window for window, _, _ in writes])})")
    return lines


def strobe_sources(vdd, schedule):
    """DQS pair, dqs_en and rd_hold for read bursts with gaps, and an unbroken read at the end.

    The strobe idles at the termination level between reads, so rx_dqs sees
    no valid input unless dqs_en gates it.
    """
    edge_at = schedule.ck_edge_ps
    high, low, idle = 0.9, 0.3, 0.6
    positive, negative = [(0.0, idle)], [(0.0, idle)]
    gate, hold = [], []
    bursts = [(schedule.update_edge_index(cycle), schedule.burst_length) for cycle in schedule.bursts]
    if schedule.reads_from is not None:
        bursts.append((schedule.update_edge_index(schedule.reads_from), schedule.reads_edges))
    for first, length in bursts:
        # Preamble a CK period before the first edge, burst, postamble; every
        # corner on a CK source corner
        preamble = edge_at(first - 2)
        positive += [(preamble, idle), (preamble + EDGE_PS, low)]
        negative += [(preamble, idle), (preamble + EDGE_PS, high)]
        level = low
        for edge in range(length):
            time = edge_at(first + edge)
            level_next = high if level == low else low
            positive += [(time, level), (time + EDGE_PS, level_next)]
            negative += [(time, high + low - level), (time + EDGE_PS, high + low - level_next)]
            level = level_next
        end = edge_at(first + length + 1)
        if end + EDGE_PS < schedule.stop_ps:
            positive += [(end, level), (end + EDGE_PS, idle)]
            negative += [(end, high + low - level), (end + EDGE_PS, idle)]
        gate.append((edge_at(first - 3), min(end, schedule.stop_ps - 2 * EDGE_PS)))
        hold.append((max(edge_at(first - 18), EDGE_PS), min(edge_at(first + length + 3), schedule.stop_ps - 2 * EDGE_PS)))

    stop = schedule.stop_ps
    positive.append((stop, positive[-1][1]))
    negative.append((stop, negative[-1][1]))
    return [
        f"Vdqs_src_p dqs_src_p 0 pwl({_pwl(positive)})",
        f"Vdqs_src_n dqs_src_n 0 pwl({_pwl(negative)})",
        f"Vgate gate_src 0 pwl({_pwl(_step_points(gate, vdd))})",
        f"Vrd_hold rd_hold 0 pwl({_pwl(_step_points(hold, vdd))})",
    ]


def _nodes(names, prefix=""):
    text, line = [], "+"
    for name in names:
        if len(line) + len(name) > 88:
            text.append(line)
            line = "+"
        line += f" {prefix}{name}"
    text.append(line)
    return "\n".join(text)


def ck_sources(schedule):
    """CK and CK# sources behind their kit resistors."""
    period = schedule.ck_period_written_ps
    half = schedule.ck_high_written_ps
    return [
        f"Vck_src_p ck_src_p 0 pulse(0.3 0.9 {CK_DELAY_PS:.0f}p {EDGE_PS}p {EDGE_PS}p {half:.1f}p {period:.1f}p)",
        f"Vck_src_n ck_src_n 0 pulse(0.9 0.3 {CK_DELAY_PS:.0f}p {EDGE_PS}p {EDGE_PS}p {half:.1f}p {period:.1f}p)",
        "XRck_p ck_src_p ck_p vss rppd w=2.7u l=0.5u",
        "XRck_n ck_src_n ck_n vss rppd w=2.7u l=0.5u",
    ]


def body(corner, code, schedule, override_steps=(), start=None):
    """Deck body: supplies, sources, dll_analog, dll_ctrl and the bridges."""
    vdd = corner.vdd
    analog_codes = [name for name in OUTPUTS if name.startswith(("sel_", "fine_", "trim_"))]
    top_ports = ([f"sel_a{bit}" for bit in range(16)] + [f"fine_a{bit}" for bit in range(20)]
                 + [f"sel_b{bit}" for bit in range(16)] + [f"fine_b{bit}" for bit in range(20)]
                 + [f"sel_s{bit}" for bit in range(16)] + [f"fine_s{bit}" for bit in range(20)]
                 + ["trim_m0", "trim_m1", "trim_s0", "trim_s1"])

    # rst_n starts high and falls at 0.3 ns, because dll_ctrl resets on a
    # falling edge and an initial low level gives none.
    # The supply node is not named vdd, because ngspice then passes the
    # parameter vdd into dll_analog in its place.
    lines = [
        "* Supplies",
        f"Vvdd vdd_core 0 {vdd}",
        "Vvss vss 0 0",
        "",
        "* CK pair, 100 ps edges behind kit resistors",
        *ck_sources(schedule),
        "",
        "* Strobe pair in read bursts",
        *strobe_sources(vdd, schedule),
        "XRdqs_p dqs_src_p dqs_p vss rppd w=2.7u l=0.5u",
        "XRdqs_n dqs_src_n dqs_n vss rppd w=2.7u l=0.5u",
        "Xgate dqs_en gate_src vdd_core vss sg13g2_buf_1",
        "",
        "* Reset and register writes",
        f"Vrst_n rst_n 0 pwl(0 {vdd} 0.2n {vdd} 0.3n 0 {RESET_RELEASE_NS}n 0 {RESET_RELEASE_NS + 0.1}n {vdd})",
        *register_sources(code, vdd, schedule, override_steps, start),
        "",
        "* Analog top",
        "Xdut ck_p ck_n dqs_p dqs_n dqs_en rst_n",
        _nodes(top_ports),
        "+ pd_late clk_upd dqs_dly vdd_core vss dll_analog",
        "XCload dqs_dly vss cap_cmim w=11.5u l=11.5u",
        "",
        "* dll_ctrl",
        "Adll_ctrl [",
        _nodes(INPUTS, "d_"),
        "+ ] [",
        _nodes(OUTPUTS, "d_"),
        "+ ] dll_ctrl",
        COSIM_MODEL,
        f"+ delay={CLOCK_TO_OUT_PS:.0f}p queue_size=256",
        "Ato_logic [",
        _nodes(INPUTS),
        "+ ] [",
        _nodes(INPUTS, "d_"),
        "+ ] to_logic",
        f".model to_logic adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p",
        "Ato_analog [",
        _nodes(analog_codes + ["lock", "lol"], "d_"),
        "+ ] [",
        _nodes(analog_codes + ["lock", "lol"]),
        "+ ] to_analog",
        f".model to_analog dac_bridge out_low=0 out_high={vdd} t_rise={LOGIC_EDGE_PS:.0f}p t_fall={LOGIC_EDGE_PS:.0f}p",
    ]
    return "\n".join(lines) + "\n"


EDGE_NODES = ["xdut.ck", "xdut.ckb", "xdut.mo", "xdut.dqs_in", "xdut.dqs_delayed", "clk_upd", "pd_late", "lock"]


def code_nodes():
    return ([f"sel_a{bit}" for bit in range(16)] + [f"fine_a{bit}" for bit in range(20)]
            + [f"sel_s{bit}" for bit in range(16)] + [f"fine_s{bit}" for bit in range(20)])


def control(schedule, max_step_ps=10):
    """Transient, CPU record and the two data files.

    Supply current is averaged over the unbroken read at the end, the
    strobe's worst case, and over the last 40 % of a run without one.
    """
    stop = schedule.stop_ps
    edges = " ".join(f"v({node})" for node in EDGE_NODES)
    codes = " ".join(f"v({node})" for node in code_nodes())
    window = schedule.power_window_ps or (0.6 * stop, stop)
    return "\n".join([
        f"save {edges} {codes} i(vvdd)",
        f"tran 200p {stop:.0f}p 0 {max_step_ps}p",
        "rusage totaltime",
        "let points = length(time)",
        "echo \"loop_points = $&points\"",
        f"meas tran supply_current avg i(vvdd) from={window[0]:.0f}p to={window[1]:.0f}p",
        f"wrdata edges.txt {edges}",
        "linearize",
        f"wrdata codes.txt {codes}",
    ])


# Loop deck options and step ceiling, which the master-path fit shares. A
# 20 ps ceiling still gives 94 steps a CK cycle at 533 MHz.
OPTIONS = "method=trap xtrtol=7 reltol=2e-3 klu"
MAX_STEP_PS = 20


def deck(corner, code, schedule, options=OPTIONS, max_step_ps=10, override_steps=(), start=None):
    return Deck(
        title=f"closed loop at {corner.name}, {1e6 / schedule.period_ps:.0f} MHz",
        corner=corner,
        body=body(corner, code, schedule, override_steps, start),
        control=control(schedule, max_step_ps),
        hierarchy=["delay_copy", "dll_analog"],
        options=options,
        links={IMAGE_LINK: VVP},
    )


def image_problem(workdir):
    """Why the co-simulator of a loop deck run in workdir would not start, else None."""
    Path(workdir).mkdir(parents=True, exist_ok=True)
    place_link(workdir, IMAGE_LINK, VVP)
    return cosim_problem(COSIM_MODEL, workdir)
