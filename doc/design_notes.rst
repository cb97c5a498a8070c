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

1.2 Delay line
==============

**Coarse step over the limit with nand2_1.** A stage of two sg13g2_nand2_1
stepped 121 ps at ss in a chain run and 129 to 132 ps from the cell tables,
over the specification's 115 ps. The return path now uses sg13g2_nand2_2 on
its faster pin (A), which gives 97.0 to 99.4 ps at ss and 51.3 to 52.7 ps at ff
(line bench, schematic).

**Fine unit with its gate on the node.** The first unit put the capacitor's
gate on the loaded node and the switch on its channel side. The rise and fall
delays then drifted apart from 8 to 46 ps over 20 units at tt. The unit is now
an NMOS switch into a capacitor whose gate sits at VDD, so the channel stays
inverted over the range the switch passes.

**Memory of the unit nodes.** With 0.4 ns input pulses the delay at fine 20 at
ss moved by up to 93 ps against 1.0 ns pulses, because the unit nodes had not
settled. The line bench now uses pulses of half a 533 MHz period.

**Receiver drive and the code-0 delay.** When ck_rx took a stronger output
PMOS, the ss code-0 falling delay rose from 408 to 427 ps, close to the
specification's 429 ps. The fine line's output NMOS went to 3.9 µm and the MID
units to 0.73 of an IN unit, which gave 417.5 ps. ck_rx's output NMOS was then
matched to 3.9 µm, so every copy input sees the same driver.

**bus_load as one wide finger.** Written as one ng=16 device, bus_load put the
bus edge 2 to 4.6 ps early against a real entry bus. Sixteen single-finger
kit devices (m=16 on the kit device) land within 0.4 to 0.7 ps.

**Trim bit order.** The first tt run of the line bench had TRIM0 and TRIM1
swapped, so a trim key of 01 set TRIM1. The ratios over the four settings were
not monotonic, which showed it. A trim key now reads TRIM1 then TRIM0, as the
logic's trim value does, and a test covers the order.

**Include order.** A deck that includes a cell and then a variant of the same
subcircuit keeps the first definition in ngspice, so variant runs were
silently the same circuit. Variants now take their own subcircuit names.

**Falling strobe edge uncalibrated.** The first cut paired the entry NAND2
with a tied NAND2, so a copy kept the edge, and the master calibrated rising
transits only. The copy's rise and fall delays differed by up to 15 ps at ss,
and the falling strobe edge of the transistor loop missed the quarter error at
ss (24.5 ps against 20 ps). The tied NAND2 is gone, so every copy inverts and
the master carries one rising and one falling transit. out_buf has three
stages, so DQS_DLY keeps the polarity of DQS. The ss code-0 delay fell from
419.4 to 380.2 ps (line bench, ss, schematic). The line bench quarter error,
worse strobe edge, is 2.4 ps at tt, 2.9 ps at ss and 3.9 ps at ff (line
bench, schematic).

**Unpaired entry NAND2.** Without the tied NAND2 a rising copy input crosses
two NMOS stacks (entry NAND2 and XB0) and a falling one crosses one. With the
first-cut fine pair the copy's rising-input delay was 8.5 to 11.4 ps longer
than its falling-input delay at code 0 (one-copy line bench transient at 16
codes, trim 10, tt, ss and ff, schematic). XN1 went from 1.5 to 1.37 µm, so
MID falls later on the falling input. Every 0.1 µm of XN1 moves the
difference by about 7 ps at ss and 3.5 ps at ff, so one width cannot centre
every corner. At 1.33 µm the difference reached −10.0 ps at ss (trim 11), and
at 1.37 µm it lies between −6.0 and +7.9 ps over every code, trim and corner
(line bench, tt, ss and ff, schematic). The ff figure, at fine 20 of trim 00,
leaves 0.1 ps to the 8 ps of the own row copy_rise_fall.

**Uneven fine steps.** A unit with an NMOS switch loads mainly the rising edge
of its own node, so with whole units alternating between IN and MID the
rising-edge steps alternated between about 10.6 and 1.5 ps at ss (7.9 and 1.1
ps at tt), and the DNL was 0.79 to 0.81 LSB. Each FINE line now switches half
a unit on IN and half on MID. The largest fine step at the kept trim is
6.3 ps at ss, and the DNL 0.09 to 0.10 LSB at every corner (line bench,
schematic). The split costs 80 transistors a copy (164 in the fine line
against 84).

**MID share of a split unit.** With the MID half at 0.73 of the IN half, the
ratio of the alternating units, the copy's rise-fall difference grew from 9.8
ps at fine 0 to 27.2 ps at fine 20 (ss, trim 10, one-copy transient), because
load on MID skews the two edges through the slow MID edge into the wide output
pair. MID halves of 1.0 and 1.3 (with XN1 at 1.2 and 1.1 µm and smaller
units) made the growth 23 and 30 ps. At 0.40 the difference moves by no more
than 6.9 ps over the fine codes of one trim at any corner, but it falls
with load at ss and rises with load at ff, so no MID share flattens every
corner.

**Fine range of the split units.** Split units with the first-cut capacitor
area gave a fine range of 1.27 coarse steps at trim 10 (ss, one-copy
transient). The capacitor area per FINE line is now two thirds of the first
cut. With TRIM1 devices twice the length of the TRIM0 devices, the trims then
stood at 0.973, 1.076, 1.217 and 1.316 coarse steps at ff, so trims 01 and 10
were 13.1 % apart, over the 13 % that the trim search allows (line bench, ff,
schematic). The TRIM1 devices are now 0.36 µm long on IN and 0.2 µm on MID,
which gives 0.888, 0.966, 1.047 and 1.12 at ss and 0.973, 1.076, 1.178
and 1.277 at ff (line bench, schematic).

**Operating point of the quarter deck at ff.** With three copies in one deck
the ff operating point failed in gmin and source stepping, and the line bench
stopped. A node set on the idle levels of the copy pins lets it converge.

**Restoring the IN unit nodes.** The first edge after a long idle was late
by 1.44, 1.57 and 1.31 fine steps at tt, ss and ff (rollover bench, row
slave_idle_first_edge, schematic), because the IN unit nodes creep from
VDD − Vth to VDD while copy S idles. A minimum PMOS from VDD to each IN node
with its gate on MID (XRI) holds the node at VDD whenever IN is high. Alone,
it brought the idle figure to 0.032 steps at ss, but it acts as a keeper on
IN through the switch until MID rises. The rising-input fine step then grew
from 5.1 to 5.8 ps to between 7.4 and 13.9 ps, and the copy's rise-fall
difference reached 107 ps at fine 20 (line bench, ss, trim 00, schematic).
A PMOS from VDD to each MID node with its gate on IN (XRM) pulls MID up as
soon as IN starts to fall and ends that fight early. The MID nodes pass 0
fully and copy S idles with MID low, so XRM is not needed against the idle.
With both at minimum size the rise-fall difference still grew from 1.4 to
14.0 ps over the fine codes at ss (trim 00) and reached 10.0 ps at ff. A
longer XRI loads MID and made it worse (16.6 ps at 0.25 µm, 22.2 ps at 0.4
µm, ss, trim 00). XRM at 0.3 µm flattens trim 00 at ss (4.5 to −0.7 ps),
but the difference falls to −14.1 ps at trim 11 and rises to 11.7 ps at ff
(trim 00). The fixed gate load of the 40 devices on IN and MID also raised
the ss code-0 delay from 380.2 to 423.6 ps, which leaves the 533 MHz lock
7.96 steps from code 0 against 14.55 before (line bench, ss, schematic). With
that circuit the idle row read 0.065 and 0.034 steps at ss and ff, but the
rollover delay row missed at 1.17 and 1.20 steps (rollover bench, schematic).
The restore is therefore not kept, and the unit needs a restore that neither
fights IN nor loads IN and MID at every code.

1.3 Receivers and detector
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

1.4 Logic and co-simulation
===========================

**Reset test with no reset edge.** The first reset run counted 131 unknown
output bits, because ``rst_n`` declared with an initial value of 0 gives no
falling edge. The testbench now drives ``rst_n`` from x to 0 at 0.5 ns.

**Smoke deck passing on a failed measure.** A ``.meas`` that finds nothing
keeps its old value, so the first d_cosim smoke deck passed with one measure
missing. Every result now starts at -1 and is range-checked.

**Time step under XSPICE.** Any XSPICE device makes ngspice lower ``trtol`` to
1, which adds time points. The closed-loop deck sets ``xtrtol=7``.

**Smoke deck reading the reset code late.** The d_cosim smoke deck read the
reset code at 100 ns and took the fall of ``sel_a0`` after 100 ns, which
relied on the sequencer waiting at the reset code. With acquisition running
from reset, the second coarse trial moved copy A to coarse 1 at 90 ns and the
deck failed. It now reads the reset code at 80 ns, inside the first trial, and
takes the fall of ``sel_a0`` from 85 ns.

**Enum assigned from a conditional.** Icarus 13 refused an enum variable
assigned from a conditional expression without a cast. The side of a trim
reading is a two-bit code with named constants instead.

**Latches on block-local variables.** Verilator's lint found latches on two
variables declared inside a case item of the sequencer's ``always_comb``.
They are continuous assignments now.

**Slave code taken before the freeze.** The first run of the logic bench case
freeze_slave_across_restart failed because the bench took the slave code
before the CONTROL write, and the slave may still move at the edge that takes
the write. The bench now takes the code at that edge.

**Master of a rising and a falling transit.** With inverting copies the model's
master is copy A's rising delay plus copy B's falling delay. On the typical
test table the 500 MHz dither moved from positions 44 and 45 to 43 and 44,
and the unit test that expected the old pair was corrected.

**Trim readings between two integers.** The reading R = h - a - x is the
floor or the ceiling of the true R, depending on the fraction of the lock sum
h*. A setting with R of 17.5 therefore reads 17 at half of the lock
positions and 18 at the other half (upward: 17 when the fraction of h* is
0.5 or more; downward: when it is below 0.5). A part whose only setting near
16 has R between 17 and 18 or between 14 and 15 can raise trim_fail.
Settings spaced at most 13 % apart put one setting at R from 15 to 17
whenever the four settings bracket 16, and such a setting always reads 15 to
17. The logic bench runs
the review's cases at lock positions where the 2f search misread them.

**Case tables tied to the hand-written table.** Three logic bench cases
first built their situation from the hand-written typical table (80 ps coarse
step). On the line bench's tt table (about 71 ps) fine_search_ends_at_top put
T/2 above coarse 5, and lock_at_coarse_zero locked at coarse 1, so neither
case ran what it names. A second form of fine_search_ends_at_top (R of 21 on
trim 01) left no setting within 15 to 17, so the sweep tried trim 00 as the
rules require and the case failed on its own premise. Each case now derives
its period or scaling from the table and asserts the premise: a lock past fine
19 at coarse 4 with trim 11 at R from 15 to 17, and a lock at coarse 0 that
the trim measures upward.

**Two trims in the model bench.** The block runs of the model bench measure
trims 01 and 10 only, while the trim walk tries 00 whenever trim 01 reads 16
or less. The model bench now measures the missing trims on the line bench
before the lock from reset and the cold start.

**Lock from reset.** The sequencer spends two update cycles a trial, and
the trim walk usually measures two settings of eleven trials each. The table
below gives the model's lock from reset (detector offset 0, from the release
of reset to lock) on the line bench's tables, against the plan's 92 update
cycles (1.8 µs) at 400 MHz.

.. list-table::
   :header-rows: 1

   * - Table
     - 400 MHz (update cycles, µs)
     - Kept trim
     - 533 MHz cold start (update cycles)
     - Kept trim
   * - tt
     - 88, 1.76
     - 01
     - 84
     - 01
   * - ss
     - 84, 1.68
     - 01
     - 78 (lock at coarse 0)
     - 01
   * - ff
     - 90, 1.80
     - 00
     - 88
     - 00

1.5 Closed loop
===============

**Supply node named vdd.** With a top-level node named vdd, ngspice passed the
parameter vdd into dll_analog in its place, and the first loop deck stopped on
an unknown subcircuit. The supply node of the loop deck is vdd_core.

**No reset from an initial low level.** dll_ctrl resets on the falling edge of
rst_n, and a bridge that starts low gives none, so the first loop deck ran
with every code at zero. rst_n now starts high and falls at 0.3 ns.

**Loop walking past the model's lock code.** The first whole transistor run at
tt (29 update cycles, 10 ps maximum step) kept moving the master down past the
model's lock code. The copy table it was fitted to had been measured with the
trim bits swapped, so the loop ran a larger fine step than the model. The run
gave no lock, and its figures are not used. The trim order was mended in the
line bench (section 1.2).

**Run length against the lock rule.** Started five moves from its dither pair,
the loop makes its last move in one direction at update cycle 15, and lock is
asserted eight cycles later, at 23 (model, tt). The loop bench starts four
moves from the lower code of the dither pair, where lock is due at cycle 20,
and runs 33 update cycles with about six of them taken by reset and the
register writes.

**Copy loads not equal.** In the first whole sign-off run (30 update cycles,
schematic) the master A+B at tt read 4.4 ps longer than twice the line
bench's copy delay at the same code, and the loop settled one master fine step
below the model's lock code at tt and two at ss and ff. Copy B carried bbpd's
MO pin and copy S carried out_buf's equal input, on top of the entry-bus load,
while copy A and the line bench's copy carried the entry bus alone. A copy of
the pin now sits on copy A's output and on every copy input and output in the
line and rollover benches, so the three copies and the bench copy see one load.
Because the rising-edge fine steps alternate between about 2 and 16 ps, a
master difference of a few picoseconds still moves the dither pair by a code,
which is what the model agreement row is sensitive to.

**Quarter error counted from the lock flag.** The same run at tt asserted lock
at update cycle 23 from the start code, after the last read burst, so the loop
bench found no strobe edge to measure and gave no figure. The strobe edges are
now taken from the update cycle at which the master code has settled, and the
run is 33 update cycles long, so bursts fall after lock too.

**CPU time.** The first whole run took 47.8 CPU minutes for 232 CK cycles at
202 time points a cycle with a 10 ps maximum step (tt, run by hand). A 15 ps
step moved the master delay at code 0 by 1.7 ps in 588 ps and cut the points
by 30 %, so the loop bench uses 15 ps. In the first sign-off run the loop took
30.4 CPU minutes at ss and 31.5 at ff for 240 CK cycles at 140 points a cycle.
That is over the 30 minutes after which the specification's two-run form may
serve, and the two-run form is not built, so the transistor loop runs whole at
every corner. The figures of the last run are in the table of results.

**Singular matrix under KLU.** With ``.option klu`` the operating point of the
loop deck prints a singular matrix at a flop's clock node and at one fine
switch, then completes dynamic gmin stepping, and the transient runs on. The
log filter of the benches treated the phrase as fatal. A singular matrix now
fails a run only when gmin or source stepping failed after it, or when no
analysis wrote data rows after the stepping, and the unit tests hold both
cases.

**Master delay from the copy rows.** The model's master delay was the sum of
two copy delays from the line bench, which runs one copy at a 10 ps step. The
loop runs copies A and B in series with their own pins and loads at a 15 ps
step. The loop bench now measures the master on that path (rx_ck's output
stage, copy A with its pin, copy B with the entry bus and bbpd's MO pin), at
the loop deck's options and step and at the model's lock code ± 4, with both
copies at one code. The result is stored under ``master`` in the copy table
and corrects the model's sum. On the first-cut copies at tt the correction was
10 to 19 ps, and the model's lock moved from position 40 to 39 (loop bench
by hand, schematic).

**Lock code from the whole deck.** A fit of copies A and B leaves out the
receivers and the CK# path into the detector. Before the long run, a short run
of the whole loop deck holds the master by override at the fit's lock ± 2, one
code an update cycle, and reads pd_late over the last four CK cycles of each.
The lowest code that reads late is the transistors' lock. The model's
detector offset is moved only if the model's lock differs from it, and both
start three codes above it, four moves from the lower code of the dither pair.
At tt on the first-cut copies the probe read late from position 39, as the fit
did, and the transistor loop and the model both settled in 9 update cycles
from position 42 (loop bench by hand, schematic).

**Run length and CPU time.** Read bursts now start at update cycles 13, 17
and 20, inside the settling and the lock count, and the strobe reads without a
break from cycle 23 to the end, so 27 update cycles serve in place of 33. With
KLU, the first-cut loop deck at tt took 27.7 CPU minutes for 216 CK cycles at
141 points a cycle, the probe 11.0 and the master-path fit 5.3 (13 codes of 5
cycles, since cut to 9 codes of 4), about 41 minutes in all with the shorter
fit (loop bench by hand, schematic). A 25 ps step cut the loop run to 20.1
minutes at 92 points a cycle, but it lengthened the master by 8 ps and raised
the quarter error from 6.7 to 10.0 ps, so the step stays at 15 ps. The loop
run alone is near 30 minutes, and the probe, which the two-run form would
also need to start one code off lock, costs another 11, so neither form comes
under 30 CPU minutes a corner with the probe counted. The single run is kept at
every corner.

**Power at an unstated activity.** ``loop.analog_power_mw`` averaged the last
40 % of the run, which held some reads and some idle time. It is now averaged
over whole CK cycles of the unbroken read at the end of the run (29 cycles,
the strobe toggling every half period with dqs_en open), the strobe's worst
case. The first-cut copies drew 1.65 mW at tt (loop bench by hand, schematic).

**Time step around a burst after a long idle.** The rollover bench's burst
after 3 µs of idle runs with a 1 ns step ceiling and a pacing source that
places breakpoints around the bursts. Breakpoints every 10 ps held the step
near 1.6 ps, because ngspice cuts the step to a tenth of the breakpoint
spacing, and the run took several minutes. A 25 ps spacing holds the step
under 10 ps, as in the line bench.

**First strobe edge after a long idle.** While the strobe gate is closed,
copy S's input sits low and its fine line's IN node high. The unit nodes
behind the NMOS switches then creep from VDD − Vth toward VDD, and the first
falling IN edge of the next burst has more charge to move. At fine 4 the first
edge after 3 µs of idle was 2.3 ps late, well inside a fine step, but at fine
19 the first rising-input delay after 3 µs was 18 ps longer than the later
edges of the burst (583.6 against 565.6 ps), and 23.6 ps longer from the
operating point, which stands for an idle of any length. The falling input
edge moved by less than 0.3 ps (rollover bench by hand at tt, inverting
copies with split units before the TRIM1 change, schematic). The idle bursts
of the rollover bench therefore run at fine 19, and the row takes the worse of
the burst after 3 µs and the burst from the operating point. The same effect
shows in the line bench, which measures each code after about 1 ns of idle: at
coarse 3 its rising delay rose by 16 ps a step from fine 17 to 19. The fix
belongs in the fine unit, which must hold its node at one level whether the
copy runs or idles.

**Loop after the review.** With inverting copies, split units, the master-path
fit and the probe, the sign-off loop bench (``signoff sim`` at tt, ss and ff,
27 update cycles, schematic) locked at every corner. The probe's lock equalled
the fit's (positions 45, 15 and 83), and model and transistors both settled in
9 update cycles (0 %, against 40 % at ff before). The quarter error was 6.0,
12.0 and 4.0 ps at tt, ss and ff (24.5 ps at ss before), the wander 7.7, 16.4
and 0.7 ps, and the power in continuous reads 1.62, 1.31 and 2.06 mW. The
worst quarter error and wander come from the first rising strobe edge of each
burst, which at ss was 10 to 12 ps late against 4.3 ps early for the later
edges, after gaps of only two to three update cycles. That is the effect of
the note above. CPU time was 45.2, 44.3 and 46.8 minutes, of which the fit
took 3.4 to 3.8 and the probe 9.9 to 10.6, at 141 points a CK cycle.

**Idle row missed.** The sign-off rollover bench (``signoff sim`` at tt, ss
and ff, schematic) puts the first edge after idle at 1.44, 1.57 and 1.31 fine
steps from the operating point and 1.10, 1.23 and 1.07 steps after 3 µs,
against a limit of one step. The step is the line bench's rising step at fine
19, which the same effect stretches (16.4 ps at tt against 4.7 ps for the
falling edge), so the error counted in falling steps is near five. The runt
and rollover delay rows are met (0 pulses, 0.16 to 0.21 steps). The first
idle deck at tt stopped on repeated time points, because six digits in its
data file round the times after 3 µs to a picosecond; it now writes twelve,
and the three corners were run again with the same figures.

1.6 Crossed corners
===================

Each block's shortest bench was run once at four crossed corners with
``make crossings`` (``signoff sim`` of benches/crossings/crossings.toml,
schematic, the circuits of this version): ss at −40 °C and 1.14 V with slow
passives (ss_cold), ff at 105 °C and 1.14 V with fast passives (ff_hot_low),
ss at 105 °C and 1.14 V with fast passives (ss_fast_passives), and ff at
−40 °C and 1.26 V with slow passives (ff_slow_passives). The figures are in
doc/crossings_figures.rst, which the target writes. They were read against the
specification's rows and the own rows as listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 22 64

   * - Bench
     - Corner
     - Reading
   * - line
     - ff_hot_low
     - The copy's rise-fall difference is 16.85 ps against the own row's
       8 ps. The fine pair's XN1 was centred at 1.37 µm on the three sign-off
       corners, where the difference spans 5.2 to 7.9 ps, and the cause at this
       corner was not analysed further. Every other line figure holds (code 0 251.3 ps,
       coarse step 65.2 to 66.7 ps, ratio 1.043, quarter error 8.79 ps).
   * - line
     - ff_slow_passives
     - The rise-fall difference is 8.01 ps, 0.01 ps over the own row. Every
       other line figure holds.
   * - line
     - ss_fast_passives
     - Every figure holds (code 0 372.0 ps, coarse step 96.1 to 98.5 ps, ratio
       0.958, rise-fall 6.15 ps, 533 MHz lock 15.97 steps above code 0).
   * - line
     - ss_cold
     - The run stopped at its 45-minute limit while the machine carried the
       sign-off run and other benches, so this corner has no line figure. The
       limit of the crossing bench was raised to 90 minutes, and a second run
       of this corner was stopped unfinished to free the machine for the
       sign-off run, so the case stands in signoff/pending.
   * - ck_rx, div8, out_buf, bbpd
     - all four
     - Every figure holds: receiver skew 0.97 to 1.73 ps, division by 8 with
       a duty of 49.8 to 49.9 %, four right detector decisions with the flip at
       −4.37 to −1.27 ps.

The copy's rise-fall difference at the fast crossings stands in
signoff/pending as the crossing case of the own row copy_rise_fall, because
one XN1 width cannot centre it at every corner (section 1.2).

**Bench time limits under load.** In a whole sign-off run on a clean clone
that shared the machine with the crossings and a circuit trial (a load of
about 15 on 8 cores), the line bench at tt and ff and the model bench at tt
and ss stopped at their 45 and 40-minute limits. The model bench now measures
all four trims, and the line bench runs its decks one after another under
signoff. Their limits were raised to 90 and 80 minutes, and the sign-off run
was started again on an otherwise idle machine.

1.7 Match bench
===============

The match bench holds copy S against the master at the code that the loop
keeps at 400 MHz. Copies A and B in series and copy S are delay_copy
instances in one deck. Each input is a receiver output stage fed through a
kit resistor, as in the line bench. Copy A drives the entry bus of copy B and
a copy of the detector pin, copy B drives a dummy entry bus and bbpd held in
precharge, and copy S drives a dummy entry bus and out_buf into 200 fF. The
figure ``match.slave_minus_master_ps`` is the slave delay less half the
master delay, taken on the strobe edge where it is larger, with its sign.
The master delay is copy A rising plus copy B falling, the edge that the
detector holds to half a period.

The bench finds the code in two decks. One copy first runs coarse codes 9 and
1 at fine 0 and fine 16 at every trim. The trim is the one whose 16 fine steps
come nearest one coarse step, and the code is the one whose predicted copy
delay comes nearest 625 ps with the fine code between 2 and 17. The three
copies then run that fine code and its two neighbours for two 400 MHz cycles
each, and the second cycle is measured. The figure is taken at the code whose
master delay is nearest 1250 ps. When 1250 ps lies more than half a step
beyond the three codes, the three copies run again around the code that their
master delays point to, and the bench fails after three such runs. With
samples = 30, signoff runs every deck of a sample with the PDK's mismatch
sections and one seed, so each sample finds its own lock code.

**Step ceiling.** A three-copy run with a 50 ps step ceiling put the master
70 ps late at the same code and scattered single cycles by 2 ps, against a
10 ps ceiling (tt, code 4/16, trim 01, schematic). The bench keeps the 10 ps
ceiling of the line bench. With KLU in place of the default solver, the first
4 ns of the line bench's three-copy deck took 23.7 s of CPU against 129 s, so
both decks use KLU.

**First edges after a code change.** In the search deck the rising edge of
the first pulse after a fine or trim change came out 1.3 to 8.5 ps late (tt,
schematic), while a coarse change moved it by 0.3 ps at most. Each fine code
of the search therefore gets a second pulse, and only that one is measured.
In the three-copy deck the first cycle after a fine change was 0.55 ps off
and later cycles agreed within 0.01 ps. A change 0.5 ns before the next CK
edge moved the last slave falling edge of the code before by 0.16 ps, so the
code changes 0.3 ns before the edge.

**Lock past the searched codes.** In the first 30-sample run (``signoff sim``
of the match bench, tt, schematic) 4 samples stopped, because 1250 ps lay 5.9
to 11.8 ps past the last of the three codes. The search copy carries its own
mismatch, so the code it predicts can miss the master's lock by two or three
fine steps. The three copies now run again around the code that their master
delays point to. The 26 samples that ran gave a mean of −3.0 ps and a sigma of
7.9 ps.

The figures of the match bench are listed below. Every one is a schematic
figure at tt, with the fine line as schematic, since it was not yet swapped
for its extraction in this worktree.

.. list-table::
   :header-rows: 1
   :widths: 46 30 24

   * - Run
     - Figure
     - Value
   * - ``benches/match.py --corner tt``, no mismatch
     - slave less half the master, rise / fall
     - −2.21 / −0.06 ps
   * - same run
     - lock code, master delay
     - 4/16, trim 01, 1249.2 ps
   * - ``signoff sim``, 30 samples with mismatch
     - mean, sigma
     - −2.52 / 7.61 ps
   * - same run
     - mean ± 3 sigma, against ±25 ps
     - −25.34 to 20.30 ps, missed
   * - same run
     - CPU time a sample
     - 1.9 to 2.6 minutes

The nominal figure is the systematic part of the quarter error at the 400 MHz
lock code, with copy S into out_buf and copy B into bbpd. The 30-sample run
misses the specification's row slave_mismatch by 0.34 ps on its low side.
Four samples needed a second three-copy run, and two of them kept trim 00
in place of 01. The rising and falling strobe edges alone have a sigma of
5.87 and 6.13 ps. The CPU time is 1.9 minutes a sample on a lightly loaded
machine (two samples) and 2.6 minutes in the 30-sample run with the machine
shared.

Runs with mismatch in one block alone (``benches/match_blocks.py``, seeds 1
and 2 at code 4/16, trim 01, tt, schematic) reproduce samples 1 and 2 with
every block on (−6.78 and 2.20 ps). Against −2.21 ps without mismatch, the
coarse line with its kit cells gave −5.37 and 5.30 ps, the fine line 4.16 and
−2.29 ps, and the receivers and the loads moved each edge by 0.6 ps at most. In seed 1 the
blocks do not add up on the falling edge (−1.0 ps against −6.7 ps with every
block on), so two seeds only show that both lines count and the receivers and
loads do not.
