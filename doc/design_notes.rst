.. ----------------------------------------------------------------------------
.. design_notes.rst    design failures met, with cause and fix
.. ----------------------------------------------------------------------------

=================
1 Design notes
=================

Each note is a failure met while the blocks and benches were built, with its
cause and the fix taken. Figures name the run that gave them. All of them are
schematic figures, because no block is drawn yet.

1.1 Device sweeps
=================

**Singular matrix at ss.** The kit-cell delay decks stopped in gmin stepping
at ss with a singular matrix on a driver node. ngspice recovered, but the bench
support treats that message as fatal. A ``.nodeset`` of the logic levels fixed
it. Other decks with kit-cell chains can meet the same trap at ss.

**Stale operating-point vectors.** With two ``dc`` analyses in one deck the
``@`` device vectors of the first sweep printed stale values. Each sweep now
runs alone in its deck and is checked against the slope of its own drain
current.

**Intrinsic gate capacitance only.** PSP's ``cgg`` leaves out the overlap terms
``cgsol`` and ``cgdol``, about 0.6 fF/µm each at L = 0.13 µm. The gm/ID tables
give the sum, which matched an AC gate-admittance check within 0.1 %.

**Coarse step over the limit with nand2_1.** From the kit-cell delay tables
(make sweeps, schematic), one rising and one falling nand2_1 stage driving a
nand2_1 input with 0.5 fF of wire is 129 ps at ss, over the specification's
115 ps. The plan's budget had assumed 100 to 112 ps.

1.2 Receivers and detector
==========================

**Slow Bazes bias.** Taking the tail bias of ck_rx from one branch of the
input pair let the bias swing from 0.36 to 0.8 V on every edge, and the
amplifier output crossed mid-rail 118 ps after the input (ck_rx bench, tt,
schematic). A replica branch whose inputs are split equally between INP and
INN now holds the bias at the common-mode trip point, which gives 66 ps.

**Latch hysteresis in bbpd.** NAND2 latch gates on the comparator outputs
loaded them by the stored decision, so the flip point moved by +2.1 ps on an
upward sweep and −1.9 ps on a downward one (bbpd bench, tt, schematic).
Inverter buffers ahead of a NOR2 latch brought the hysteresis to 0.01 ps.

**Edge-rate offset of the detector.** MO leaves a fine line with a slower edge
than CK# leaves rx_ckb (49 ps against 36 ps, 20 to 80 %, tt). Fed straight to
the comparator this gave −6.8 to −8.3 ps of offset, and the −5 ps case was
decided wrong at tt. Moving the comparator clock by ±25 ps changed the flip by
about 1 ps only, so the cause is the edge shape and not the clock timing. An
input inverter on each of MO and CK# with its trip at 0.51 V brought the
offset to −1.8 to −3.8 ps at fine code 10 (bbpd bench, tt, ss and ff,
schematic). At ss and fine code 19 it is still −5.5 ps, close to the 6 ps bar
of the design review.

**div8 clocked on the wrong edge.** dll_analog drives div8 from rx_ck's EARLY
node, which is CK inverted, so a divider built for CK would have clocked on
CK# and put clk_upd edges on top of pd_late changes. div8 now has one inv_1 at
its input, so its four-flop Johnson counter clocks on CK rising, and bbpd puts
pd_late out on CK# rising, half a cycle away from the clk_upd edges.

1.3 Logic and co-simulation
===========================

**Reset test with no reset edge.** The first reset run counted 131 unknown
output bits, because ``rst_n`` declared with an initial value of 0 gives no
falling edge. The testbench now drives ``rst_n`` from x to 0 at 0.5 ns.

**Smoke deck passing on a failed measure.** A ``.meas`` that finds nothing
keeps its old value, so the first d_cosim smoke deck passed with one measure
missing. Every result now starts at -1 and is range-checked.

**Time step under XSPICE.** Any XSPICE device makes ngspice lower ``trtol`` to
1, which adds time points. The closed-loop deck sets ``xtrtol=7``.
