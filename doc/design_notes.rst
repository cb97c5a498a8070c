.. ----------------------------------------------------------------------------
.. design_notes.rst    design failures met, with cause and fix
.. ----------------------------------------------------------------------------

=================
1 Design notes
=================

Each note is a failure met while the blocks and benches were built, with its
cause and the fix taken. Figures name the run that gave them. Sections 1.1 to
1.5 give schematic figures, and section 1.6 the crossed corners on the
schematic and on the extracted line. Section 1.7 covers the drawn fine line,
whose figures come from its extracted layout, section 1.8 the fine bench on
the schematic and on the extracted line, section 1.9 the copies on the
extracted line, section 1.10 the match bench, section 1.11 the routed logic,
section 1.12 the jitter estimate, section 1.13 the supply ripple, section
1.14 the time of the whole sign-off run, section 1.15 the receiver wake and
the gated logic, section 1.16 the loop start, section 1.17 the CPU cuts,
section 1.18 the schematic trial of a transmission-gate IN half, section 1.19
its drawn line, section 1.20 the time step of the loop deck, section 1.21
the bias of the clock receivers and the power of each block, section 1.22 the
byte lanes, section 1.23 a lane's power, section 1.24 the routed logic
with four lanes and section 1.25 the strobe receiver's wake inside a read
preamble.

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

**Clone in a folder with a capital.** ngspice lowercases the deck, and the
d_cosim ``sim_args`` path with it. In a clone whose path had a capital, vvp
could not open the image, ngspice only warned of mismatched co-simulator input
counts, and the loop deck ran its whole transient with every logic output low.
The loop deck now names the image through an all-lowercase link in its run
folder, and the smoke deck names it relative to the repository root. The loop
bench checks the image as ngspice will open it before its block runs, and
stops ngspice at the first co-simulator failure in its output.

**Clone in a folder with a space.** An unquoted ``.include`` path ends at its
first space, so every deck of a clone in such a folder stopped. Include lines
are now quoted. ngspice keeps the quotes of a quoted ``wrdata`` name as part of
it, so every table is named relative to the run folder, and the block decks
quote the path of their CPU script. A ``.lib`` path cannot hold a space, quoted
or not, so the kit itself must sit in a folder without one.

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
before the lock from reset and the cold start. It now measures a trim only
when the model run reaches it (section 1.14).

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
from position 42 (loop bench by hand, schematic). The probe now holds two
codes in the first update cycles of the loop deck itself (section 1.14).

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
every corner. Section 1.14 gives its present form, 22 tracking update cycles at
a 20 ps step ceiling.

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

**DQS_DLY load in the loop deck.** The loop deck loaded DQS_DLY with a
cap_cmim of 11.5 × 16 µm, about 280 fF, while the out_buf bench and the
specification's pad-predriver load use 11.5 × 11.5 µm, about 200 fF. The
loop deck now uses the same 11.5 × 11.5 µm device. The loop figures before
this change, the analog power among them, were taken with the heavier load.

**Half-written .spiceinit.** After the model and loop benches began to run
their block simulations side by side, the model bench at ss in a whole
sign-off run stopped with "Unknown model type psp103va": two decks started in
one folder, and one ngspice read the kit's .spiceinit while the other thread
was still copying it, so no device models were loaded. The file is now written
under another name and renamed into place, and left alone when it is already
whole.

1.6 Crossed corners
===================

Each block's shortest bench was run once at four crossed corners with
``make crossings`` (``signoff sim`` of benches/crossings/crossings.toml,
schematic, the circuits of this version): ss at −40 °C and 1.14 V with slow
passives (ss_cold), ff at 105 °C and 1.14 V with fast passives (ff_hot_low),
ss at 105 °C and 1.14 V with fast passives (ss_fast_passives), and ff at
−40 °C and 1.26 V with slow passives (ff_slow_passives). The figures are in
"Block bench figures at the crossed corners", which the target writes. They were read against the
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
       sign-off run. The corner's line figures come from the extracted
       line's runs below.
   * - ck_rx, div8, out_buf, bbpd
     - all four
     - Every figure holds: receiver skew 0.97 to 1.73 ps, division by 8 with
       a duty of 49.8 to 49.9 %, four right detector decisions with the flip at
       −4.37 to −1.27 ps.

The copy's rise-fall difference at the crossed corners stands in
signoff/pending as the crossing case of the own row copy_rise_fall, because
one fine pair cannot centre it at every corner (section 1.2, and the
extracted line below).

**Line bench on the extracted fine line.** After the fine line was drawn, the
crossing configuration gained the fine line's layout key, so its line bench
simulates the extraction in every copy, as the sign-off configuration does. At
ss_cold the operating point of the decks with the upper trim bit set did not
converge (gmin and source stepping failed, run of 11:06 UTC on 2026-12-21), so
the crossing configuration now sets a 1 pS shunt on every node
(``rshunt=1e12``). At ff_hot_low, which converged either way, the shunt moved
no figure by more than 0.01 ps or 0.01 LSB.

The figures below come from the layout kept in section 1.9 (lighter MID unit
nodes, XN1 at 1.34 µm), extracted, with the shunt set (``signoff sim
benches/crossings/crossings.toml line --corner
ss_cold,ff_hot_low,ss_fast_passives,ff_slow_passives -j 2``). The earlier
layout (XN1 at 1.37 µm, heavier MID unit nodes) had given a rise-fall
difference of 6.17, 19.86, 4.81 and 9.31 ps at the same four corners.

.. list-table::
   :header-rows: 1
   :widths: 20 14 14 14 14 12 12

   * - Corner
     - Code 0 (ps)
     - Range ratio
     - Rise-fall (ps)
     - Quarter error (ps)
     - Fine step (ps)
     - 533 MHz lock (steps)
   * - ss_cold
     - 376.3
     - 0.961
     - 8.56
     - 4.46
     - 6.20
     - 15.31
   * - ff_hot_low
     - 255.5
     - 1.078
     - 17.06
     - 8.79
     - 5.01
     - 52.66
   * - ss_fast_passives
     - 383.9
     - 1.023
     - 7.99
     - 4.00
     - 6.78
     - 13.91
   * - ff_slow_passives
     - 201.5
     - 0.969
     - 7.28
     - 3.72
     - 3.56
     - 81.77

Every row other than the copy's rise-fall difference holds at the four
corners. The difference misses the own row's 8 ps at ff_hot_low by 9.06 ps,
with the rising-input delay the later one at every code and trim (7.44 to
17.06 ps). It now also misses at ss_cold by 0.56 ps, with the falling-input
delay the later one (−8.56 to −0.15 ps). There the difference falls by about
0.6 ps with every coarse stage, to −8.55 ps at coarse 14 and fine 0. The kept
layout's XN1 is 0.03 µm narrower than the earlier one's, which moves every
code down (by 0.8 to 0.9 ps per 0.01 µm at ss, section 1.9). ss_fast_passives
holds with 0.01 ps to spare (−7.99 to 0.63 ps) and ff_slow_passives with 0.72
ps (2.85 to 7.28 ps).

**Cause of the difference at ff_hot_low.** At ff_hot_low the difference is
10.2 ps at code 0 at every trim, falls to 7.4 ps at coarse 14 and rises over
the fine codes, to 16.73 ps at fine 20 and 17.06 ps at the top code, both at
trim 00. Over the fine codes of trim 00 the rising-input step grows from 3.80
to 5.01 ps while the falling-input step stays between 3.93 and 4.32 ps. A
probe deck splits the delay at code 0 into its stages as listed below. It is
the line bench's one-copy deck with tap, MID and OUT saved, run by hand on the
extraction of the run above, and it reproduces the bench's code-0 delays.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Stage at code 0
     - ss, rise / fall (ps)
     - ff_hot_low, rise / fall (ps)
     - Difference ss / ff_hot_low (ps)
   * - Coarse line (copy input to tap)
     - 233.40 / 213.13
     - 158.05 / 137.21
     - 20.27 / 20.84
   * - First inverter (tap to MID)
     - 76.28 / 100.99
     - 46.15 / 64.80
     - −24.71 / −18.65
   * - Second inverter (MID to OUT)
     - 78.20 / 73.09
     - 51.28 / 43.26
     - 5.11 / 8.02
   * - Copy
     - 387.88 / 387.20
     - 255.48 / 245.28
     - 0.68 / 10.20

The coarse line's rising input crosses one NMOS stack more than its falling
input, and that excess is set by the supply rather than by the process. It is
about 20 ps at 1.14 V at ss, ss_cold and ff_hot_low (19.6 to 20.8 ps) and
about 14 ps at 1.20 and 1.26 V (13.7 to 14.5 ps at tt, ff and
ff_slow_passives, same probe). The narrow XN1 corrects it by slowing MID's
falling edge, and that correction scales with the fine pair's own delay. The
pair gives −19.6 ps at ss but only −10.6 ps at ff_hot_low, where it is 38 %
faster, so at code 0 the rising input is 10.2 ps late at ff_hot_low against
0.68 ps at ss. The fine codes add the tilt of the MID units (section 1.2),
which rises with load at fast process.

The probe gave the change of the code-0 difference at ss and at ff_hot_low for
each lever of the fine pair, as listed below. Every lever moves ff_hot_low by
0.57 to 0.76 of what it moves ss, in the same direction, because each acts
through MOS delays that are 0.6 to 0.7 times as long at ff_hot_low. To take
the 9.06 ps off ff_hot_low, every lever therefore takes at least 11.9 ps off
ss, where the kept layout reads −7.71 ps and leaves 0.29 ps above −8 ps.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Change (probe, code 0)
     - ss (ps)
     - ff_hot_low (ps)
     - Ratio
   * - XN1 from 1.34 to 1.50 µm
     - +11.46
     - +6.91
     - 0.60
   * - XN1 at 0.16 µm length and 1.65 µm
     - +21.24
     - +12.05
     - 0.57
   * - XN1 as two series devices of 1.34 µm on each finger
     - +22.10
     - +12.80
     - 0.58
   * - XP1 from 5 to 4 µm
     - +14.30
     - +8.99
     - 0.63
   * - XP2 from 12 to 10 µm
     - −5.67
     - −4.19
     - 0.74
   * - XN2 from 3.9 to 4.5 µm
     - −7.89
     - −5.26
     - 0.67
   * - XN1 at 2 µm with a kit rppd of about 1 kΩ in its source
     - −42.47
     - −32.09
     - 0.76

The series stack was tried because it would track the NMOS stacks of the
coarse line, and the rppd because a kit resistor barely moves with the MOS
corner. Neither leaves the line of the plain width change, because the
slowed MID edge also slows the second inverter, which scales with the MOS
corner. No change of the fine pair's sizes can therefore meet the own row at
ff_hot_low and at ss together.

**Attempts at ff_hot_low.** Two changes of the fine units and the fine pair
were drawn, passed DRC and LVS (``signoff run signoff/fine_line.toml --only
drc,lvs``), and ran on the line bench at ff_hot_low (``signoff sim
benches/crossings/crossings.toml line --corner ff_hot_low``) and at the
nominal ss and ff (``signoff sim signoff/strobe_dll.toml line --corner
ss,ff``), all on the extracted line. The fine bench and tt were not run for
either, because both missed at ss. The rise-fall difference of each run is
listed below as its least and greatest value over every code and trim.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Change
     - ff_hot_low (ps)
     - ss (ps)
     - ff (ps)
   * - Kept layout, XN1 1.34 µm
     - 7.44 / 17.06
     - −7.71 / 0.68
     - 2.60 / 7.78
   * - No MID capacitor XCM, XN1 1.34 µm
     - 5.85 / 11.94
     - −12.93 / 1.13
     - 0.36 / 5.54
   * - No MID capacitor XCM, XN1 1.24 µm
     - −0.20 / 5.51
     - −22.96 / −7.20
     - −4.69 / 1.74

The first row repeats section 1.9 at ss and ff. Without XCM the MID half
carries only its switch, trim devices and wiring, so the rising-input fine
step grows less with the code at fast process. ff_hot_low falls to 11.94 ps,
set now by coarse 0 and 1 at fine 0 (10.47 ps) and by the top codes of trim 00
(11.36 ps at fine 20, 11.94 ps at the top code), and ff to 5.54 ps. At ss the
difference then falls with load, to −12.93 ps. With XN1 at 1.24 µm as well
the whole band moves down, and the own row is met at ff_hot_low (5.51 ps) and
at ff, but ss reaches −22.96 ps and its quarter error 12.53 ps (7.57 ps with
XCM dropped and XN1 unchanged). Every other line row held in both changes at
all three corners, with a range ratio of 0.926 to 1.058, a largest fine step
of at most 6.40 ps and a 533 MHz lock at least 12.84 fine steps above code 0.
Neither change is kept, and the fine line stays as in section 1.9.

Dropping XCM moved the extremes of ff_hot_low and ss by about the same amount
(5.12 and 5.22 ps), and the narrower XN1 then moved ff_hot_low by 0.64 of the
ss change (6.43 against 10.03 ps). Taking ss back above −8 ps with a wider XN1
would therefore return about 3.2 ps at ff_hot_low, which leaves about 15 ps
there with both levers together (an estimate from these runs, not run). The
crossing case can be met only by giving up the nominal ss row, and it stays
listed as unmet.

**Bench time limits under load.** In a whole sign-off run on a clean clone
that shared the machine with the crossings and a circuit trial (a load of
about 15 on 8 cores), the line bench at tt and ff and the model bench at tt
and ss stopped at their 45 and 40-minute limits. The model bench now measures
all four trims, and the line bench runs its decks one after another under
signoff. Their limits were raised to 90 and 80 minutes, and the sign-off run
was started again on an otherwise idle machine. Every bench now runs its decks
one at a time under signoff, and the limits were set from the one-core times
(section 1.14).

**Crossings of the transmission-gate unit.** ``make crossings`` and ``make
crossings-drawn`` ran again on the drawn line of section 1.19 (commit
61bcd3d, four runs at once, every figure in "Block bench figures at the
crossed corners" and "Fine bench figures of the drawn fine line at the crossed
corners", recorded by commit 16570a4). The line bench read
the figures below, with the extracted fine line in every copy.

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Figure
     - ss_cold
     - ff_hot_low
     - ss_fast_passives
     - ff_slow_passives
   * - Rise-fall difference, every code and trim (ps)
     - 16.49
     - 5.82
     - 7.42
     - 3.92
   * - Code 0 (ps)
     - 341.6
     - 229.9
     - 348.4
     - 183.0
   * - 533 MHz lock above code 0 (fine steps)
     - 21.15
     - 58.03
     - 19.68
     - 86.93
   * - Largest fine step (ps)
     - 6.84
     - 4.78
     - 7.28
     - 3.56
   * - Fine range, kept trim
     - 1.042
     - 0.974
     - 0.983
     - 0.964
   * - First edge after idle (fine steps)
     - 0.087
     - 0.068
     - 0.069
     - 0.043

The hot fast corner that the NMOS-switched unit missed by 9 ps now holds,
because the inverter tap drives the falling IN edge through one NMOS where
the NAND2 had two in series. The miss has moved to ss_cold, where the
falling-input delay is the longer at every code (4.6 ps at fine 0, up to
12.4 ps at fine 20 of trim 11, and 16.49 ps at the top code, coarse 15 and
fine 20, of trim 11). The crossing case of copy_rise_fall stays in signoff/pending with
these figures. The receiver skew, division by 8, the rollover delay (0.021 to
0.037 steps) and no runt hold at the four corners, and so do the detector's
four decisions at three of them. At ss_cold the detector decided three of its
four cases right, with its flip at −5.77 ps, so MO 5 ps early was read as
late (section 1.21). The fine bench on the extraction
reads a range of 0.982 to 1.042 and a DNL of at most 0.192 LSB.

1.7 Drawn fine line
===================

The fine line is drawn by layout/fine_line.py with gdstk, and ``make layout``
writes build/gds/fine_line.gds. Every device is drawn as rectangles on the
kit's layers, with the rule values of the kit's KLayout deck, on the 5 nm grid.

**Floorplan.** The 20 load units stand side by side on a 1.65 µm pitch. Each
unit is a column with its IN half above a substrate tie row on VSS and its MID
half mirrored below it. A half is one vertical Activ strip with four gates in
series, which are XTB (TRIM1), XTA (TRIM0), XC (VDD) and XS (FINEk) from the
tie row outward, and the bus contact at the outer end. The channels are 0.15
and 0.205 µm wide, so the Activ widens to a 0.30 µm square at every contact,
as the kit's PCell draws a narrow device. A minimum-width Metal1 riser joins
the four inner contacts and forms the unit node. Each bused gate has its poly
contact on the unit's right side, with Via1 onto a Metal2 bus that runs
straight along the row at the height of that gate. FINEk is a Metal1 line on
the unit's left that joins the two switch gates. The FINE line and the gate
contacts keep 0.51 and 0.30 µm from the riser, which is more than the rules
need, to keep the unit nodes light. IN and MID are 0.2 µm Metal2
buses at the outer ends of the strips, so every unit sees the same wiring.
Right of the units, four Metal1 straps join the two halves' TRIM1, TRIM0 and
VDD buses and take VSS from the tie row to the rail of the inverter pair. The
inverter pair sits at the right end with the fingers of the schematic (XN1 and
XP1 two, XN2 four, XP2 eight). Each inverter has one gate bar between its NMOS
and PMOS, and the pair shares an NWell with an N+ tie rail on VDD and a
substrate tie rail on VSS.

The dimensions of the drawn block are listed below.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Item
     - Value
   * - Cell outline
     - 42.77 × 7.325 µm
   * - Unit pitch
     - 1.65 µm
   * - IN and MID buses (Metal2)
     - 0.20 µm wide, 35.4 µm (IN, with a 5.5 µm drop to XN1 and XP1) and 36.3 µm (MID)
   * - Gate buses (Metal2), six
     - 0.20 µm wide
   * - Unit node riser and FINE lines (Metal1)
     - 0.16 µm wide
   * - Straps (Metal1)
     - 0.30 µm wide

Every port is labelled on metal in the top cell, as listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Port
     - Layer
     - Place
   * - IN
     - Metal2
     - left end of the IN bus
   * - FINE0 to FINE19
     - Metal1
     - upper end of each unit's FINE line
   * - TRIM0, TRIM1
     - Metal1
     - their straps
   * - OUT
     - Metal2
     - over the drains of XN2 and XP2
   * - VDD, VSS
     - Metal1
     - right end of the inverter pair's tie rails

**Schematic for LVS.** The wire-load capacitors Cw_in, Cw_mid and Cw_out were
removed from spice/fine_line.spice, because an ideal capacitor fails LVS and
the extraction now carries the wiring. The 0.206 µm widths of XCI, XTAI and
XTBI are off the 5 nm grid and became 0.205 µm, with as, ad, ps and pd
recomputed for the same 0.34 µm diffusion. This is 0.5 % less width, within
the 1 % that LVS allows, and no other device changed.

**Checks and figures.** The figures below come from ``signoff run
signoff/fine_line.toml`` with ``--only drc``, ``--only lvs`` and ``--only
pex``, then ``signoff extract``, on 2026-12-21 with the layout script of
commit 48e7dea (extracted layout, capacitance only). The net totals are the
sums of every extracted capacitor on the net, from ``layout/net_caps.py``. The
estimates are the wire loads that the schematic carried at wire = 1.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Extracted
     - Estimate
   * - DRC errors (kit deck, antenna and density rules not run)
     - 0
     -
   * - LVS (Magic and netgen)
     - match, 190 devices
     -
   * - fine_line.area_um2
     - 313.29 µm²
     -
   * - fine_line.wiring_fF (all nets)
     - 86.7 fF
     -
   * - IN
     - 6.05 fF
     - 3 fF
   * - MID
     - 7.60 fF
     - 3 fF
   * - OUT
     - 1.98 fF
     - 0.5 fF
   * - Each IN unit node (i0 to i19)
     - 0.48 to 0.51 fF
     - none
   * - Each MID unit node (m0 to m19)
     - 0.42 to 0.45 fF
     - none

IN and MID carry about twice the estimate. IN has 2.49 fF to VSS and 2.35 fF
to VDD, and the rest goes to the FINE lines, the unit nodes and MID. MID also
carries the gate bars and fingers of XN2 and XP2 and the drain lines of XN1
and XP1. OUT has 1.28 fF to VDD, where its Metal2 crosses the source lines of
XP2 and its drain lines run beside them, and 0.47 fF to VSS. The unit nodes
had no estimate, and their wiring adds to the capacitance that each fine code
switches. The end units (0 and 19) are up to 6 % lighter than the others,
because they have a neighbour on one side only. The benches on the
extracted netlist are in sections 1.8 and 1.9.

**Contacts on the gates of the inverter pair.** The first DRC run found 58
Cnt.j errors (contact on gate poly over Activ) and 4 Act.c errors in the
inverter pair. The finger pitch had been written as the contact and its two
gate spacings, 0.38 µm, without the gate length, so the source and drain
contacts landed on the gates. The pitch is now the gate length plus the
contact and both spacings, 0.51 µm, and DRC is clean.

**Trim pins off their metal.** The same run found two Pin.e errors, because
the TRIM0 and TRIM1 pin shapes were drawn just above the top of their
straps. The pins now lie on the straps.

**FINE lines across IN.** In the first extraction (same checks, layout before
commit 2a95f48) the FINE lines ran to the top edge of the block, across the
IN bus, and IN carried 7.44 fF, of which 2.6 fF went to the twenty FINE lines.
The FINE lines now end at the IN switch gate, which brought IN to 5.53 fF.
Moving the IN and MID buses 0.4 µm further out, with a longer Metal1 riser to
each bus contact, was also tried (Magic extraction of that variant) and gave
IN 5.42 fF. The change was not kept for 0.1 fF.

**Heavy unit nodes.** With the FINE line and the gate contacts at the rule
spacings (1.30 µm pitch, commit 2a95f48), each IN unit node carried 0.87 fF
and each MID unit node 0.76 fF, of which 0.46 and 0.39 fF went to the unit's
own FINE line 0.21 µm away. The FINE line was moved 0.3 µm and the gate
contacts 0.1 µm further out, which brought the nodes to 0.51 and 0.45 fF at
1.65 µm pitch, and IN from 5.53 to 6.05 fF for the longer bus (Magic
extraction of variants, then the checks above). Two other variants were
extracted. Moving the FINE line alone (1.55 µm pitch) gave 0.59 and 0.53 fF
with IN at 5.84 fF, and moving the FINE line 0.3 µm and the gate contacts
0.2 µm (1.75 µm pitch) gave
0.48 and 0.42 fF with IN at 6.25 fF. The 1.65 µm pitch was kept, because past
it each 0.2 fF more on IN and MID buys less than 0.04 fF on a unit node.

LVS matched at its first run.

1.8 Fine bench
==============

The fine bench (benches/fine.py) holds the fine line alone to the rows of its
own configuration, signoff/fine_line.toml, so that the same bench runs on the
schematic and, once the layout key is set, on the extracted line. It takes
fine_line from the sign-off netlist and builds everything around it from kit
cells and the project's receiver:

* ck_rx's output stage, fed through kit rppd resistors from 100 ps-edge
  sources, drives an entry bus of 16 sg13g2_nand2_1 gates with the coarse
  line's wire estimate and a copy of the detector pin.
* Entries 0 and 1 feed coarse stages 0 and 1, each a pair of sg13g2_nand2_2
  as in the coarse line, and an idle stage 2 drives the return pin of stage 1.
  Stage 0 drives fine_line IN.
* fine_line OUT carries the next copy's entry bus (bus_load) and the detector
  pin, the load of a copy output in dll_analog.

Each trim runs as one transient, two at a time. Every code gets one rising and
one falling input pulse of 0.94 ns: a first pulse from the operating point
that is not used, coarse 1, then fine 0 to 20 at coarse 0. The coarse step of
each input edge is the delay at coarse 1 less the delay at coarse 0, fine 0,
from neighbouring slots. The range ratio of an edge is sixteen fine steps over
that step. The trim is kept on the mean of the two edges, as the master's trim
search reads it, and ``fine.range_ratio`` is the edge further from 1 at that
trim. ``fine.dnl_lsb`` is the worse edge's DNL over the fine sweep at the kept
trim, as in the line bench.

The table below gives the figures of ``signoff sim signoff/fine_line.toml fine``
at each corner on the schematic, with its estimated wire loads, before the
layout was merged.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - ``fine.range_ratio`` (worse edge, kept trim)
     - 1.056
     - 1.067
     - 0.954
   * - Kept trim
     - 01
     - 10
     - 00
   * - Ratio of the mean edge, trims 00, 01, 10, 11
     - 0.940, 1.033, 1.126, 1.215
     - 0.882, 0.959, 1.038, 1.111
     - 0.969, 1.072, 1.173, 1.271
   * - Coarse step, rising / falling input (ps)
     - 70.65 / 71.03
     - 98.79 / 99.32
     - 52.38 / 52.60
   * - ``fine.dnl_lsb``
     - 0.084
     - 0.111
     - 0.097

The line bench gives 1.056, 0.951 and 0.955 on the same schematic. At tt and
ff the two benches keep the same trim and agree within 0.001. At ss they
keep different trims, because trims 01 and 10 lie almost equally far from 1
and the fine bench reads every trim 0.8 % lower (0.959 and 1.038 against
0.966 and 1.047). The coarse steps agree within 0.15 ps and the falling-input
fine ranges within 0.1 ps. The rising-input range is 1.5 to 1.9 ps shorter
(92.56 against 94.09 ps at trim 01), because the line bench sweeps the fine
codes at coarse 4, where each slot is four coarse steps longer. The IN unit
nodes then creep further toward VDD while IN sits high before the next
rising input, which is the effect behind the idle row in section 1.5. With
the idle before each pulse stretched by 4 × 118 ps, the fine bench gives
94.18 ps at trim 01 (ss, run by hand, schematic). Both readings hold the
row, and the kept trim at ss sits on a near tie between two settings.

The table below gives the same figures on the extracted fine line, from
``signoff sim`` at each corner with the layout of commit 556bd13 (1.65 µm unit
pitch, capacitance only). Both rows are met at every corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - ``fine.range_ratio`` (worse edge, kept trim)
     - 1.101
     - 1.042
     - 1.131
   * - Kept trim
     - 00
     - 00
     - 00
   * - Ratio of the mean edge, trims 00, 01, 10, 11
     - 1.094, 1.166, 1.254, 1.322
     - 1.037, 1.095, 1.169, 1.222
     - 1.108, 1.188, 1.285, 1.360
   * - Coarse step, rising / falling input (ps)
     - 70.63 / 70.99
     - 98.79 / 99.32
     - 52.32 / 52.53
   * - ``fine.dnl_lsb``
     - 0.115
     - 0.134
     - 0.131

**Extracted fine range too long.** On the first drawn line (commit 2406ab7,
1.30 µm unit pitch) the bench read 1.203, 1.136 and 1.256 at tt, ss and ff
(``signoff sim``, extracted), so the row was missed at tt and ff. Every trim
lay near or above the schematic's trim 11, and the lowest setting read 1.20
at tt. The coarse step and the code-0 delay (269.9 ps at tt against 268.5 ps)
hardly moved, so the whole shift was in the sixteen fine steps. The
schematic after the layout merge, without its wire-load capacitors and with
the 0.205 µm capacitor widths, gives 0.937, 1.027, 1.118 and 1.206 at tt
(``signoff sim --schematic``), within 0.006 of the schematic before, so the
shift came from the extracted capacitance. Each IN unit node carried about
0.84 fF of wiring (i5: 0.46 fF to FINE5, 0.08 to 0.09 fF to each of TRIM0,
TRIM1 and VDD, the rest to VSS, FINE6 and IN) and each MID unit node about
0.73 fF, 32.4 fF over the forty nodes, and all of it switches with the unit.
Runs of the bench on edited copies of that extracted netlist separated the
parts (tt unless named, run by hand, extracted):

* With the 78 capacitors between the FINE lines and the unit nodes removed
  (19.25 fF), the trims read 1.038, 1.111, 1.200 and 1.269, and the row
  1.050 at trim 00. At ff the same netlist read 1.049 to 1.305, and the row
  1.066.
* With every wiring capacitor on a unit node removed, they read 0.968, 1.042,
  1.135 and 1.205, close to the schematic. The rest of the extraction
  (diffusion, and the wiring of IN, MID and OUT) accounts for the remaining
  0.03.
* With the wiring kept and XCI and XCM shortened to 0.7 of their length
  (0.28 and 0.15 µm), the row read 1.124 at tt and 1.166 at ff.

The FINE lines ran in Metal1 0.21 µm from the unit node risers. The layout
now places them 0.3 µm further out and the gate contacts 0.1 µm further out
(section 1.7), which brought the unit nodes to about 0.50 and 0.44 fF and the
row to 1.101, 1.042 and 1.131 (table above).

**Trim settings outside the accepted band.** The row is met, but on the
extracted line every setting at tt and ff lies above 1, and the kept trim 00
stands at the low end of the range with no setting on the other side. The
trim search accepts a reading R of 15 to 17 fine steps a coarse step, that
is a mean ratio of 0.94 to 1.07. Trim 00 gives R = 16 / 1.094 = 14.6 at tt
and 16 / 1.108 = 14.4 at ff, which reads 14 or 15 depending on the lock
position (section 1.4), so the cold start can end with trim_fail at those
corners. No model or loop run has used the extracted line yet, so this is
not a measured figure. The four settings bracket 16 again if every setting
falls by about 12 %. With XCI at 0.22 µm and XCM at 0.13 µm long in a copy
of the extracted netlist, the trims read 0.961, 1.037, 1.131 and 1.202 at tt
(row 1.041 at trim 01), 0.925, 0.987, 1.066 and 1.123 at ss (row 0.984 at
trim 01), and 0.962, 1.047, 1.150 and 1.229 at ff (row 0.933 at trim 00),
run by hand. That change also moves the MID share of the unit,
which sets the copy's rise-fall difference (section 1.2), so the line bench
must run on the extracted line before it is taken.

**Return pin tied high.** The first form of the bench had two stages and
tied the return pin of stage 1 to VDD. Its falling-input coarse step was
69.24 ps against 71.03 ps in the line bench (tt, run by hand, schematic), and
the range ratio read 1.083 against 1.056. In the line the return pin is held
by the idle stage above, and the falling edge of stage 1 couples into it
through the gate-drain capacitance. An idle third stage now drives it, and the
falling step is 71.03 ps.

1.9 Copies on the drawn fine line
=================================

Every bench of the DLL simulates the extracted fine line in all three copies,
and the wire-load capacitors of the fine line's schematic are gone. The
capacitor lengths and the copy's rise-fall difference were settled on the
extracted line as below.

**Capacitor lengths.** On the 1.65 µm layout with the schematic's units (XCI
0.40 µm, XCM 0.22 µm) every trim read above 1 at tt and ff (section 1.8).
XCI at 0.31 µm and XCM at 0.17 µm gave 1.019 to 1.253 over the trims at tt,
and XCI at 0.24 µm with XCM at the minimum 0.13 µm gave 0.958, 1.034, 1.128
and 1.199 (``signoff sim`` of the fine bench at tt, ss and ff, extracted).
XCM cannot go shorter, and the MID unit node carried about 0.44 fF of wiring
beside it, so the MID half became heavier against the IN half than the 0.4
of the schematic.

**Rise-fall difference on the drawn line.** With XCI at 0.24 µm the copy's
rise-fall difference reached 10.44 ps at ff (trim 00, fine 20), against the
8 ps of the own row copy_rise_fall and 7.92 ps on the schematic, and 6.04 ps
at ss and 3.76 ps at tt (line bench, extracted). The rising-input delay grows
faster with the fine code than the falling one, because MID units load the
MID edge that the rising input drives and the MID half is now heavier. The
changes below were run on the line bench at ss and ff (extracted), and the
last row is kept.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Change
     - ss, min / max (ps)
     - ff, min / max (ps)
     - Range ratio tt / ss / ff
   * - XCI 0.24 µm, XCM 0.13 µm, XN1 1.37 µm
     - −3.3 / 6.04
     - 4.4 / 10.44
     - 0.956 / 0.988 / 0.934
   * - XCI 0.28 µm (more IN load), XN1 1.37 µm
     - −4.32 / 4.53
     - 3.78 / 9.84
     - 0.984 / 1.018 / 0.969
   * - XCI 0.28 µm, XN1 1.40 µm
     - −1.82 / 7.2
     - 4.82 / 11.17
     - not run / 1.015 / 0.965
   * - XCI 0.28 µm, lighter MID unit nodes, XN1 1.33 µm
     - −8.61 / −0.12
     - 2.22 / 7.31
     - not run / 1.022 / 0.972
   * - XCI 0.28 µm, lighter MID unit nodes, XN1 1.34 µm
     - −7.71 / 0.68
     - 2.60 / 7.78
     - 0.971 / 1.020 / 0.970

The range ratios of the first row come from the line bench, those of the
others from the fine bench at tt and the line bench at ss and ff. Every 0.01 µm
of XN1 moves the whole difference by about 0.86 ps at ss and 0.39 ps at ff,
so the ff maximum of the second row needs XN1 about 0.047 µm narrower, which
takes the ss minimum to about −8.3 ps. Dropping XCM (the MID half with no
capacitor of its own) turns the tilt the other way. The fine bench then read
a rising-input range of 0.915 and a falling one of 1.014 at tt, and 0.935 and
1.057 at ss (extracted), about 12 ps apart over sixteen steps at ss, so it was
not run on the line bench. The second row left the own row missed at ff with
9.84 ps, and the mend left was less wiring on the MID unit nodes.

**Lighter MID unit nodes.** In the extraction of the layout of commit
6513700 each MID unit node carried 0.41 to 0.44 fF of wiring. Of the 0.435 fF
on m5, 0.13 fF went to its own FINE line and 0.04 fF to the next unit's, and
0.17 fF to TRIM0, TRIM1 and VDD, where the Metal1 riser crosses the gates and
the Metal2 buses cross the riser. The layout now takes the FINE line down to
Metal2 between two vias across the MID half, and the MID half's TRIM1, TRIM0
and VDD buses up to Metal3, with a Via2 over each gate's Via1. The IN half,
the pitch and the ports are unchanged. The net totals of the two extractions
(``signoff run signoff/fine_line.toml --only pex``, summed by
``layout/net_caps.py``) are listed below.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Net
     - Before (fF)
     - After (fF)
   * - Each MID unit node (m0 to m19)
     - 0.408 to 0.435
     - 0.378 to 0.403
   * - Each IN unit node (i0 to i19)
     - 0.462 to 0.493
     - 0.462 to 0.496
   * - IN
     - 6.17
     - 6.20
   * - MID
     - 7.71
     - 7.87
   * - All wiring of the block
     - 86.8
     - 94.3

On m5 the own FINE line now takes 0.045 fF, but the coupling to TRIM0, TRIM1,
VDD and VSS rose by 0.04 fF, and 0.015 fF now goes to each neighbouring MID
node, because the FINE line no longer stands between them. A Metal2 riser
over the MID pads with the buses in Metal3 was extracted first and gave
0.78 fF on m5, because Metal2 couples more strongly to the landing pads and
buses around it, so the riser stays in Metal1.

With XN1 unchanged at 1.37 µm the line bench was not run. At 1.33 µm (fourth
row) the spread over the codes fell from 8.85 to 8.49 ps at ss and from 6.06
to 5.09 ps at ff against the second row, and the ss minimum went below
−8 ps. Part of that fall comes from the narrower XN1, since 0.03 µm more of
it widened the spread by 0.2 to 0.3 ps (third row). At 1.34 µm (last row) the difference lies within ±8 ps at ss and ff
with about 0.3 ps to spare, and every other line row holds at both corners,
with the delay at code 0 at 387.9 ps, the delay at the top code at least
1042 ps, the coarse steps from 51.38 to 99.42 ps, the quarter error at most
4.34 ps, the largest fine step 6.78 ps and the 533 MHz lock at least 13.16
fine steps (``signoff sim signoff/strobe_dll.toml line --corner ss,ff``,
extracted fine line, other blocks schematic). This 0.01 µm of XN1 moved the
difference by 0.8 to 0.9 ps at ss and 0.4 to 0.5 ps at ff. At tt the same
layout gives a rise-fall difference of 5.97 ps, a range ratio of 0.980, a
quarter error of 1.95 ps, a largest fine step of 4.66 ps and a 533 MHz lock
44.48 fine steps above code 0, with every line row met (``signoff sim
signoff/strobe_dll.toml line --corner tt``, extracted fine line). The drawn
line passes DRC and LVS, and its fine bench gives a kept range ratio of 0.971,
1.020 and 0.971 and a DNL of at most 0.133 LSB at tt, ss and ff (``signoff run
signoff/fine_line.toml``, SIGNOFF PASS).

**Crossed corners of the drawn line.** The fine bench ran once at the crossed
corners on the extraction (``make crossings-drawn``, outside CI), with the
figures in "Fine bench figures of the drawn fine line at the crossed
corners". The kept range ratio is 0.976 at ss
and −40 °C, 1.080 at ff, 105 °C and 1.14 V, 1.021 at ss with fast passives and
0.969 at ff with slow passives, within 0.85 to 1.15 at each, and the DNL is at
most 0.18 LSB. At ff, 105 °C and 1.14 V trim 00 reads 1.043, so the search's
reading of 15.3 fine steps a coarse step still lies inside its 15 to 17. The
line bench at the crossed corners on this layout is in section 1.6.

1.10 Match bench
================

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
copies then run that fine code and its neighbour on the side of the predicted
fraction for two 400 MHz cycles each, and the second cycle is measured. The
figure is taken at the code whose master delay is nearest 1250 ps, and that
code must be bracketed by measured codes on one coarse code. When 1250 ps
lies more than half a step beyond them, the three copies run again over the
codes up to the one that the master steps point to, and the bench fails after
three such runs. A run ends where a further code would be set. With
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

1.11 Logic flow
===============

dll_ctrl goes through the kit's stock OpenROAD flow (``flow/run.sh``, platform
ihp-sg13g2), read by the flow's slang front end. The flow repairs at the slow
and fast Liberty corners together, with a hold margin of 0.1 ns. The flow
bench then times the routed netlist with its extracted parasitics at each
corner alone, with the 5 % derate of the SDC, and takes power at typical.
Synthesis gives 258 flops and 2290 cells (32,014 µm²), about twice the 120
flops of the plan, because every code leaves the logic from its own one-hot
or thermometer register. The die is 300 µm square and the core sits 20 µm
inside it (68 rows).

The SDC takes clk_upd at 15.0 ns, CK/8 at 533 MHz. A code change must settle
at the copies within one CK period of the update edge, so the code outputs
have 1.875 ns from the clock port. pd_late leaves the retiming flop of bbpd on
CK#, half a CK period from the clk_upd edges, and near lock it can move in any
CK cycle. It is therefore taken to arrive 0.84 ns before its capture edge, the
falling edge of clk_upd, at the latest. rd_hold has no phase to clk_upd and
keeps a 1.5 ns bound to its one flop. rst_n is asynchronous and is released
through the synchroniser.

**pd_late into the state logic.** dll_ctrl first used pd_late straight in the
vote count, the searches and the code arithmetic, which is about 5.4 ns of
logic at the slow corner. Against the 0.84 ns that the detector leaves, the 226
endpoints of that cone missed setup by up to 4.65 ns at slow and 1.56 ns at
fast (first flow bench run). Flops that take pd_late inside that window can
disagree on one decision, so the miss was a fault of the logic and was not
constrained away. pd_late is now sampled once, in one flop on the falling edge
of clk_upd, as rd_hold is, and the state logic uses only that flop. The cone
then has half an update cycle from the falling edge to the rising edge, and
the flop alone keeps the 0.84 ns window. In the flow bench run on the changed
logic (``signoff sim signoff/strobe_dll.toml flow``, routed netlist with its
extraction) the cone from that flop meets setup by 0.33 ns at slow and 4.41 ns
at fast, and every path is met (table below).

The decision used at an update edge is now the one sampled half an update
cycle earlier, about three CK cycles after the last code change in place of
about seven. A new code lands within one CK cycle of its update edge, so the
sampled decision still follows the disturbed cycle and a code change gives no
false vote. The testbenches that drove pd_late at the falling edge (the
dll_ctrl cocotb cases, the d_cosim smoke deck and the flow's activity run) now
drive it a quarter period after the rising edge, as the loop model and the
logic bench already did. The logic bench gives the same trajectories, edge for
edge, before and after the change. The model bench at tt, on the extracted fine
line, gives the same settling (96 update cycles), lock time from reset
(1.76 µs) and cold start (1) as before.

**Timing repair of an unfixable cone.** With every violating endpoint
repaired (the flow's default), the floorplan stage alone ran about 4 minutes
and the pd_late cone stayed at −4.72 ns. TNS_END_PERCENT = 5 and no last-gasp
pass brought the whole flow to about 15 minutes with the same slack.

**Clock tree power.** Left to itself, the tree builder put sg13g2_buf_16 on
clusters of eight flops. The tree then drew 0.745 of 1.816 mW (41 %) in the
first routed run (``flow/run.sh`` with TNS_END_PERCENT = 5 and the bench's
timing and power scripts on its results). With CTS_BUF_LIST limited to sg13g2_buf_2 and sg13g2_buf_4
it draws 0.311 mW, and the logic 1.374 mW. The leaf clusters keep
CTS_CLUSTER_SIZE = 8, the kit's fanout limit, and the root
CTS_BUF_DISTANCE = 100 µm.

**Congestion in the incremental reroute.** After the repair that follows
global routing, the incremental reroute stopped with GRT-0116 although the
first global route used 36 % of Metal2 and had no overflow. That repair can
gain nothing on the pd_late cone and found no hold violation, so it is skipped
(SKIP_INCREMENTAL_REPAIR = 1).

Routing uses tracks on the cell grid (0.48 µm in x, 0.42 µm in y, Metal1 to
Metal5) and a layer adjustment of 0.3. The detailed router started near 1000
violations and ended at none after five passes, which took about 8 of the
10.5 minutes that the whole flow ran in the first bench run (14.3 minutes in
the second, on a loaded machine). Global routing had put every vertical wire
on Metal2 (33 % use) and almost none on Metal4 (1.5 %), so the router fitted
them between the Via1 landings of the cell pins. Metal2 now takes an
adjustment of 0.9, which leaves it to pin access. Detailed routing then takes
four passes (403, 76, 54 and 0 violations) and 147 s, the flow bench 4.36 CPU
minutes against 7.90 side by side, and setup slack at the slow corner rises
from 0.093 to 0.100 ns (section 1.14). Fill uses sg13g2_fill_1 and
sg13g2_fill_2 only.

The table below gives the figures of the flow bench (``signoff sim
signoff/strobe_dll.toml flow``, routed netlist with its extraction) on the
logic with the sampled pd_late. The pd_late row comes from the bench's timing
script on the same database, limited to paths from pd_late.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Slow
     - Fast
   * - Worst setup slack
     - 0.093 ns (code output trim_m[0])
     - 0.795 ns (pd_late to its sampling flop)
   * - Worst hold slack
     - 0.197 ns
     - 0.124 ns
   * - Setup and hold slack, pd_late to its sampling flop
     - 0.99 and 0.20 ns
     - 0.80 and 0.54 ns
   * - Worst setup slack from the pd_late sample (sel_s register)
     - 0.33 ns
     - 4.41 ns
   * - Worst code output against one CK period (trim_m[0])
     - 0.09 ns
     - 1.02 ns

The same run routed with no detailed-route violation and no antenna violation.
On the first logic a second run of the bench gave the same database at every
stage and the same figures. The run on the changed logic was made once.
Its logic power is 1.391 mW at typical (sequential 0.983 mW, clock tree
0.298 mW, combinational 0.110 mW), so with the loop bench's 1.564 mW of analog
power the total is 2.96 mW against the specification's 3 mW. Most of the
logic power is the internal clock power of the 258 flops, which draw it on
every update edge whether their data moves or not. The first run, before
pd_late was sampled, gave 1.374 mW with 257 flops.

With Metal2 left to pin access in global routing, the whole .ci/run of commit
d27393d gives a worst setup slack of 0.100 ns slow and 0.791 ns fast, a worst
hold slack of 0.205 ns slow and 0.124 ns fast, and 1.390 mW of logic power,
on the same placement and clock tree (routed netlist).

The activity comes from a gate-level Icarus run of the routed netlist with
the kit's cell models and the typical delays of the extraction (SDF), so
glitches count. The run starts tracking at coarse 5, fine 11 through the
skip-acquisition test mode, and a lock pattern then drives pd_late late,
a quarter period after each rising edge, whenever the master code lies above
fine 9 at coarse 5. For 1000 update
cycles (15 µs) the master dithers by one fine step every third cycle, the
fastest that the vote filter allows, and rd_hold stays low, so the slave
follows every move. Every pin of the netlist takes its activity from that
run.

1.12 Jitter estimate
====================

ngspice has no periodic noise analysis and its devices are silent in
transient, so the random jitter of the slave output is an estimate by static
phase-noise summation, after the method of "On the Design Automation of RF
Circuits for Mobile Cellular Transceivers" (section 5.1, with section 2.3.2).
The jitter bench (``benches/jitter.py``) runs the enabled slave path at the
533 MHz lock code. The strobe reaches rx_dqs through a kit rppd with 100 ps
edges, rx_dqs carries its EARLY dummy and the detector pin copy, copy S is
wired as delay_copy wires it, and its output drives a dummy entry bus and
out_buf into 200 fF. The bench finds the code as the match bench does, with
the master target at half the 1.875 ns period (937.5 ps) in place of 1250 ps.
The three-copy runs of that search are still clocked at 400 MHz.

One transient with a continuous 533 MHz strobe gives the mid-rail crossing of
every switching node of the path in its third period, for the rising and the
falling strobe edge, and the node's slew from 40 to 60 % of the supply. The
internal nodes of rx_dqs, the coarse line, the fine line and out_buf are
brought out through renamed copies of the cells with extra ports, taken from
the netlist that signoff hands the bench, so the extracted fine line is kept.
Every copy must name the node on one of its devices, or the bench stops.

For each node and edge an ngspice ``.noise`` run (without KLU, which the
bench refuses) gives the output noise density S_v(f) from 10 kHz to 100 GHz.
The whole path is held at the node voltages of the switching instant. Every
switching node is held by a DC source, and the node under analysis by a
source through 1 GH, which pins its bias and leaves it free from 10 kHz up.
With 1 TH in its place the noise of ``amp`` came out the same to seven
digits (tt, rising edge).
The other half of the receiver's amplifier (``ampb``) is held the same way.
The held input and the held next node keep the noise of other cells out, so
each run holds the noise of the devices on its own node with the gate load of
its fan-out, and the cells add as uncorrelated sources. The time-variance
density is S_v(f) over the slew squared. It is integrated from 10 kHz to
266 MHz, and from 266 MHz to 20 GHz, because each strobe edge samples the
noise once a period and the noise above half the strobe rate folds into the
band (section 5.1.3 of the same reference). At 20 GHz the node power densities
lie more than two decades under their value at 266 MHz. The figure
``jitter.rj_rms_ps`` is the rms of the worse strobe edge with the folded part
included, and ``jitter.rj_band_only_ps`` leaves it out. PSP flicker noise is
included, and the generators of every run are grouped by cell and by kind
(flicker against thermal and shot noise).

The held bias treats the node as if it stayed at the switching instant, so
the noise of the whole node time constant counts, while a real edge
integrates device noise only over its transition. The estimate therefore
leans high, the more so for flicker noise and for slow, high-impedance nodes.

The figures of ``signoff sim signoff/strobe_dll.toml jitter --corner
ss,tt,ff`` on the bench as committed are listed below. rx_dqs, coarse_line,
bus_load, bbpd and out_buf are schematic, and the fine line is its
extraction. An earlier run of the same bench gave the same figures. The CPU
time counts the code search and every deck of the bench.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12

   * - Figure
     - tt
     - ss
     - ff
   * - Lock code of copy S (coarse/fine, trim)
     - 2/13, 00
     - 0/13, 01
     - 5/3, 00
   * - Rising strobe edge, rms (ps)
     - 1.309
     - 2.450
     - 0.481
   * - Falling strobe edge, rms (ps)
     - 0.913
     - 1.842
     - 0.763
   * - ``rj_rms_ps``, worse edge, against 4 ps
     - 1.309
     - 2.450
     - 0.763
   * - ``rj_band_only_ps``, no folded part
     - 1.206
     - 2.319
     - 0.672
   * - rx_dqs share of the variance, worse edge
     - 93 %
     - 96 %
     - 91 %
   * - Flicker share of the variance, worse edge
     - 41 %
     - 41 %
     - 41 %
   * - CPU time (minutes)
     - 5.3
     - 4.4
     - 5.2

The row random_jitter is met at every corner with the estimate. The receiver's
amplifier node ``amp`` alone gives 2.38 ps of the 2.45 ps at ss, on a slew of
5.5 V/ns, and every other node of the path together gives 0.59 ps. At that
node the replica bias branch gives most of the output noise, through the
shared bias node and the tails, and the input pair almost none. Of the noise
power at ``amp`` over the analysis range, XRPT gives 49 %, XRNT 20 %, the
tail XNT 18 % and XRP2 7 % (tt run above, rising edge). The coarse line, the
fine line and out_buf each stay under 0.4 ps. The breakdown by cell at ss
is now drawn by ``make plots`` from the jitter bench of a named whole run
(datasheet, section 9), and it is no longer the run above.

**Check against a transient with noise.** ``benches/jitter_check.py``, run by
hand, holds the method against a transient with seeded noise on two short
paths. On the out_buf path a kit inv_1 and inv_4 drive out_buf with its entry
bus and 200 fF from a 100 ps-edge source through rppd, and b_n1 and b_n2
carry the noise. On the receiver path the differential strobe drives rx_dqs
through rppd, with its EARLY dummy, the detector pin copy and an entry bus on
its output, and the amplifier node ``amp`` carries the noise. For each noisy
node at both source edges a ``.noise`` run at the held instant gives the
density of the generators other than flicker, and an AC run the node
impedance. Their ratio at 100 MHz is the node's white noise current. A
TRRANDOM current source on the node carries that current (the rms over the
two edges) as Gaussian samples every 1 ps, with the fixed seed of the corner
header. The rms spread of the source-to-output delay over 197 edges of each
kind, less that of the same run without noise, is set against the summation
of the same current through the same impedance. Flicker noise is left out of
both, because TRRANDOM gives white noise only.

The figures of ``benches/jitter_check.py out_buf --corner tt`` and
``benches/jitter_check.py receiver --corner tt`` (schematic, 200 source
cycles each) are listed below. The white noise current is 5.1 pA/√Hz on b_n1,
7.2 pA/√Hz on b_n2 and 11.4 pA/√Hz on ``amp``.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - out_buf, rising
     - out_buf, falling
     - receiver, rising
     - receiver, falling
   * - Summation of the injected current (fs)
     - 86.4
     - 81.1
     - 1002
     - 663
   * - Summation of the white ``.noise`` density (fs)
     - 83.4
     - 83.7
     - 959
     - 645
   * - Transient with noise, rms (fs)
     - 87.0
     - 85.1
     - 356.1
     - 277.4
   * - Transient without noise, rms (fs)
     - 17.1
     - 13.5
     - 5.4
     - 6.5
   * - Summation over transient, noise alone
     - 1.01
     - 0.97
     - 2.81
     - 2.39

With 197 edges of each kind the transient rms carries about 5 % of
statistical error. On out_buf's fast stages the summation agrees with the
transient. At the receiver's amplifier node it reads 2.4 to 2.8 times the
transient. That node has 67 kΩ and a pole near 130 MHz at the held instant,
while a real edge crosses it in about 100 ps, so the held bias counts noise
that the edge never integrates. The bench's figure is therefore high by about
that factor for the white part of the node that dominates it, and the check
says nothing of flicker noise, which gives about 40 % of the bench's variance
at every corner. The spread of the runs without noise comes from their 2 ps
step ceiling and is taken out in quadrature.

**Time step of the check.** The noiseless run with a 1 ps step ceiling
stopped at a source edge with a time step too small (8 ns, tt), and moving
the edge by 0.3 ps moved the stop to the next edge. A 2 ps ceiling runs
through, and the noise samples still set breakpoints every picosecond in the
run with noise. The source edges sit 0.3 ps off that grid.

1.13 Supply ripple
==================

The supply bench holds the slave path to the specification's stretch row on
supply-induced wander. Its deck contains rx_dqs with its gate open, copy S
with its dummy entry bus, and out_buf into a 200 fF kit MIM capacitor. The
strobe is a differential 533 MHz pair in continuous reads, with 100 ps edges
through kit rppd resistors and referenced to the clean ground. rx_dqs, copy S
and out_buf each have a supply node of their own, and each node carries the
corner's supply plus a 25 mV sine at 10 MHz. The master is not simulated,
because the loop moves the slave code far slower than 10 MHz, so the slave
code holds still through the ripple. The code lines of copy S are tied to the
rails of its supply.

The bench finds the 533 MHz lock code itself. A short deck on a clean supply
runs the code search of the match bench on one copy, and the code is the one
whose predicted mean copy delay comes nearest 468.75 ps, a quarter of the
period. The clean run of the slave path then gives the copy delay at that
code, and ``supply.copy_minus_target_ps`` is its mean less 468.75 ps.

The slave delay is taken from the crossing of the strobe pair at the rx_dqs
pins to the crossing of DQS_DLY at half its own supply, on each strobe edge.
Edges are measured over 107 strobe periods (200.6 ns, two whole ripple
periods) after 20.4 ns of start-up, and every edge of the source must be
found. ``supply.wander_pp_ps`` is the larger of the peak-to-peak delays of the
rising and falling edges. The same deck on a clean supply gives the reference
delay and the wander of the measurement itself.

The figures of the supply bench are listed below. They come from ``signoff
sim`` of the supply bench, at tt alone and at ss and ff in one run, with
ck_rx, the coarse line, bus_load and out_buf as schematics and the fine line
extracted.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Figure
     - tt
     - ss
     - ff
   * - Lock code of copy S (coarse / fine, trim)
     - 2/13, 00
     - 0/13, 01
     - 5/3, 00
   * - Copy S mean delay less 468.75 ps, clean supply
     - 0.27 ps
     - −2.63 ps
     - −0.80 ps
   * - Slave delay, rising / falling edge, clean supply
     - 830.9 / 809.2 ps
     - 988.1 / 960.5 ps
     - 724.6 / 703.4 ps
   * - Wander, clean supply
     - 0.027 ps
     - 0.043 ps
     - 0.018 ps
   * - Wander with ripple, rising / falling edge
     - 81.78 / 76.66 ps
     - 109.3 / 105.9 ps
     - 58.17 / 57.42 ps
   * - Copy S wander with ripple, worse edge
     - 41.13 ps
     - 45.00 ps
     - 36.47 ps
   * - CPU time, search and both runs
     - 11.8 min
     - 11.6 min
     - 12.7 min

**Block sensitivity.** Runs with the supply of one block rippled and the
others clean (``benches/supply.py --blocks`` by hand at tt and ss, with the
cell netlist of the ``signoff sim`` run, so with the extracted fine line) are
listed below. The same runs repeat the clean and fully rippled figures of
``signoff sim`` exactly. They took 29.2 CPU minutes at tt and 26.3 at ss. ff
was not run this way.

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Supply rippled
     - Wander at tt
     - Wander at ss
   * - rx_dqs alone
     - 34.53 ps
     - 54.11 ps
   * - copy S alone
     - 44.13 ps
     - 49.73 ps
   * - out_buf alone
     - 11.90 ps
     - 18.95 ps
   * - all three
     - 81.78 ps
     - 109.3 ps

Copy S carries the largest share at tt and rx_dqs at ss, and out_buf the
smallest at both. The shares do not simply add, since the three together come
to 90.6 ps at tt and 122.8 ps at ss against 81.8 and 109.3 ps with all three
rippled.

**Stretch row missed.** The wander is 58 to 109 ps against the row's 30 ps at
every corner. The delay follows the supply quasi-statically. A straight-line
fit of the rising-edge delay against the supply at each edge, made outside the
bench on the delays of the ``signoff sim`` runs, gives −1.63 ps/mV at tt,
−2.18 ps/mV at ss and −1.16 ps/mV at ff with 0.8 to 1.5 ps rms left over, and
−0.73 to −0.90 ps/mV for copy S within the same runs. Copy S and rx_dqs, each
with its own supply rippled alone, wander 34.5 to 54.1 ps at tt and ss. Each is
more than the row allows for the whole path, so no change to one block alone
can meet it.

**Filter and regulator sizing.** At the slopes above, the row allows 18.4 mV of
ripple at the blocks at tt and 13.8 mV at ss, so the 50 mV on VDD must fall by
a factor of 2.7 at tt and 3.6 at ss when rx_dqs, copy S and out_buf are all
treated. With out_buf left on VDD its own 19 ps at ss leaves about 11 ps for
rx_dqs and copy S, which give 104 ps between them, and they then need a factor
near 9. A first-order RC filter gives a factor of 3.6 at 10 MHz with its pole
at 2.9 MHz (55 ns) and 9 with its pole at 1.1 MHz (142 ns). Copies A and B set
the code of copy S, so they and the clock receivers must carry the same filter
as copy S and rx_dqs. Its DC drop then slows every copy alike and the master
relocks, but at ss the delay at code 0 (387.9 ps against 429 ps) and the 533
MHz lock position (13.16 fine steps against 9, section 1.9) leave about 26 ps.
At about 0.9 ps/mV for a copy this holds the drop to roughly 25 mV at 1.14 V.
The capacitance follows from C = τI/ΔV. rx_dqs and copy S draw 172 and 146 µA
at tt on a clean supply (supply deck run by hand, schematic), so a 55 ns filter
with 15 mV of drop needs 1.2 nF for the slave path. That is about 90,000 µm² of
sg13_lv_nmos gate at 13 fF/µm² (AC analysis run outside signoff, tt, 1.18 V), against 308
µm² for the drawn fine line, and the master side needs as much again. A
regulator must reject at least 11 dB at 10 MHz within the same 25 mV of
dropout. An NMOS source follower loses a gate-source voltage of about 0.4 V,
and a PMOS regulator with an error amplifier needs a loop bandwidth well above
10 MHz and more than 100 mV of headroom, so neither fits at 1.14 V.

**Supply treatment trials.** Three circuits were tried on the supply bench,
with the extracted fine line and the other blocks as schematics. Each filter is
a kit rsil resistor in series with the supply pin of one block and a MOS
decoupling capacitor at the pin, made of 10 µm by 2 µm sg13_lv_nmos gates (256
fF and 20 µm² each, kit multiplier). The bench searches the lock code on a
clean, unfiltered copy, so ``supply.copy_minus_target_ps`` shows the filter's
DC drop on copy S. Copies A and B would carry the same filter, so the loop
would take that offset up in the code. Each filtered node is given an initial
condition at its DC level, from the block's average current, plus the start of
its steady response to the 10 MHz sine. The filter's time constant is longer
than the bench's 20.4 ns of start-up, and a decaying start term otherwise
enters the window. Started at the DC level alone, trials 1 and 2 read 38.72 and
23.16 ps at tt (folders supply_a1_start and supply_a2_start). The trials are
listed below, each from ``signoff sim signoff/strobe_dll.toml supply --corner
tt`` with the run folder named.

.. list-table::
   :header-rows: 1
   :widths: 10 42 12 18 18

   * - Trial
     - Change
     - Wander
     - Delay, rise / fall, clean supply
     - Copy S less 468.75 ps
   * - none
     - Product circuit (table above)
     - 81.78 ps
     - 830.9 / 809.2 ps
     - 0.27 ps
   * - 1 (supply_a1)
     - rx_dqs and copy S each behind 100 Ω (rsil, 2 µm by 27.4 µm) with
       403 pF (1575 gates, 31,500 µm²), pole 4.0 MHz. out_buf on VDD.
       18.4 mV peak-to-peak at the filtered pins, drop 17.7 and 16.4 mV.
     - 33.72 ps
     - 854.8 / 835.2 ps
     - 14.63 ps
   * - 2 (supply_a2)
     - As trial 1 with 805 pF (3150 gates) on each, pole 2.0 MHz, and
       out_buf behind 33 Ω (rsil, 4 µm by 17.7 µm) with 1.61 nF (6300
       gates), pole 3.0 MHz. 252,000 µm² of capacitor in all. 9.8 and
       14.4 mV peak-to-peak at the pins, drop 18.9, 17.5 and 8.1 mV.
     - 18.40 ps
     - 858.5 / 838.1 ps
     - 15.62 ps
   * - 3 (supply_a3)
     - rx_dqs, copy S and out_buf each on an NMOS source follower
       (100 µm by 0.13 µm) whose gate sits on VDD through 130 kΩ (rhigh)
       with 40 pF, and 100 pF at each output. The outputs settled at 0.76 V
       (rx_dqs) and 0.81 V, rx_dqs stopped switching, and the bench ended
       with no output edge.
     - none
     - none
     - none
   * - 3b (supply_a3b)
     - Copy S alone on the follower of trial 3, rx_dqs and out_buf filtered
       as in trial 2. Copy S ran at 0.72 V with a delay of 1375 ps, and the
       path took 1739 ps (read from the clean-supply table), so the bench ended
       with an edge that had no output edge inside one period.
     - none
     - none
     - none

Trial 2 was also run at ss and ff (``--corner ss`` and ``--corner ff``, folders
supply_a2_ss and supply_a2_ff). It gives 19.04 ps at ss and 18.48 ps at ff,
with clean delays of 1027 / 1003 ps and 745.3 / 725.5 ps, copy S 14.63 and
13.40 ps from the quarter period, and 0.04 and 0.31 ps of clean-supply wander.
Runs with the first estimate of the block currents at ss and ff read 21.70 and
17.90 ps, with 6.63 and 3.36 ps of clean-supply drift (folders
supply_a2_ss_start and supply_a2_ff_start). The filtered pins of rx_dqs and
copy S carry 7.3 mV peak-to-peak at ss and 13.3 mV at ff, and at ss they sit
20.4 and 17.4 mV below VDD (out_buf 10.0 mV). The line bench was run by hand at
ss with VDD at 1.1225 V, which is copy S's pin in that run, and the extracted
fine line (``benches/line.py`` with the signoff cell netlist, other blocks
schematic). The filter itself was not in that deck. The bench gives a code-0
delay of 402.0 ps, coarse steps of 100.5 to 103.1 ps, a fine range ratio of
0.992, a largest fine step of 6.97 ps, a rise-fall difference of 7.31 ps, a
quarter error of 4.12 ps and a 533 MHz lock 10.52 fine steps above code 0, so
every line row holds, against 387.9 ps and 13.16 steps on VDD.

**Trial 2 not kept.** It meets the row at the three corners on the supply
bench, but only with 0.25 mm² of decoupling for the slave path, and copies A
and B and the two clock receivers would need about 0.25 mm² more. The gate
leakage of that capacitance is about 0.19 nA/µm² at tt (operating point by
hand) and 0.87 nA/µm² at ss (from the settling of the filter nodes in
supply_a2_ss_start), so the slave filters alone draw about 48 µA at tt and 0.22
mA at ss. The loop, model, match, jitter and rollover benches were not run with
the filters, and the master copies were not simulated behind theirs. The
product circuit therefore stays without a filter, and the row stays unmet at
81.78 ps at tt, 109.3 ps at ss and 58.17 ps at ff. Trial 1, with a quarter of
that area, leaves out_buf on VDD and misses the row at tt. The followers of
trial 3 lose about 0.4 V of headroom, which stops rx_dqs and triples the delay
of a copy.

1.14 Sign-off run time
======================

The whole sign-off run must finish within 90 minutes on a machine with two
cores, because CI has 120 minutes and a machine of this kind may have no more.
A clean-clone run of commit 10bf3c5 took 108 minutes and 633 CPU minutes
(user and system) on 8 cores, with a load near 19, because the model and loop
benches ran their block simulations side by side, the line and fine benches
ran two trims at once and ``make signoff`` ran its two configurations side by
side. signoff gives each command bench one core and counts none of the runs
that a bench starts itself. The loop bench alone took 49 to 53 CPU minutes a
corner in that run (fit 3.5 to 3.8, lock probe 13.0 to 13.6, run about 33).

**Starting profile.** Before any change each bench of commit 10bf3c5 was run
once at tt with ``signoff sim`` on an 8-core machine that carried three such
runs at a time and, later, other single-bench runs (a load of 5 to 10). The
CPU minutes of each run, user and system of the whole ``signoff sim`` process
tree, are listed below (runs profile_base_tt). At that commit only the loop,
jitter and supply benches printed a CPU figure, and the loop's counted the
fit, probe and run alone (23.39 minutes here). The ss and ff corners, the
faults and the match bench's 30 samples were not profiled before the change.
The match bench was timed for one nominal sample and the fine bench at tt on
commit 312c118, whose decks equal those of 10bf3c5, and the unit tests on the
same commit. The build was not timed before the change.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Bench
     - CPU minutes, tt
     - Where it goes
   * - loop
     - 29.66
     - block runs about 6, fit 1.3, probe 5.5, run about 16.6
   * - line
     - 10.23
     - four trim decks about 3.5, three-code quarter deck 6.8 (wall), bus_load
       check 0.8
   * - model
     - 9.25
     - four line trims and the detector offset; the dll_ctrl runs under
       cocotb take 0.06
   * - flow
     - 8.01
     - OpenROAD flow with two threads, slack and power
   * - supply
     - 5.06
     - clean run about 2.3, rippled run about 2.4, code search 0.3
   * - bbpd
     - 2.62
     - calibration, coarse sweep of 29 cycles, fine sweep of 46
   * - jitter
     - 2.50
     - code search about 1.1, 32 .noise runs of 2.8 s each
   * - rollover
     - 2.12
     - 3 µs idle at a 1 ns step ceiling about 1.2
   * - fine (fine_line.toml)
     - 1.91
     - four trim decks of 23 slots
   * - match, one sample
     - 1.09
     - search deck 0.30, three-copy deck 0.76
   * - div8, ck_rx, out_buf
     - 0.30, 0.26, 0.06
     - one deck each
   * - logic (no corner)
     - 0.06
     - reset test, 10 tracking and 20 bench cases
   * - unit tests
     - 0.59
     - 455 tests

Counted over three corners, 30 match samples and the faults' reruns of the
model bench (three corners) and the detector bench (three corners), these
give about 270 CPU minutes, which is 135 minutes on two cores even if both
were kept busy.

**Changes.** Every bench now prints ``cpu_minutes``, the user and system CPU
of the bench and every simulator it ran (the three block decks through a
shell line that reads ngspice's own figure). Under signoff every bench runs
its decks one at a time, and the flow and OpenROAD take one thread. The
changes below were each run at tt, ss and ff with ``signoff sim`` on the
extracted fine line, and the figures quoted are from those runs.

.. list-table::
   :header-rows: 1
   :widths: 14 56 30

   * - Bench
     - Change
     - CPU minutes, tt / ss / ff
   * - loop
     - The lock probe holds only the fit's lock and the position below it,
       as the first update cycles of the loop deck, and the deck runs again
       one position on only if both read alike. Tracking then has 22 update
       cycles, the least that shows the lock flag held for two samples
       (bursts from cycle 8, 12 and 15, unbroken reads from 18). The block
       runs measure the reduced line sweep at the first trim and fine 1 and
       17 at the second, which give the trim choice exactly, and one
       detector sweep from −9 to +9 ps at 1 ps around a single calibration.
       The step ceiling of the loop deck and the fit is 20 ps.
     - 17.48 / 16.91 / 18.52
   * - model
     - The detector offset and trim 01 are measured first. A trim that the
       cold start or the lock from reset reaches is measured when the model
       run names it, and the model run repeats, so the figures equal those
       of the four-trim table. A later trim runs fine codes and the coarse
       ends, as the line bench's later trims do.
     - 5.58 / 4.58 / 4.56, and 4.02 / 4.07 at tt and ss with the line and
       detector changes (ff not run so)
   * - line
     - KLU on every deck. The quarter deck runs the 400 MHz lock code alone,
       which is what the row reads. The bus_load check, which no row reads,
       runs by hand (``--bus-check``).
     - 4.24 / 4.08 / 3.75
   * - bbpd
     - The fine sweep spans ±3 ps around the coarse flip in place of ±5 ps,
       on the same 0.5 ps grid, with KLU.
     - 2.17 / 2.25 / 2.05
   * - supply
     - The row reads the rippled run, which now covers one whole ripple period
       (54 strobe periods). The clean run runs by hand (``--clean``).
     - 1.65 / 1.52 / 1.67
   * - jitter
     - The code search leaves copy S out. The .noise runs of each strobe
       edge share one ngspice session, with the levels and the node under
       analysis set by alter.
     - 1.72 / 1.59 / 2.34
   * - rollover
     - The 3 µs idle runs at a 10 ns step ceiling. The pacing source still
       holds the step under 10 ps around both bursts.
     - 1.74 / 1.34 / 1.88
   * - flow
     - One thread, the core that the bench is given.
     - 7.20 (no corner)

The match bench and the fine bench are unchanged apart from running one deck
at a time. No part of a match sample could be cut without moving its figure:
the search sets the sample's trim, the warm pulses and warm cycle remove up to
9 ps and 0.55 ps of error, copy S must share the master's deck (0.29 ps
without it), and the 10 ps step ceiling holds the master (a 50 ps ceiling put
it 70 ps late). The longest benches now come first in
signoff/strobe_dll.toml, and ``make signoff`` runs the two configurations one
after the other.

**Trials not kept.** A 10 ps step ceiling in the detector bench moved the
flip to −2.22 ps at tt. Slots about 0.25 ns shorter in the line bench moved
the rising-input delays by up to 0.86 ps for 9 % less CPU. KLU in the
rollover bench cut it to 1.04, 1.15 and 1.14 CPU minutes but moved the ff
idle row from 1.412 to 1.418 steps. The loop deck at its former 15 ps step
ceiling keeps the figures of commit 10bf3c5 within 0.07 ps but takes 20.5 CPU
minutes at ss and 22.2 at ff. A seven-code master-path fit missed the lock at
ff, where the copy table's lock is 83 and the fit's 80, and ran twice.

**Whole run on two cores.** The whole .ci/run of commit faf901e ran once, on
a clean clone with an empty HOME and the locked limits beside it, under
``taskset -c 0,1``. It exited 0 in 101.5 minutes and 190.5 CPU minutes (user
and system), over the 90 minutes that a two-core machine must meet. The build
took 0.3 minutes of wall time, the unit tests 0.8, signoff/fine_line.toml 3.8
(SIGNOFF PASS) and signoff/strobe_dll.toml 96.6, of which the spec items 81.7
and the faults 14.8 (SIGNOFF OPEN, as before). The CPU minutes of each bench
in that run, the bench's own ``cpu_minutes`` figure, are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Bench
     - tt
     - ss
     - ff
     - Sum
   * - loop
     - 23.14
     - 22.67
     - 20.79
     - 66.60
   * - match, 30 samples at tt (1.07 to 2.17 a sample)
     -
     -
     -
     - 37.48
   * - model
     - 4.30
     - 5.07
     - 4.35
     - 13.72
   * - line
     - 4.09
     - 4.63
     - 4.07
     - 12.79
   * - flow (no corner)
     -
     -
     -
     - 7.92
   * - jitter
     - 2.11
     - 1.77
     - 2.82
     - 6.70
   * - bbpd
     - 2.16
     - 2.18
     - 1.92
     - 6.27
   * - supply
     - 1.64
     - 1.68
     - 1.91
     - 5.22
   * - rollover
     - 1.67
     - 1.21
     - 1.55
     - 4.43
   * - ck_rx
     - 0.23
     - 0.23
     - 0.23
     - 0.68
   * - logic (no corner)
     -
     -
     -
     - 0.05
   * - Fault fine_output_nmos_width, model bench
     - 4.16
     - 6.50
     - 4.01
     - 14.67
   * - Fault bbpd_mo_sharpener_width, bbpd bench
     - 2.13
     - 2.19
     - 2.10
     - 6.42
   * - Faults of the logic, logic bench (two runs)
     -
     -
     -
     - 0.13
   * - fine bench of signoff/fine_line.toml (DRC took 119 s of wall time in
       the run, LVS and extraction 1 s each)
     - 1.81
     - 1.93
     - 1.79
     - 5.53

The div8 and out_buf decks were not run, because no row reads them. The spec
items kept both cores busy (161.9 CPU minutes in 81.7 minutes), so the time is
set by the CPU total and not by the order of the benches. Every bench read
more CPU in the whole run than in the single-bench runs of the same code: the
loop bench 20.8 to 23.1 minutes against 16.9 to 18.5, the line bench 4.1 to
4.6 against 3.8 to 4.2 and a match sample 1.25 on average against 1.08. One
trim deck of the line bench, run by hand on another core during the whole run,
took 52.2 s against 46.7 s earlier in the day, so the cores of this machine
ran 10 to 30 % slower then. To meet 90 minutes at that speed the run must lose
about 25 more CPU minutes. The loop bench over three corners, the 30 match
samples and the model bench with its fault are the largest items. The loop
bench, over its budget of 20 CPU minutes a corner in this run, and the run
time stand in signoff/pending. Both were met in the run of d27393d below.

Scaled to the whole run of 49ff24e, these cuts come to about 5 CPU
minutes: about 2 on the match bench's 30 samples, 1.2 on the detector bench
and its fault, 0.5 on the supply bench, 0.8 on the model bench and its fault,
and 0.2 on the jitter bench. This is short of the 20 minutes that the later
benches need, and the whole run was not repeated.

**Figures that moved.** The row figures of the whole run of faf901e were
compared with the datasheet's row tables, which come from the whole run of
cb918ec (a run of c353e92, whose benches and circuits equal those of 10bf3c5,
gave the same figures). Each equals the earlier one to its printed digits
except those below, each for the cause given. Figures that no row reads were
compared only where listed.

.. list-table::
   :header-rows: 1
   :widths: 28 24 48

   * - Figure
     - 10bf3c5 → faf901e (tt / ss / ff)
     - Cause
   * - ``line.quarter_error_ps``, rise / fall
     - 1.947 / 0.335, 4.344 / 1.048, 2.485 / 3.729 → 1.902 / 0.03487,
       2.618 / 1.048, 1.735 / 1.859
     - The old figure was the worst of the lock code and fine 1 and 19, and
       came from fine 19 at every corner. At the lock code the old and new
       decks agree within 0.0001 ps.
   * - ``line.fine_range_ratio``
     - 0.9796 → 0.9794 at tt
     - KLU moved trim 00's fine-16 rising delay by less than 0.001 ps, which
       flipped its rounding to 0.01 ps in the copy table.
   * - ``bbpd.flip_skew_ps``
     - −2.524 → −2.77 at tt, −4.324 → −4.317 at ss, −1.73 → −1.727 at ff
     - The flip is the mean of the up and down flips, each read to ±0.25 ps.
       At tt the grid point at −2.52 ps was decided late going up and early
       going down in the old sweep (hysteresis −0.49 ps), and late both ways
       in the shorter one (0.01 ps), so both readings hold the flip within
       the sweep's precision. KLU alone does not move it.
   * - ``supply.wander_pp_ps``
     - 81.75 / 109.3 / 58.17 → 81.69 / 109.2 / 58.13
     - One ripple period sampled at 6.75° steps in place of two periods
       interleaved. On the old run's own delays the first period gives 81.69
       ps.
   * - ``loop.quarter_error_ps``, ``loop.wander_pp_ps``,
       ``loop.analog_power_mw``
     - quarter error 6.621 / 4.097, 9.056 / 2.351, 3.583 / 4.546 → 3.575 /
       1.176, 9.554 / 2.949, 5.1 / 2.977; wander 7.651 / 14.57 / 4.033 →
       6.312 / 14.48 / 3.487; power 1.564 / 1.249 / 1.995 → 1.558 / 1.25 /
       1.988 mW
     - The 20 ps step ceiling reads the master 3.7 to 4.0 ps longer, in the
       fit and on transistors alike, at 109 points a CK cycle. The lock moves
       from position 44 to 43 at tt and from 81 to 80 at ff, so the slave sits
       one fine step lower there. The same code at 15 ps gives the old figures
       within 0.07 ps and 0.001 mW. Model and transistors still settle alike
       (9, 9 and 6 update cycles).
   * - ``power_total_mw`` (goal)
     - 2.955 → 2.949 mW
     - The analog power at tt above.

**Further cuts.** The run of faf901e missed 90 minutes, so the match, model
and flow benches were cut further. Each change was run alone with
``signoff sim`` on an 8-core machine that carried other single-bench runs (a
load of 3 to 5), and the figures quoted are from those runs.

.. list-table::
   :header-rows: 1
   :widths: 14 56 30

   * - Bench
     - Change
     - CPU minutes
   * - match
     - The first three-copy run holds the searched code and its neighbour on
       the side of the searched fraction, in place of three codes. A further
       run holds only the codes up to the one that the measured master steps
       put nearest the target, and the lock code must still be bracketed by
       measured codes on one coarse code. A run ends where a further code
       would be set. Over the 30 samples the chosen code and trim equal those
       of the faf901e run, and 8 samples take a second run.
     - 0.79 of the old bench for a sample decided in one run and 0.85 over
       the 30 samples, from old and new runs side by side on two cores
       (run match30 of commit 2a3fb18 summed 36.20 under a load near 5)
   * - model
     - The detector flip comes from the loop bench's sweep from −9 to +9 ps
       at 1 ps after one calibration, in place of the detector bench's coarse
       and fine search. The model rows hold over −7 to 0 ps of offset at tt
       and ff, and over −7 to −1.85 ps at ss, on the saved copy tables. A
       trim that the model names runs without the top code, which no row
       reads, and its table is unchanged to the last digit.
     - 2.92 / 3.14 / 2.80, and 2.98 / 5.30 / 2.88 under the fault
       fine_output_nmos_width (cold_start_533 still 0 at ss)
   * - flow
     - Global routing cuts Metal2's capacity by 0.9 in place of 0.3, which
       leaves Metal2 to pin access and moves vertical wires to Metal4.
       Detailed routing then takes 4 iterations and 147 s in place of 5 and
       366 s, with no violation.
     - 4.36 against 7.90 for the old setting side by side (runs flow_final
       of commit f9c4653 and flow_base2)

**Trials not kept in this round.** A 20 ps step ceiling in the match decks
moved every copy delay by about +5 ps (the master by about +10 ps) for 26 %
less CPU in the three-copy deck (decks of samples 1, 7 and 25 of the faf901e
run, rerun by hand). The loop deck's setup cannot lose an update cycle,
because dll_ctrl's reset synchroniser releases the register block only after
the second update edge and the port takes one write an edge (an Icarus run of
dll_ctrl with the deck's timing lost an override word written at edge 1). A
flip sweep of ±6 ps in the loop bench saved 0.15 to 0.23 CPU minutes a
corner, but the ss flip lies 1.5 ps inside it and a miss runs the full
search, about 2 CPU minutes. KLU in the rollover bench gave 1.52, 1.49 and
1.36 CPU minutes against 1.67, 1.21 and 1.55 in the whole run, no clear
saving, and again moved the ff idle row from 1.412 to 1.418 steps. Every deck
reaches its operating point by gmin stepping, because the PSP model's internal
noise node leaves the first Newton matrix singular. Skipping the direct
iterations saves about 0.8 s on a three-copy deck only, so the options were
left as they are. Padding detailed placement by one site cut pin access from
34 to 13 s but lengthened the wire from 72 to 76 mm (flow run to detailed
routing), so it was not run through the bench.

**One lock search.** After the whole run below, the jitter bench's code
search was moved onto the match bench's lock search from two codes, with copy
S left out, so the two benches share one search and the three-code search is
gone. In ``signoff sim`` runs of the jitter bench at tt, ss and ff (runs
jit_tt, jit_ss and jit_ff) every figure equals that of the whole run of
d27393d, and so does every sample's figure of the match bench (run match_fl,
30 samples). The whole run was not repeated for this change.

**Whole run of d27393d on two cores.** The whole .ci/run of commit d27393d,
which holds the three cuts above, ran once on a clean clone with an empty
HOME and the locked limits beside it, under ``taskset -c 0,1``. It exited 0
in 89.6 minutes and 169.9 CPU minutes, within 90 minutes by 0.4 minutes. The
build took 0.4 minutes of wall time, the unit tests 0.7, signoff/fine_line.toml
4.4 (SIGNOFF PASS) and signoff/strobe_dll.toml 84.2, of which the spec items
72.7 and the faults 11.5 (SIGNOFF OPEN, as before, with all four planted
faults caught). The CPU minutes of each bench in that run, the bench's own
``cpu_minutes`` figure, are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Bench
     - tt
     - ss
     - ff
     - Sum
   * - loop
     - 19.91
     - 19.40
     - 19.59
     - 58.90
   * - match, 30 samples at tt (0.86 to 1.68 a sample)
     -
     -
     -
     - 33.09
   * - line
     - 4.29
     - 4.62
     - 4.17
     - 13.09
   * - model
     - 2.79
     - 3.08
     - 2.82
     - 8.69
   * - bbpd
     - 2.14
     - 2.52
     - 2.34
     - 7.00
   * - jitter
     - 1.89
     - 1.62
     - 2.73
     - 6.24
   * - rollover
     - 2.09
     - 1.53
     - 1.92
     - 5.53
   * - supply
     - 1.89
     - 1.80
     - 1.82
     - 5.52
   * - flow (no corner)
     -
     -
     -
     - 4.59
   * - ck_rx
     - 0.24
     - 0.24
     - 0.22
     - 0.70
   * - logic (no corner)
     -
     -
     -
     - 0.05
   * - Fault fine_output_nmos_width, model bench
     - 2.88
     - 5.38
     - 3.07
     - 11.33
   * - Fault bbpd_mo_sharpener_width, bbpd bench
     - 2.13
     - 2.29
     - 2.33
     - 6.74
   * - Faults of the logic, logic bench (two runs)
     -
     -
     -
     - 0.14
   * - fine bench of signoff/fine_line.toml
     - 2.21
     - 2.33
     - 1.94
     - 6.48

The spec items again kept both cores busy (143.4 CPU minutes in 72.7
minutes). The loop bench, unchanged since faf901e, read 19.4 to 19.9 CPU
minutes a corner, within its budget of 20, against 20.8 to 23.1 in the run of
faf901e. The other unchanged benches read between 7 % less (jitter) and 25 %
more (rollover) than in that run, so the speed of the cores moves a bench's
figure by about a quarter from run to run, and 0.4 minutes is a thin margin.
The fault phase packs less well than the spec items (18.2 CPU minutes in 11.5
minutes), because the model bench under its fault runs four trims at ss and
finishes last. Later benches must pay for themselves within this total.

**Figures that moved in the run of d27393d.** Every row figure and every
figure that a bench prints was compared with the run of faf901e. Each equals
the earlier one to its printed digits except those below. The 30 match
samples keep their lock codes and trims, and their figures moved by 0.01 ps
at most.

.. list-table::
   :header-rows: 1
   :widths: 28 24 48

   * - Figure
     - faf901e → d27393d
     - Cause
   * - ``match.slave_minus_master_ps``, 3 sigma of 30 samples
     - −19.42 to 19.643 → −19.42 to 19.638 ps
     - A code is now measured after another neighbour, or first after the
       operating point, which read up to 0.025 ps higher in run match30.
   * - ``flow.setup_slack_ns``, ``flow.hold_slack_ns``
     - slow setup 0.093 → 0.100 ns, fast hold 0.1235 → 0.1236 ns (slow hold
       0.1966 → 0.2048, fast setup 0.7953 → 0.7913)
     - Metal2 left to pin access: the wire moves from Metal2 (35.1 to 18.8
       mm) to Metal4 (3.6 to 18.8 mm), 72.1 mm in all against 71.1 mm, on the
       same placement and clock tree. The worst setup path is the same.
   * - ``flow.logic_power_mw``, ``power_total_mw`` (goal)
     - 1.391 → 1.3896 mW, 2.949 → 2.948 mW
     - Less switched wire: switching power 229.0 → 224.9 µW.
   * - ``model.detector_offset_ps`` (no row)
     - −2.77 / −4.317 / −1.727 → −2.506 / −4.522 / −1.496 ps
     - The loop bench's 1 ps sweep in place of the 0.5 ps search; it now
       equals the loop bench's own figure. The model rows hold.

1.15 Receiver wake, gated logic clocks and the transmission-gate unit
=====================================================================

The whole .ci/run of commit fa42d14 (two cores, ``taskset -c 0,1``) exited 0 in
74.7 minutes and 141.6 CPU minutes. signoff/fine_line.toml gave SIGNOFF PASS,
and signoff/strobe_dll.toml gave SIGNOFF OPEN with slave_idle_first_edge the
only open row (1.534, 1.629 and 1.416 fine steps at tt, ss and ff), both goals
met at 2.244 mW and the four planted faults caught.

The receiver woke 15 ps late at ss and −40 °C because its tail nodes and its
replica, not only the parked bias, started from the rails. The replica now runs
with EN low, the tails are doubled and the replica tails tripled. The wake
error is 0.339, 0.603 and 0.089 ps at tt, ss and ff in that run and 0.78 ps at
ss and −40 °C (ck_rx bench, schematic). Each receiver draws about 33 µA more at
tt, and rx_dqs 24.7 µA with EN low, so the analog power in the loop rose from
1.558 to 1.677 mW.

dll_ctrl clocks its register block, search and trim registers, each master
copy's code and the slave code through five sg13g2_lgcp_1 gates. The logic
power fell from 1.3896 to 0.5672 mW, and the slow setup slack from 0.100 to
0.0098 ns, because a gated flop's clock passes a latency buffer, the gate and
two tree levels (flow bench in the same run).

The transmission-gate unit of the plan (branch fine, 847f68b, extracted) met
the first edge after idle (0.075, 0.053 and 0.094 steps) but its drawn line
carried 15.0 fF on IN and 18.0 fF on MID against 6.2 and 7.9 fF, so the ss
code-0 delay reached 469.7 ps, the ss 533 MHz lock 0.10 steps above code 0 and
the rise-fall difference 9.23, 13.55 and 18.28 ps. It was not kept, and the
row stands in signoff/pending with this fourth attempt.

1.16 Loop start counted as tracking counts
==========================================

The loop bench started the master three positions above the probe's lock,
which it took as the upper code of the dither pair. The probe, the fit and the
model named a position by a code whose fine part stays within 2 to 17, while
tracking reaches a position from above with its fine part within 0 to 15. At
ff position 80 was held as coarse 4, fine 16, which reads late, but tracking
reaches it as coarse 5, fine 0, which reads early, so the loop dithered on
80 and 81 and the start at 83 lay three moves above the lower code.

The probe, the master-path fit, the model's lock and its alignment now name
every position by the code that tracking reaches from above. A move up from
fine 15 stays on its coarse code at fine 16, so where the probe's two codes
straddle a coarse boundary the code below the boundary at fine 16 is held as a
third code. The dither pair follows from a walk of the tracking rules over
the probe's readings (the fitted table stands in for codes the probe did not
hold), and the start is the code four positions above its lower code. A
reading that moves the pair runs the deck again from the moved start. The
model's detector offset is moved only as far as needed for the model to read
every probed code as the probe did. A unit test walks the vote filter on
synthetic tables whose 16 fine steps are 0.97 and 1.03 of a coarse step, with
the target in every interval around a coarse boundary, and finds four moves in
each case. The loop bench reports the moves from the start to the lower code
of the pair that the transistor loop dithers in, and an own row (loop_start)
holds them to four.

``signoff sim`` of the loop bench at tt, ss and ff on commit 40f0c89 (extracted
fine line, run on a loaded machine) started at positions 46, 16 and 84 and
dithered on 42/43, 12/13 and 80/81, four moves each. Transistors and model
settled in 9 update cycles at every corner (model_agreement 0 %). The quarter
error was 4.15, 9.16 and 4.61 ps and the wander 6.62, 14.26 and 2.95 ps. At ss
the start is now coarse 1, fine 0, where coarse 0, fine 16 stood before. The
CPU figures of these runs (35.3, 33.7 and 37.2 minutes) were read with six to
nine simulators on eight cores and are not comparable with those of a whole
run (section 1.14).

1.17 CPU cuts with every row kept
=================================

A clean-clone run of commit 49ff24e on two cores took 95.2 minutes and 181.4
CPU minutes (loop 61.5, match 36.8 for its 30 samples, line 17.1, the faults
18.6), against the 180 CPU minutes of the single-slave budget. The cuts below
keep every row, corner, mismatch sample, fault and check, and leave the loop
bench, its fit, its deck and the model's table untouched.

**Profile.** Each bench of commit 49ff24e was run once at tt with ``signoff
sim`` on an 8-core machine that carried other workers' runs (a load of 3 to
8, so the figures read 1.5 to 2 times those of the whole run). The decks were
then timed again by hand with ngspice's ``rusage``.

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - Bench (run)
     - CPU minutes, tt
     - Where it goes
   * - line (base_line_tt)
     - 8.95
     - Trim 00 deck 10299 time points, trims 01, 10 and 11 6359 each, quarter
       deck 1040 points of three copies. A one-copy point takes 3.4 Newton
       iterations at the 10 ps ceiling, and the deck's set-up and operating
       point 4.7 s of 119 s.
   * - model (base_model_tt)
     - 5.73
     - Blocks 5.59: the reduced line deck of trim 01 (8536 points), trim 00
       named by the model (6006), detector calibration (2438) and flip sweep
       (9678). The dll_ctrl runs under cocotb take 0.14.
   * - match, one sample (base_match2)
     - 2.62 and 3.39
     - Search deck 48 s by hand (2411 points, 11 s of set-up and operating
       point), three-copy deck 66 s (1055 points, 7.4 s reading and
       expanding the 180000 lines of the mismatch models, 8 s of gmin
       stepping in 658 iterations). Both samples took a second lock run.
   * - bbpd (base_bbpd_tt)
     - 5.12
     - Calibration 2438 points, coarse sweep 12067, fine sweep 12478, at the
       5 ps ceiling.
   * - jitter (base_jitter_tt)
     - 4.57
     - Search deck 2411 points, master lock deck 1055, path transient 1654,
       two batches of 16 .noise runs.
   * - supply (base_supply_tt)
     - 4.14
     - Search deck 2411 points, rippled run 13379.
   * - rollover (base_rollover_tt)
     - 3.78
     - Reference deck 1296 points, rollover deck 3158, idle deck 5157.

The code-line drivers are not the place to cut: a 3 kΩ linear driver in place
of each kit inverter took 20 % off a line deck but moved the falling-input
delays by up to 1.18 ps, because the unit switches couple the edges on IN
into the FINE lines.

**Changes.** Each change was run with ``signoff sim`` beside the unchanged
commit at the same time, one ngspice run each, so that both read the same
load. The CPU minutes are each bench's own ``cpu_minutes`` figure.

.. list-table::
   :header-rows: 1
   :widths: 14 58 28

   * - Bench
     - Change
     - CPU minutes, before → after
   * - match, supply, jitter
     - The code search runs trims 00 and 01 first. The fine range grows with
       the trim, so when trim 01 spans a coarse step or more, trims 10 and 11
       lie farther from it and are not run. Otherwise the whole search of
       four trims runs. The short deck is the start of the whole one, and its
       delays equal those of the whole deck to the last digit (samples 1 and
       2, runs base_match2 and new_match2). It holds 1479 time points against
       2411.
     - Search deck of sample 2 by hand, side by side, 47.9 → 36.5 s. Supply
       tt 4.334 → 3.924 and ss 3.364 → 3.001 (runs supply_tt_base,
       supply_tt_new, supply_ss_base and supply_ss_new), jitter tt 3.769 →
       3.551 and ss 3.531 → 3.423 (jitter_tt_base, jitter_tt_new,
       jitter_ss_base and jitter_ss_new). Trim 01 spans a coarse step at ss
       too, so neither ran the whole search.
   * - bbpd
     - The coarse sweep steps 5 ps within ±20 ps and 10 ps beyond, with the
       fine sweep spanning half the coarse gap that holds the flip and one
       fine step (±3 ps as before within ±20 ps, ±5.5 ps beyond). Every
       detector run ends half a period after the last CK# edge that a
       decision reads, in place of two periods. The calibration and the
       loop's and model's flip sweep keep their waveforms to the last digit.
     - bbpd tt 5.128 → 4.554 and ss 5.414 → 5.003 (runs bbpd_tt_base,
       bbpd_tt_new, bbpd_ss_base and bbpd_ss_new). Model tt 6.697 → 6.417,
       every figure unchanged (model_tt_base and model_tt_new).
   * - supply
     - The rippled run ends one strobe period after the window, within which
       every delay must end, in place of two.
     - with the search above

**Figures that moved.** Every figure of the match, supply and jitter benches
equals the earlier one to its printed digits in the runs above. The detector
bench's coarse sweep has fewer cycles ahead of the flip, which moved the
measured skews of its two neighbours by about a femtosecond, and so the
centre of the fine sweep. Its figures moved as below, far inside the ±0.25 ps
to which the sweep reads the flip.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Figure
     - tt, before → after
     - ss, before → after
   * - ``bbpd.flip_skew_ps``
     - −2.777 → −2.776 ps
     - −4.294 → −4.292 ps
   * - ``bbpd.flip_worst_ps``
     - −2.782 → −2.781 ps
     - −4.306 → −4.304 ps
   * - ``bbpd.current_ua`` (no row)
     - 73.17 → 73.13 µA
     - 67.70 → 67.69 µA

With the planted fault bbpd_mo_sharpener_width applied to a copy of this
commit, the detector bench at ss read a flip of −21.03 ps from the 10 ps gap
between −30 and −20 ps and a fine sweep of ±5.5 ps, so detector_flip still
fails under it (``signoff sim`` run fault_bbpd_ss). The fault runs of the
whole sign-off run were not repeated.

**Not cut.** The loop bench and the model bench, whose blocks come from the
line bench's reduced table and the detector's calibration and flip sweep,
were left to the changes made to the loop bench alongside; the model bench
gains only the shorter detector runs. The line bench's rows read every code
at every trim (copy_rise_fall), so its sweeps stay whole. A three-copy match
deck cannot lose a device or its warm cycle without moving the sample's
mismatch draws or its figure (section 1.14). The places that remain, each
of which moves figures, are the match bench's second lock run (8 of 30
samples in the run of d27393d), the supply bench's ten settling periods, and
the operating point of the mismatch decks, where source stepping took 350
iterations against 658 for gmin stepping on a three-copy deck but can leave
the detector's flip-flops in another state.

**Whole run on eight cores.** The whole .ci/run of commit e6e2f43 ran once,
on a clean clone in a folder whose path holds capitals and a space, with an
empty HOME and the locked limits beside it, on all eight cores. It exited 0 in
64.8 minutes and 309.2 CPU minutes, with the loop bench at 33.90, 32.33 and
34.63 CPU minutes a corner, the 30 match samples at 55.06, the line bench at
27.98 and the four faults at 36.30. Every bench read 1.5 to 1.9 times its
CPU in the two-core run of 49ff24e, although only the cuts above changed
them, and the loop bench read 35.3, 33.7 and 37.2 minutes in ``signoff sim``
runs beside other simulators on the same machine, so the CPU figure depends
on how many simulators share the host. The cuts above are worth about 5 CPU
minutes, and a two-core run of this version was not made, so the run's CPU
budget stands in signoff/pending as unmet on the only measurement.

**Load against machine.** One line deck of that run (trim 00 at tt, 10299
time points) was run again by hand on the same machine, once alone and then
as eight, four and two copies at once on the otherwise idle eight cores. Alone
it took 156.2 CPU seconds, as eight copies 174.3 to 187.6 seconds each, as
four 162.9 to 170.1 and as two 180.9 and 181.7. In the whole run the same
deck took 189 seconds of wall time beside the other benches. Two copies read
as slow as eight, so the number of simulators at once does not set the
figure, and the machine's own speed moved by about a sixth within the same
half hour. The profile above read 119 seconds for this deck under a load of
3 to 8 on the machine of that session, against 156 seconds alone here. The
CPU figure of a whole run therefore moves with the machine and the time it
runs by a third or more, and the two-core run of 49ff24e was made on a
faster one.

**KLU in the rollover bench.** The rollover and idle decks now use KLU, as the
other transient decks do. Side by side with the unchanged commit (runs
roll_base_C and roll_klu_C, NMOS-switched line, one core each), the bench took
2.886 against 3.576 CPU minutes at tt, 2.892 against 2.930 at ss and 2.53
against 3.358 at ff. Every figure kept its printed digits except three:
the first edge after 3 µs of idle moved from 1.066 to 1.069 steps at tt and
from 1.042 to 1.047 at ff, the row's first edge after idle at ff from 1.416
to 1.414 steps, and the rollover delay error at tt from 0.8125 to 0.8126 ps.

**Whole run of 4610411.** The whole .ci/run of commit 4610411, whose decks
are those of e6e2f43 but for the rollover bench's KLU, ran on a clean clone
on all eight cores of the same machine five hours later. It exited 0 in
76.9 minutes and 385.0 CPU minutes, with every figure of e6e2f43 repeated
except the rollover bench's first edge after idle at ff (1.414 steps), and
every bench's CPU about a quarter higher (loop 38.00 to 41.43 minutes a
corner, line 38.37, match 73.37 over its 30 samples).

1.18 Transmission-gate IN half, schematic trial
===============================================

The IN half of every unit was switched through a transmission gate (XSI on
FINEk, XPI on its complement from a minimum inverter inside fine_line), with
the MID half's NMOS switch and capacitor kept, on branch fine-tg (commit
07379b5), which is kept in the history without its changes. The coarse line's
last stage, XB0, became an sg13g2_inv_4 in place of the NAND2 with a tied
input there. Every figure below is a schematic figure with estimated wiring.
The fine line was not redrawn, so the product's netlists, its drawn line and
every figure of the extracted line in sections 1.7 to 1.9 and 1.15 stay those
of the NMOS-switched unit, and slave_idle_first_edge stays in signoff/pending
with this trial as its fifth attempt.

All runs in this section are by hand: the line and rollover benches' own
functions on a netlist of the spice/ cells with the fine line (and for the
tap, the coarse line) replaced by a variant, one ngspice run at a time per
trim. Each run is named by its folder under build/trials.

**Cost of a femtofarad.** A 1 fF capacitor to VSS on IN or on MID inside
fine_line was added to the schematic of the previous commit, and one copy was
stepped through codes 0/0, 1/0, 1/2 and 0/19 at trim 01 in the line bench's
one-copy transient (ss, runs cost_base, cost_in1 and cost_mid1). Code 1/2 is
the 533 MHz lock on that schematic. The added delay of each copy edge, keyed
by the copy's input edge, is listed below in ps, with the same runs on the
inv_2 tap for comparison (cost_inv2_base, cost_inv2_in1, cost_inv2_mid1).

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Load, tap
     - Code 0, rise / fall
     - Code 0, mean
     - Lock 1/2, rise / fall
     - Lock 1/2, mean
   * - 1 fF on IN, NAND2 tap
     - 4.97 / 3.77
     - 4.37
     - 4.89 / 3.75
     - 4.32
   * - 1 fF on MID, NAND2 tap
     - 1.81 / 2.94
     - 2.37
     - 1.96 / 2.92
     - 2.44
   * - 1 fF on IN, inv_2 tap
     - 2.95 / 3.73
     - 3.34
     - 2.84 / 3.73
     - 3.28
   * - 1 fF on MID, inv_2 tap
     - 1.68 / 2.89
     - 2.28
     - 1.71 / 2.89
     - 2.30

The 533 MHz lock row counts from the mean of the two code-0 delays, so with
the NAND2 tap a femtofarad on IN costs 4.37 ps of the lock and one on MID
2.37 ps, a ratio of 1.84. The 25.6 ps that the ss lock can give (13.16 steps
above code 0 on the drawn line against 9, at 6.16 ps a step) then allow about
5.9 fF on IN. The twenty PMOS switches alone, off at code 0, raised the
worse code-0 delay by 12.4 ps and lowered the lock by 1.85 steps (11.4 ps of
the mean), runs cal_nmos_w and tg0_w below, which leaves about 14 ps, or
3.2 fF on IN, for the complement lines, the longer IN bus and the coupling of
the unit-node links.

**Schematic with estimated wiring.** The candidates carry the wiring of the
drawn line as lumped capacitors to VSS in a variant netlist: 6.5 fF on IN
(6.2 fF extracted plus 0.3 fF for the PMOS drains' wiring), 7.87 fF on MID,
1.98 fF on OUT, 0.5 fF on each IN unit node (the node link, design review,
section 6, RE3) and 0.39 fF on each MID unit node. The NMOS-switched unit of
the previous commit with the extracted figures lumped this way (run
cal_nmos_w) read 404.1 ps at code 0 and 10.55 steps of lock at ss against
387.9 ps and 13.16 steps on the extraction, because coupling to nets that
do not switch is counted as a load to ground. Delays on this schematic are
therefore compared as differences from cal_nmos_w. The trials at ss (line
bench figures) are listed below. The last is the best candidate.

.. list-table::
   :header-rows: 1
   :widths: 40 12 10 22 8 8

   * - Run and change
     - Code 0 (ps)
     - Lock (steps)
     - Range, trims 00 to 11
     - Rise-fall (ps)
     - Step (ps)
   * - cal_nmos_w, previous unit, 0.49 fF a node
     - 404.1
     - 10.55
     - 0.952 to 1.184
     - 7.25
     - 6.83
   * - tg0_w, PMOS beside each IN switch, nothing re-centred, 0.99 fF a node
     - 416.5
     - 8.70
     - 1.816 to 2.059
     - 64.63
     - 13.59
   * - a1_w, as tg0_w with XCI and the IN trims shorter
     - 418.9
     - 8.36
     - 1.746 to 1.897
     - 70.31
     - 13.18
   * - b1, IN capacitors at minimum, 0.5 fF a node
     - 418.0
     - 8.50
     - 1.354 to 1.483
     - 53.88
     - 9.99
   * - b2, as b1 with MID bare
     - 412.0
     - 9.69
     - 1.045 to 1.118
     - 25.00
     - 7.04
   * - b3, IN capacitors as before, MID bare
     - 412.0
     - 9.69
     - 1.257 to 1.424
     - 16.02
     - 8.11
   * - e1, inv_2 tap, XN1 1.85 µm, IN capacitors as before
     - 381.7
     - 15.87
     - 1.212 to 1.440
     - 64.35
     - 8.18
   * - e2, as e1 with IN capacitors at minimum
     - 381.7
     - 15.87
     - 1.016 to 1.121
     - 39.64
     - 6.64
   * - e4, as e2 without XCM
     - 381.7
     - 15.87
     - 0.979 to 1.086
     - 45.98
     - 6.78
   * - v2, inv_4 tap, XP1 4 µm, XN1 1.85 µm, XCI 0.3 × 0.45 µm, IN trims 0.3 µm wide, XCM 0.28 µm long
     - 358.9
     - 17.88
     - 0.947 to 1.085
     - 8.61
     - 6.77
   * - x195, as v2 with XN1 1.95 µm (best)
     - 358.4
     - 18.14
     - 0.937 to 1.074
     - 4.15
     - 6.78

**Full swing on the falling IN edge.** Behind a transmission gate the unit
node follows IN to VDD, so its linear charge (wiring, junctions, the PMOS
channel) now also moves on the falling IN edge before the first inverter
trips, and with the NAND2 tap that edge runs through a two-NMOS stack at
4.97 ps/fF against 3.77 on the rising edge. The rising copy input then took
40 to 60 ps more over the fine range than the falling one (tg0_w, b1). The
MOS capacitor XC loads the other edge, but balancing the node's linear
charge with it needed about twice the fine range (b3 and the estimate from
b1 to b3), and dropping the MID half, which loads the rising MID edge, still
left 16 to 25 ps. A unit alone cannot hold both the range and the balance
with the NAND2 tap, so delay and balance were recovered in the copy's code-0
path as the plan allows: XB0 became an inverter, which drives the falling IN
edge through one NMOS. The inv_2 tap (e1 to e4) cut the code-0 delay by
22 ps and turned the tilt to the falling input. The inv_4 tap, whose input
loads a0 about twice as much, drives both IN edges harder, halved the cost
of every unit and let XC and XCM grow back until the two edges take equal
shares of each step. XP1 at 4 µm and XN1 at 1.95 µm then centre the rise-fall
difference. XB0 keeps its place in every code's path, so the coarse step
does not move (96.99 to 99.42 ps at ss against 97.02 to 99.42).

**Figures of the best candidate.** The schematic with estimated wiring gives the
figures below (line and rollover bench runs x195 at tt, ss and ff).

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - ss
     - ff
   * - First edge after idle, worse burst (fine steps)
     - 0.091
     - 0.080
     - 0.070
   * - Copy delay at code 0, worse edge (ps)
     - 255.2
     - 358.4
     - 186.3
   * - 533 MHz lock above code 0, least over trims (steps)
     - 48.72
     - 18.14
     - 86.81
   * - Rise-fall difference, every code and trim (ps)
     - 5.73
     - 4.15
     - 3.33
   * - Rise-fall at fine 0 / fine 20, trims 00, 01, 10, 11 (ps)
     - 2.1 / −2.6, 2.1 / −3.5, 2.1 / −3.2, 2.1 / −3.7
     - 0.5 / 2.1, 0.5 / 1.7, 0.5 / 2.7, 0.5 / 2.4
     - 2.1 / −0.6, 2.1 / −1.2, 2.1 / −1.1, 2.1 / −1.5
   * - Fine range, mean edge, trims 00 to 11
     - 0.986, 1.042, 1.099, 1.151
     - 0.937, 0.983, 1.031, 1.074
     - 0.989, 1.052, 1.114, 1.172
   * - Fine range at the kept trim, worse edge
     - 0.956 (00)
     - 0.981 (01)
     - 0.967 (00)
   * - Largest fine step at the kept trim (ps)
     - 4.67
     - 6.78
     - 3.48
   * - DNL at the kept trim (LSB)
     - 0.109
     - 0.140
     - 0.119

With XN1 at 1.85 µm (run v2) the difference reached 10.73 ps at tt, at the
top code of trim 11, and 8.61 ps at ss, so XN1 went to 1.95 µm.

The first edge after idle is 0.091, 0.080 and 0.070 steps at tt, ss and ff
(0.058 at ss in the review's check with nothing re-centred), the rollover
delay 0.02 to 0.04 steps and no runt. Against cal_nmos_w the worse code-0 delay at
ss is 45.7 ps shorter and the lock 7.6 steps higher, which puts the drawn
line at about 342 ps and 20.8 steps if its wiring stays as estimated. The
trims are 4.5 to 6 % apart against 7 to 9 % before, because XC grew while the
trim devices kept their lengths, and at tt and ff trim 00 reads 0.986 and
0.989, so no setting lies below 1 there. The extracted line must show
whether the trims still bracket R of 16.

**Not yet done.** The layout is not redrawn, so DRC, LVS, the fine bench on
the extracted line and every bench of signoff/strobe_dll.toml on it are not
run, and the fault fine_output_nmos_width, rebuilt on the branch to apply to the
new netlist, is not yet checked. Its code-0 delay is now about 45 ps shorter at
ss, so the fault may no longer move the 533 MHz lock enough for
cold_start_533 to fail. Transmission gates on both halves and PMOS units on
both halves were not compared, because the best candidate meets the budget on
the schematic. At the 1.65 µm unit pitch the PMOS cannot share a well row
without its node link or a complement line crossing IN, so the next drawing
puts a small NWell beside each unit's switch, level with it, with a 0.62 µm
Metal1 jog as the node link and the inverters inside the unit column, at
about a 1.84 µm pitch (about 0.7 fF more on IN and 0.9 fF on MID).

This candidate is drawn in section 1.19, at a 2.26 µm pitch, and is now the
product's fine line.

1.19 Drawn transmission-gate IN half
====================================

The best candidate of section 1.18 (run x195) was drawn by layout/fine_line.py
on branch fine-draw (commit 6c3c446, with its crossings on branch cross,
commit 16570a4). The closed loop at tt did not lock on it at first (below),
because of the loop deck's time step, and the line entered the product once
section 1.20 had mended the deck. The drawing has its schematic unchanged: XPI beside every XSI, the complement of each
FINE line from a minimum inverter (XFN, XFP) inside fine_line, XCI 0.3 × 0.45
µm, the IN trims 0.3 µm wide, XCM 0.28 µm long, XP1 4 µm, XN1 1.95 µm and the
coarse line's XB0 an sg13g2_inv_4. Every figure below comes from the extracted
fine line (capacitance only) in all three copies, with every other block as
schematic.

**Floorplan.** The units stand on a 2.26 µm pitch. The NMOS strip of each half
is as in section 1.7, but the bused gates (TRIM1, TRIM0, VDD) take their
contacts left of the strip, so that FINE, its complement and the PMOS column
all lie right of it and no line crosses a strip or the IN bus. XSI's gate runs
right and down beside the strip to its FINE pad, which sits about 0.8 µm below
the node link. The PMOS column stands in a small NWell beside the IN half: XPI
level with XSI, its source joined to the riser by a straight 1.24 µm Metal1
link and its drain on a Via1 under the IN bus, then the well tap and XFP, whose
source and the tap take VDD from the VDD gate bus. XFN stands in the same
column below the tie row, with its source on a tie contact. The FINE Metal1
line passes the gate pads of XFP and XFN and drops to Metal2 across the MID
half as before. The complement line (Metal1) runs from the XFN drain past the
XFP drain to the XPI gate contact, which lies under no part of the IN bus. Each
well encloses its P+ by 0.31 µm (NW.c) and its tap by 0.24 µm (NW.e), and keeps
0.42 µm from its own unit's strip (NW.d asks 0.31 µm).

**Pitch.** At the 1.84 µm pitch of section 1.18 the column holds XPI and its
well but not the complement inverter, and with FINE left of the strip either
FINE or the complement would have to cross the strip, the unit node or the IN
bus to reach XPI's gate. With the bused contacts moved left, the pitch is set
by the complement line, the column and the next unit's bused contacts.

**Checks.** DRC is clean (kit deck, antenna and density rules not run), LVS
matches with 250 devices, and ``taskset -c 4-7 signoff run
signoff/fine_line.toml`` gave SIGNOFF PASS (run build/signoff/draw_fine_5,
area 419.46 µm²). The net totals of that extraction, summed by
``layout/net_caps.py``, are listed below beside the NMOS-switched line of
section 1.9.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Net
     - NMOS-switched line (fF)
     - Drawn line, draw_fine_5 (fF)
   * - IN
     - 6.20
     - 8.51
   * - MID
     - 7.87
     - 8.87
   * - OUT
     - 1.98
     - 1.98
   * - Each IN unit node (i0 to i19)
     - 0.462 to 0.496
     - 0.726 to 0.754
   * - Each MID unit node (m0 to m19)
     - 0.378 to 0.403
     - 0.440 to 0.452
   * - Each complement line (fine0_n to fine19_n)
     -
     - 1.12 to 1.40
   * - All wiring of the block
     - 94.3
     - 133.5

IN carries 2.3 fF more than the kept line and about 1 fF more than the 6.5 to
7.5 fF that section 1.18 budgeted. Of its 8.51 fF, 3.35 fF go to VDD, mostly
where the IN bus crosses the twenty wells, 2.86 fF to VSS, 1.46 fF to the
unit nodes (0.073 fF each, from the XSI and XPI drain pads beside the risers
and links) and 0.5 fF to the complement lines. The IN unit nodes carry 0.25
fF more than the 0.5 fF of the candidate's estimate. Of the 0.753 fF on i5,
0.17 fF go to VDD, 0.13 fF to FINE5, 0.08 fF to each trim and 0.11 fF to the
two complement lines around it. The inverter tap still leaves the line within
every row, as listed below.

**Heavy unit nodes in the first drawing.** The first layout that passed DRC
and LVS (run build/signoff/draw_fine_3) stood on a 2.16 µm pitch with the
bused gate contacts 0.18 µm from the riser and the XSI FINE pad just below the
node link. It carried 0.876 to 0.914 fF on each IN unit node and 0.555 to
0.570 fF on each MID node, with IN at 8.32 fF and MID at 8.71 fF, because the
contacts and the FINE pad coupled to the risers (0.20 fF from i5 to FINE5 and
0.11 to 0.12 fF to each trim). The contacts moved 0.1 µm further out and the
FINE pad down to 1.7 µm, which brought the nodes to the figures above for
0.19 fF more on IN and 0.16 fF more on MID at the 2.26 µm pitch (runs
build/signoff/draw_fine_4 and draw_fine_5).

**Rule errors of the first drawings.** The first DRC runs (draw_fine_1 and
draw_fine_2) found a well tap below the minimum Activ area (Act.d, now 0.41
µm wide), bused-contact and drain pads below the minimum Metal1 area (M1.d,
now taller), Via1 without Metal1 end caps on the FINE and VDD pads (V1.c1),
the two tie contacts of a unit too close (Cnt.b) and the taller MID contact
pads too close to each other (M1.b, now 0.22 µm wide and 0.41 µm tall). LVS
matched at its first run.

**Figures.** The rows of the line, rollover and fine benches on the drawn line
are listed below against the whole .ci/run of commit e6e2f43 (README section
1), which simulated the NMOS-switched line. The new figures come from
``taskset -c 4-7 signoff sim signoff/strobe_dll.toml line --corner C --out
build/signoff/draw_line_C`` (and the same for rollover), and the fine bench
from run draw_fine_5.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Row, e6e2f43 → drawn line
     - tt
     - ss
     - ff
   * - First slave edge after idle (fine steps)
     - 1.534 → 0.0920
     - 1.629 → 0.0874
     - 1.416 → 0.0598
   * - Slave delay after a rollover (fine steps)
     - 0.1837 → 0.0265
     - 0.2097 → 0.0370
     - 0.1632 → 0.0215
   * - Copy delay at code 0 (ps)
     - 272.8 → 249.2
     - 387.8 → 352.1
     - 199.7 → 181.1
   * - Copy delay at the top code (ps)
     - 1418 → 1394
     - 1987 → 1952
     - 1042 → 1028
   * - Coarse step, min / max (ps)
     - 69.32 / 71.11 → 69.34 / 71.15
     - 97.01 / 99.42 → 96.98 / 99.42
     - 51.35 / 52.64 → 51.33 / 52.73
   * - 533 MHz lock above code 0 (fine steps)
     - 44.47 → 49.82
     - 13.16 → 18.93
     - 83.02 → 88.18
   * - Copy rise-fall difference, every code and trim (ps)
     - 5.93 → 6.51
     - 7.89 → 6.94
     - 7.87 → 3.52
   * - Largest fine step at the kept trim (ps)
     - 4.65 → 4.89
     - 6.79 → 7.29
     - 3.56 → 3.57
   * - Trimmed fine range, copy
     - 0.9788 → 0.9794
     - 1.021 → 0.9825
     - 0.9711 → 0.9703
   * - Fine-line DNL, copy (LSB)
     - 0.0899 → 0.1606
     - 0.143 → 0.1927
     - 0.0974 → 0.1656
   * - Quarter error at the 400 MHz lock, rise / fall (ps)
     - 1.82 / 0.0001 → 1.763 / 0.533
     - 2.719 / 1.085 → 2.096 / 0.964
     - 1.651 / 2.117 → 1.416 / 0.354
   * - Trimmed fine range, drawn line (fine bench)
     - 0.9693 → 1.014
     - 1.021 → 1.026
     - 0.9718 → 0.9907
   * - Fine-line DNL, drawn line (fine bench, LSB)
     - 0.0849 → 0.1483
     - 0.1404 → 0.1877
     - 0.0987 → 0.1458

Every row is met at every corner, and slave_idle_first_edge, open on every
earlier drawn line, is met with at most 0.092 fine steps against 1. The rise-fall
difference at fine 0 and at fine 20 (rising less falling copy input, at the
line bench's fine-table coarse code) is listed below for each trim.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Trim
     - tt (ps)
     - ss (ps)
     - ff (ps)
   * - 00
     - −0.1 / −2.2
     - −2.2 / +4.5
     - +0.5 / −0.8
   * - 01
     - −0.1 / −3.4
     - −2.2 / +3.3
     - +0.5 / −1.7
   * - 10
     - −0.1 / −3.4
     - −2.2 / +3.8
     - +0.5 / −1.7
   * - 11
     - −0.1 / −4.3
     - −2.2 / +2.9
     - +0.5 / −2.4

The trims read 0.960, 0.996, 1.042 and 1.075 at ss and 0.996 to 1.137 at tt,
so they still bracket one coarse step at every corner. The largest fine step at
ss is 7.29 ps against the own row's 7.3 ps, because the heavier IN unit nodes
raised every step by about 0.5 ps, and the DNL rose from 0.14 to 0.19 LSB.
Both hold, but the fine step has only 0.01 ps to spare at ss and was not
rerun at the crossed corners.

The CPU minutes of each run, from its command.log, are 11.07, 12.08 and 10.17
for the line bench at tt, ss and ff (9.31, 9.88 and 8.79 in the run of
e6e2f43), 3.23, 2.98 and 3.79 for the rollover bench (2.92, 2.34 and 2.81),
and 5.48, 5.85 and 5.21 for the fine bench. Each bench ran with three others
beside it on four cores.

**Other benches at ss.** The detector made its four decisions right with a
flip skew of −4.256 ps (−4.292 ps in the run of e6e2f43), the jitter estimate
read 1.789 ps (1.801 ps) and the supply wander 102.9 ps (102.8 ps, a stretch
row still missed and pending), runs build/signoff/draw_bbpd_ss, draw_jitter_ss
and draw_supply_ss, at 6.43, 6.08 and 5.47 CPU minutes.

**Fault fine_output_nmos_width.** The patch was rebuilt on the new layout
script, whose inverter table now names XN1 and XP1 at 0.975 and 2 µm a finger,
and it plants the same bug as before: XN2 entered as 0.9 µm on two fingers in
the schematic and the layout script alike. On a patched copy of the worktree,
``signoff sim signoff/strobe_dll.toml model --corner ss`` read
cold_start_533_trimmed = 0, so cold_start_533 fails and the fault is caught
(14.21 CPU minutes), although the unpatched code-0 delay at ss is 35.7 ps
shorter than on the NMOS-switched line. The unpatched model bench at ss
(run build/signoff/draw_model_ss, 9.42 CPU minutes) settles in 96 cycles,
locks from reset in 1.68 µs and starts cold at 533 MHz with the trim
accepted, as in the run of e6e2f43.

**Closed loop at ss.** The transistor loop (run build/signoff/draw_loop_ss,
46.1 CPU minutes with three other runs beside it, against 32.33 in the run of
e6e2f43) locks and starts four moves above the lower code of its dither pair.
Its quarter error in lock is 1.907 ps on the rising strobe edge and 1.495 ps
on the falling one (9.164 and 2.925 ps before), and the slave wander 0.149 ps
(14.26 ps), because the first rising strobe edge of a burst no longer comes
late. The analog power is 1.364 mW (1.326 mW), and the model agrees on the
settling within 0 %.

**Match at tt.** Over 30 mismatch samples the slave less half the master
reads −20.58 to 20.30 ps as mean ± 3 sigma (−20.21 to 21.63 ps before), run
build/signoff/draw_match_tt, 73.6 CPU minutes over the samples with two
samples at a time beside two other runs (55.06 in the run of e6e2f43).

**Closed loop at tt, missed.** The loop bench at tt (run
build/signoff/draw_loop_tt, 40.85 CPU minutes) did not lock: it started three
moves above the lower code of its dither pair instead of four, settled in 16
cycles against the model's 9 (43.75 %), and read 0 for lock_typical and
lock_corners, with a quarter error of 1.845 ps, a wander of 0.058 ps and an
analog power of 1.716 mW (1.677 mW before, so the total would be about
2.283 mW against the own goal of 2.25 mW). The probe and the fit both put the
lock at position 49. The cause is given below.

**Cause of the miss at tt.** The probe read code 49 (coarse 3, fine 1) late
and code 48 early, and in tracking the loop went down from 52 to 48, back up
to 49 and on to 50, so two moves in one direction restarted the lock count and
the run ended before eight quiet update cycles. The skew of MO against CK#,
read from the deck's own waveforms, was 1.40 to 1.55 ps at code 49 between
read bursts and −0.25 to 0.41 ps during and after them, with the decision
flipping between those values, against −7.0 to −8.8 ps at code 48 and about 8
to 10 ps at code 50. The lock target of this line at tt thus lies within about
1 ps of code 49, and something moved the master by 1.6 ps while the strobe was
active. The deck's supplies are ideal and the copies share no bias, and every
time step of the deck sits at its 20 ps ceiling, MO and CK# edges included
(105 points a CK cycle between bursts, 117 during them, where the strobe
sources add their corners). The master-path deck of the fit at tt was
therefore run again by hand with one more source, a pulse train with 100 ps
edges every 938.1 ps into a 1 kΩ resistor and nothing else, and its 73 master
delays moved by −1.15 to +2.23 ps (a standard deviation of 0.92 ps) against the same deck without
it (runs gridtest_base and gridtest_dummy, by hand).
The shift is therefore numerical: with steps at the ceiling, the place of the
time grid against the edges sets the master delay to about ±2 ps, and the
strobe sources move the grid. The NMOS-switched line had its tt lock far
enough from a code that this did not show. The mend belongs to the loop
bench, which must resolve the master to well under a picosecond wherever its
lock falls (a finer step at the MO and CK# edges, or source corners on the
grid of CK), and the drawn line was held back until the bench was mended
(section 1.20).

**Crossings.** ``make crossings`` and ``make crossings-drawn`` ran on the drawn
line (commit 61bcd3d, figures recorded on branch cross, commit 16570a4). The
copy's rise-fall difference read 16.49 ps at ss_cold (falling input the
longer, at the top code of trim 11), 5.82 ps at ff_hot_low, 7.42 ps at
ss_fast_passives and 3.92 ps at ff_slow_passives, so the crossing miss moves
from the hot fast corner to the cold slow one. The first edge after idle read
0.043 to 0.087 steps, the largest fine step at most 7.28 ps, the 533 MHz lock
at least 19.68 steps above code 0, and every other block figure held.

**Not run.** The jitter, supply and detector benches at tt and ff, the loop
bench at ff and a whole sign-off run were not run on the drawn line until the
mend of section 1.20, after which the whole run of b56ac5f ran them all.

1.20 Time step of the loop deck and the strobe's corners
=======================================================

Section 1.19 traced the missed lock at tt on the drawn line to the loop
deck's time grid. The master-path deck of that run's fit (nine codes, copies
A and B, extracted drawn line, tt) was therefore run by hand at several step
ceilings and tolerances, each once as written and once with the extra pulse
source of section 1.19 (100 ps edges every 938.1 ps into a bare 1 kΩ
resistor, its corners 188 ps away from those of the CK driver), which moves
the time grid and nothing else. Each delay is the mean of the two CK cycles
that the fit reads at a code. The reference is a 5 ps ceiling with trtol 1
and reltol 1e-3, whose two runs agree within 0.01 ps. The CPU seconds come
from seven or eight such decks at once on the eight cores (runs grid_s20t7 to
grid_s5t1, by hand), so they compare with each other and not with a whole
run.

.. list-table::
   :header-rows: 1
   :widths: 30 18 30 22

   * - Ceiling and tolerances
     - CPU s, without / with the pulse
     - Shift by the pulse over the nine codes, standard deviation (range), ps
     - Mean delay less the reference, ps
   * - 20 ps, trap, trtol 7 (the loop deck until now)
     - 183.5 / 221.0
     - 0.78 (−1.14 to +1.26)
     - +10.49
   * - 20 ps, trtol 1
     - 211.5 / 227.6
     - 0.27 (−0.69 to +0.30)
     - +10.04
   * - 20 ps, trtol 1, reltol 1e-3
     - 300.6 / 306.2
     - 0.33 (−0.46 to +0.60)
     - +6.70
   * - 20 ps, Gear
     - 181.8 / 199.8
     - 0.53 (−0.52 to +1.13)
     - +27.26
   * - 30 ps, trtol 2
     - 190.2 / 198.0
     - 1.19 (−3.80 to +0.41)
     - +22.15
   * - 40 ps, trtol 1
     - 259.6 / 262.3
     - 0.94 (−2.17 to +0.79)
     - +13.65
   * - 15 ps, trtol 7
     - 219.9 / 234.0
     - 0.20 (−0.63 to +0.11)
     - +5.77
   * - 15 ps, trtol 1
     - 238.7 / 246.2
     - 0.21 (−0.66 to +0.05)
     - +5.59
   * - 12 ps, trtol 7
     - 261.6 / 285.3
     - 0.11 (−0.03 to +0.29)
     - +3.31
   * - 10 ps, trtol 7 (the line bench's ceiling)
     - 301.4 / 306.1
     - 0.04 (−0.10 to +0.04)
     - +2.15
   * - 5 ps, trtol 1, reltol 1e-3 (reference)
     - 548.5 / 545.2
     - 0.01
     - 0

A coarser step costs no less: at 30 and 40 ps the step is cut back more
often than it grows, so the deck takes as long or longer, and the master
runs 13.7 to 22.2 ps long. A tighter truncation tolerance at 20 ps cuts the
grid shift to a third but keeps the master 10 ps long, because every step
still sits at the ceiling. The ceiling sets the bias, and the bias is what
the extra source moves: its corners are breakpoints, after each of which
ngspice cuts the step to a tenth of the gap to the next, so the few extra
points it adds near the edges shorten the master locally.

**Loop at 15 ps.** With the ceiling at 15 ps in the loop deck and the fit
(runs l15_loop_tt, l15_loop_ss and l15_loop_ff, two cores each, three at
once), the loop at tt locked four moves above the lower code of its dither
pair, with a quarter error of 2.914 ps, a wander of 0.115 ps and an analog
power of 1.717 mW, at 52.3 CPU minutes against 39.3 in the whole run of
4610411. At ff it missed as tt had at 20 ps: the fit put code 87 only
0.57 ps late of the target, the probe read it late, and in tracking the loop
went down from 90 to 86, back up to 87 and on to 88 once the reads ran, so
it started three moves above its pair and never flagged lock. At ss the probe
disagreed with the fit and a second deck started, and that run was stopped
unfinished when the cause below was found.

**Cause: strobe corners beside the CK corners.** The read bursts began a
quarter period after an update-cycle boundary, 469 ps, while the CK sources
start their edges at 500 ps, so every strobe corner stood 31 ps before a CK
corner, where the master path takes its edge. During the reads each CK edge
therefore met a breakpoint 31 ps earlier and the steps after it, and the
master read shorter than in the probe, which ran before any burst. A pulse
source whose corners lie on the CK driver's corners (run grid_al0, 20 ps)
moved the nine master delays of the fit's deck by 0.000 ps at the same CPU
(183.9 s against 183.5), and one whose corners lie 31 ps before them (run
grid_al31) by −0.70 ps on average (−1.86 to −0.07 ps over the nine codes,
every one shorter) at 206.3 CPU s.

**Mend.** The strobe pair, dqs_en and rd_hold of the loop deck now take
every corner from the CK sources' own written period and flat top
(``Schedule.ck_edge_ps``): each burst starts on the CK rising edge that
starts its update cycle, with its preamble, gate and hold one, one and a half
and nine CK periods before it, and a unit test holds every strobe, gate and
hold corner on a CK corner. The ceiling is back at 20 ps, since
with no strobe corner of its own the grid is the same in the probe and in
tracking.

With the mend, the loop bench at 20 ps (runs al_loop_tt, al_loop_ss and
al_loop_ff, two cores each, four runs at once) locked at tt, ss and ff four
moves above the lower code of its dither pair and settled in 9 update cycles
as the model did (0 %). The table below gives its figures on the drawn line.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - Lock position, probe and fit
     - 49
     - 19
     - 86
   * - Quarter error in lock, rise / fall (ps)
     - 0.204 / 1.681
     - 1.738 / 1.417
     - 1.816 / 1.818
   * - Slave wander in lock (ps)
     - 0.016
     - 0.015
     - 2.526
   * - Analog power in the unbroken read (mW)
     - 1.704
     - 1.364
     - 2.246
   * - CPU minutes of the bench
     - 41.84
     - 40.56
     - 43.25

The 15 ps ceiling is not kept, because it cost a third more CPU and did not
mend ff. The register writes still have their corners on update-cycle
boundaries, about 0.57 ns before the first of the four CK cycles that the
probe reads at each code, so the master edge that the probe reads first is
still in flight at one of them. They were not moved, because in these runs
every probe read the fit's lock.

**Power against the own goal.** The drawn line draws 1.704 mW in the loop at
tt against 1.677 mW for the NMOS-switched line in the whole run of 4610411,
so with the routed logic's 0.5672 mW the total is 2.271 mW, within the
specification's 3 mW but over the own goal of 2.25 mW. The extra 27 µW was
not broken down by device. Two cuts of the logic were run with
``signoff sim signoff/strobe_dll.toml logic flow`` and neither is kept. With
reg_rdata through a mux and no flop (run rc_logic_flow) the logic drew
0.5050 mW, but the register read a cycle earlier, so the logic bench's
override case failed until its read moved, and the new placement left the
slow corner's setup slack at −0.0146 ns on the code port fine_a[15]. With the
read flops behind a clock gate that opens only when the addressed value
changes (run rc_gate) every logic case passed and the logic drew 0.5444 mW,
2.248 mW in all with this line's 1.704 mW, but the setup slack at slow was
−0.019 ns on trim_m[0]. Both misses are paths from a code flop to its port,
whose budget is one CK period less the clock tree's 1.02 ns, and which held
only 9.8 ps in the kept placement. The plan keeps the read data ungated, and
the own goal stands in signoff/pending with these figures. A receiver for
CK and CK# with a single replica finger would save about 32 µA in each of
rx_ck and rx_ckb at tt (ck_rx, comments of the replica devices), which
needs no wake time since both stay enabled, but it was not tried.

**Whole run of b56ac5f.** The whole .ci/run of commit b56ac5f, the first
with the drawn transmission-gate line in the product and the strobe corners
on the CK corners, ran once on a clean clone in a folder whose path holds
capitals and a space, with an empty HOME and the locked limits beside it, on
all eight cores. It exited 0 in 82.0 minutes and 399.1 CPU minutes.
signoff/fine_line.toml gave SIGNOFF PASS, and signoff/strobe_dll.toml SIGNOFF
OPEN with all 33 spec items passed, the four planted faults caught and the own
power goal open (2.2712 mW). The loop bench repeated every figure of runs
al_loop_tt, al_loop_ss and al_loop_ff but its CPU minutes, and the first
slave edge after idle read 0.092, 0.087 and 0.060 steps. Its CPU minutes a
bench are in README section 1.1.

1.21 Clock receivers with one replica finger
============================================

The total power at tt missed the own goal of 2.25 mW by 21 µW on the drawn
line (section 1.20). rx_ck and rx_ckb carried the three replica-tail fingers
that section 1.15 gave rx_dqs for its wake after EN, although both have EN
tied high and never wake. ck_rx now takes the number of replica-tail fingers
as a parameter (replica_fingers, three by default), and rx_ck and rx_ckb are
placed with one. Each finger count scales one device of each replica tail, so
rx_dqs keeps the sizes and figures it had (skew 1.278 against 1.279 ps and
wake error 0.326 against 0.339 ps at tt, ck_rx bench, schematic). The detector
bench, the divider bench and the master-path drivers of the line, match and
model benches take the same setting as rx_ck.

The table below compares the CK receivers before and after the change (ck_rx
bench, schematic, ``signoff sim`` at each corner on commit fbc9a54, against
the same bench on commit 2cb9696, whose circuits equal those of b56ac5f).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - rx_ck supply current, three fingers / one (µA)
     - 194.7 / 162.8
     - 156.7 / 134.8
     - 245.7 / 210.9
   * - rx_ck delay, rising / falling input, three fingers (ps)
     - 174.6 / 167.7
     - 251.5 / 234.0
     - 131.3 / 125.0
   * - rx_ck delay, rising / falling input, one finger (ps)
     - 177.5 / 165.5
     - 244.1 / 237.3
     - 134.5 / 117.8
   * - CK to CK# skew, three fingers / one (ps)
     - 1.279 / 1.283
     - 1.694 / 1.699
     - 0.961 / 0.973

Each CK receiver draws 31.9 µA less at tt, 21.9 µA at ss and 34.8 µA at ff.
The lighter replica moves the bias, so the rx_ck delay moved by −7.4 to
+3.3 ps on one input edge, but rx_ckb moved alike, so the skew held. The detector decided all four cases right at every
corner with its flip at −2.775, −4.261 and −1.760 ps (bbpd bench, runs
rx1_bbpd_tt, rx1_bbpd_ss and rx1_bbpd_ff, extracted fine line), against
−2.777, −4.256 and −1.761 ps before. The jitter bench reads only the slave
path, which the change does not touch (1.789 ps at ss on the extracted line,
``signoff sim`` on commit fbc9a54).

The loop bench (runs rx1_loop_tt, rx1_loop_ss and rx1_loop_ff, ``signoff sim``
on commit fbc9a54, two cores each, extracted fine line) locked at every
corner four moves above the lower code of its dither pair, at the same lock
positions as before (49, 19 and 86), and settled in 9 update cycles as the
model did. The table below gives its figures.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - Quarter error in lock, rise / fall (ps)
     - 0.207 / 1.680
     - 1.738 / 1.419
     - 2.270 / 1.765
   * - Slave wander in lock (ps)
     - 0.016
     - 0.017
     - 3.119
   * - Analog power in the unbroken read (mW)
     - 1.628
     - 1.314
     - 2.158
   * - Analog power before, whole .ci/run of b56ac5f (mW)
     - 1.704
     - 1.364
     - 2.246
   * - CPU minutes of the bench
     - 17.74
     - 17.17
     - 18.34

With the routed logic's 0.5672 mW the total at tt is 2.195 mW, within the own
goal of 2.25 mW. The line bench at tt (run rx1_line_tt) held every row, with a
quarter error of 1.687 ps against 1.763 ps. The loop took 17.2 to 18.3 CPU
minutes a corner on this machine, where the tt line bench took 4.34, against
41 to 43 and 12.5 on the machine that ran b56ac5f, so the ratio of the two,
about 4, is what carries from one machine to another (README section 1.1).

**Power of each block.** The by-hand bench benches/power_blocks.py places
the analog top with each block on its own supply, derived from the text of
dll_analog, and holds copies A, B and S at the tt lock of the loop (position
49, trim 01) in an unbroken read at 533 MHz, with the loop deck's CK and
strobe sources. The table below gives the average over 16 CK periods from
the fifth cycle of the read (run pb_tt, ``make power-blocks`` on commit
fbc9a54, schematic blocks with the extracted fine line, 2.05 CPU minutes).
Each figure holds the power that a block spends charging the nets it drives,
so the bus_load dummies read almost nothing.

.. list-table::
   :header-rows: 1
   :widths: 50 25

   * - Block
     - Power (µW)
   * - rx_ck, rx_ckb (one replica finger each)
     - 203.2, 202.0
   * - rx_dqs (three replica fingers)
     - 241.8
   * - Copies A, B and S
     - 195.2, 194.1, 194.2
   * - out_buf into 200 fF
     - 234.4
   * - bbpd
     - 83.9
   * - div8
     - 73.5
   * - Pin dummies and the inv_1 on rx_dqs EARLY
     - 11.1
   * - bus_load dummies
     - 0.1
   * - Total
     - 1633

The total agrees with the loop bench's 1.628 mW at tt (run rx1_loop_tt)
within 0.3 %, although the loop dithers its master between two codes and
averages 30 cycles. The three receivers take 0.647 mW, 40 % of the analog
power, and out_buf 0.234 mW, of which about 153 µW charge the 200 fF load
(C V² f). rx_dqs draws about 39 µW more than rx_ck for its two wake fingers, so
a lower rx_dqs bias, held against the wake and jitter rows, is the next
saving.

**Release run.** The whole .ci/run of commit 8c3952c with
``SIGNOFF_FLAGS=--release`` ran once on a clean clone in a folder whose path
holds capitals and a space, with an empty HOME and the locked limits beside
it, on all eight cores. It exited 0 in 32.9 minutes and 156.9 CPU minutes,
and both configurations gave SIGNOFF PASS under the release bars. It repeated
every loop figure of runs rx1_loop_tt, rx1_loop_ss and rx1_loop_ff, at 18.13,
17.54 and 18.56 CPU minutes, and its tt line bench took 4.35, so the whole
run came to 36.1 of those units (README, section 1.1). The first slave edge
after idle read 0.106, 0.077 and 0.062 steps, against 0.092, 0.087 and 0.060
in the run of b56ac5f. The only change on that path is that rx_dqs's replica
tails are now written as one device of three fingers each where they were
three devices of the same sizes, which moved the receiver bench's figures by
0.013 ps at most at tt.

**Crossings.** ``make crossings`` ran again on commit 4771883, whose circuits
equal those of the release (three runs at once, 24 runs, every figure in
"Block bench figures at the crossed corners"). The CK receivers drew 114.1 to
212.6 µA against 127.3 to 247.4 µA before, with the skew at 0.95 to 1.71 ps
and the wake error of rx_dqs at 0.079 to 0.747 ps. Every line, divider,
buffer and rollover figure moved by less than 0.16 ps or 0.011 steps, and the
rise-fall difference at ss_cold still reads 16.49 ps.

At ss_cold the detector decides three of its four cases right, as it has done
in every crossing run since the receiver kept its bias running (commit 49ff24e,
flip at −4.98 ps then, −5.77 ps now and before the receiver change). Its flip
sits beyond the −5 ps case, so MO 5 ps early is read as late, although the
flip still holds the own row detector_flip (±6 ps) there. Earlier notes said
that the four decisions held at every crossing, which the recorded figures do
not bear out. The cause was not analysed and no mend was tried, and the case
stands in signoff/pending.


1.22 Byte lanes
---------------

The slave path became a lane, and four lanes run on one master. The logic is
strobe_ctrl, which holds dll_ctrl and one lane_ctrl a lane, and the analog lane
is rx_dqs, copy S and out_buf in spice/lane.spice, placed four times in the
lanes bench. The single-slave product is lane 0 at offset 0.

**Slave code to the lanes.** dll_ctrl sends the lanes the master code with R
while it tracks or is in override and freeze slave is low. Loading a separate
register from the registered state would have put the lanes two update cycles
behind the master, so a select taken from the registered state and the freeze
bit passes either the master code registers or a held copy. Nothing on that
path hangs on the pd_late sample, which the routed logic's setup slack at the
slow corner has no room for, and a lane follows a master move one update
cycle later than the single slave did. The logic bench's cases that read the
slave code were moved by that cycle.

**Lane rule.** The plan had a lane move whole coarse steps until its fine code
lay within 0 to 15. With R above 16 a second move from fine 16 to 19 lands
below 0, so the lane moves only until the fine code lies within 0 to 19, which
keeps the sweep monotonic and takes the slave's own hysteresis codes. A half
step of R left over is dropped. Where R is above 20 fine steps, which only a
failed trim sends, no whole number of steps lands within 0 to 19, and the lane
keeps fine 19 (model/lane.py and lane_ctrl agree on every slave code, offset
and R from 20 to 44 half steps, 512,000 cases, Icarus).

**R to half a step.** The plan had the trim read R at the kept setting to half
a step from an upward and a downward split. Both splits fit only where the
master sum h lies within about R + 1 to 37 − R (17 to 21 at R = 16), because
copy A's fine code must stay within 0 to 19, and no choice of the split
offsets widens that band. Elsewhere the trim sends twice its one reading. A
reference of the trim's reading (model/trim_reading.py, equal to the RTL's
step_half in all 45 cases of the logic bench) on the line-bench fits at tt,
ss and ff put the one-split reading 1.1 to 1.4 fine steps off the true R at
its worst, and the two-split reading within half a step, over lock positions
across one coarse step. The one-split path serves 66 to 84 % of them.

**Offset steps.** The lanes bench sweeps one lane's offset from −32 to +31 at
the accepted trim farthest from 16, with R taken to the nearest half step of
its own measurement (the mean of the two copy edges over fine codes 0 to 16,
read at copy_out). The whole run of strobe_lanes.toml on commit e35708e read
3.02, 2.48 and 3.02 LSB at tt, ss and ff against 1.0, and ``signoff sim`` of
the lanes bench at tt on commit 385373c read 2.964 LSB (falling edge, rising
1.372) at trim 10 with R = 14.62 sent as 29 half steps (run
build/runs/base_lanes_tt, extracted fine line, other blocks schematic). At ss
and ff the same commit read 2.422 LSB at trim 11 (R = 14.91, 30 half steps)
and 2.974 LSB at trim 10 (R = 14.61, 29 half steps), on the falling edge
both times (run build/runs/base_lanes_ssff). Steps
within one coarse code are regular. At a coarse boundary the lane trades R
fine steps for one coarse step, so the boundary step errs by the difference
between the R it is sent and the lane's own ratio of coarse step to fine step
over the codes that the move spans, plus half a step wherever R is an odd
number of half steps, because the remainder is floored. That half step is a
property of the lane rule and leaves 0.5 LSB for everything else.

The lane's own ratios were read from sweeps of one lane (pad pair to DQS_DLY,
with copy S's output dqs_delayed probed) at coarse 4 to 6 and fine 0 to 19,
and from the same sweep of one copy in the lanes bench's copy deck (tt, by
hand, extracted fine line, runs build/trials/base_tt_00_01, base_tt_10_11,
lbase_tt_00 and l2base_tt_10). A prediction of the sweep from the lane's
own delays with the bench's lane codes and figure gives 1.34 and 2.96 LSB at
trim 10, against the bench's 1.372 and 2.964. The table below lists the
figures of each edge, named by the copy input edge. The coarse step is
70.7 ps on the rising edge and 71.1 ps on the falling one at every trim.

.. list-table::
   :header-rows: 1
   :widths: 10 24 24 21 21

   * - Trim
     - Copy fine step, fine 0 → 18, rise / fall (ps)
     - Copy R over fine 0 to 16, rise / fall
     - Lane R over fine 0 to 16, rise / fall
     - Lane R over fine 5 to 19, rise / fall
   * - 00
     - 3.77 → 4.85 / 4.22 → 4.73
     - 16.34 / 15.81
     - 16.06 / 14.52
     - 15.17 / 14.13
   * - 01
     - 3.88 → 5.08 / 4.43 → 5.00
     - 15.72 / 15.02
     - not run
     - not run
   * - 10
     - 3.99 → 5.44 / 4.70 → 5.47
     - 14.96 / 13.93
     - 14.66 / 12.79
     - 13.69 / 12.32
   * - 11
     - 4.09 → 5.67 / 4.88 → 5.72
     - 14.48 / 13.36
     - not run
     - not run

At trim 10 the lane's falling edge spans 2.18 steps less than the 14.5 it is
sent. Of these, 0.52 come from the copy's own edge mismatch, 1.13 from
out_buf, 0.47 from the growth of the steps along the code and 0.06 from
rounding R. The rising edge spans 0.81 steps less, because its R lies 0.53
above the mean while out_buf takes 0.31 and the growth 0.97. The copy's two
edges lie 0.53 steps of R apart at trim 00, and the trim bits widen that to
1.03 at trim 10, because the IN-half trim capacitors load the rising IN edge,
which carries the falling copy input, while the MID-half ones are minimum.
At the kept trim 00 the same sweep, sent 32 half steps, gives 0.71 and
1.93 LSB, so the row is missed at tt with the trim that the product keeps.

**Edge rates along the code.** Each fine unit hangs its node behind a
0.15 µm switch, so a fast edge sees only part of the unit and a slow one sees
all of it, and every unit switched in slows the edge that the next unit sees.
At trim 10 the 20 to 80 % time of the rising IN edge grows from 37 to 103 ps
from fine 0 to 18, that of the falling MID edge from 42 to 123 ps, and that of
copy S's rising output from 34 to 60 ps, while its falling output stays at 47
to 54 ps (run build/trials/slew_base_10). out_buf turns that output edge rate
into delay: its own delay on the lane's falling edge grows by 8.1 ps over the
fine range (0.45 ps a step, about 9 % of the copy's step) and on the rising
edge by 1.6 ps. A first stage with XP1 at 3.7 µm left the growth at 8.2 ps,
and with XN1 at 3.7 µm at 6.6 ps (runs l2ob37_tt_10 and lobn_tt_10). The
copy's R is read at copy_out and holds none of it, so the lane's fine step is
larger than the one its R comes from on both edges.

**R that a lane is sent.** The bench sends R to the nearest half step of the
mean copy edge. The trim's own reading (model/trim_reading.py) on the copy
delays at trim 10, over 60 lock positions across coarse 5 at tt, sends 26
half steps at 9 of them, 28 at 28, 29 at 5, 30 at 17 and 32 at 1, and only 11
positions take both splits. The prediction above gives 1.76, 1.84, 2.96,
3.03 and 4.42 LSB for those readings, so at 18 of the 60 positions the product
would read worse than the bench. The override that the bench stands for sends
another R than it assumes, because dll_ctrl writes step_measured only in its trim
states, so a lane under an override of trim 10 is sent the R of the kept trim
(30 to 34 half steps at tt, 3.03 to 5.53 LSB by the same prediction). In both
respects the bench is optimistic.

**Attempts.** Three changes of the fine line were tried as edits of the
extracted netlist (device sizes changed in place, wiring kept), each read by
lane sweeps at every trim at tt and the prediction above with the bench's
choice of trim and R. None reaches 1.0 LSB, and none was drawn.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Attempt and runs (build/trials)
     - Trims, mean copy R
     - Far trim, R sent
     - Predicted, rise / fall (LSB)
   * - 1, MID trim capacitors as wide as the IN ones (XTAM 0.3 × 0.13 µm, XTBM 0.3 × 0.2 µm); l3v1_tt, l7v1_01_11
     - 15.41, 14.61, 13.74, 13.15
     - 01, 29
     - 1.77 / 2.04
   * - 2, every unit switch (XSI, XPI, XSM) 0.3 µm wide; l4s2_tt, l7s2_01_11
     - 14.58, 13.90, 13.23, 12.70
     - 00, 29
     - 1.00 / 2.08
   * - 3, XSI and XSM 0.3 µm, MID trims as in 1, XCI 0.38 µm and XCM 0.24 µm long; l6a3_00_01, l6a3_10_11
     - 15.02, 14.24, 13.23, 12.66
     - 00, 30
     - 1.29 / 1.13

Attempt 1 makes both trim bits move both copy edges alike (trim 00 to 10:
−1.74 and −1.59 steps of R on the rising and falling edge, against −1.38 and
−1.88), but the MID trim capacitors' off-state charge moved the rising edge
by about 1.2 steps of R at every setting. Attempt 2 cut the growth of the
copy's steps from 36 and 17 % to 24 and 7 % at trim 10 (rising and falling
edge). Attempt 3 widens only the NMOS switches, which the drawing can take in
place (the PMOS column is drawn at its minimum width), and balances the lane's two edges within 0.35 steps of R
at every trim, but both edges still span about 1.1 steps less than the mean
copy R that they are sent, out_buf's share and the growth together. Its
settings lie 1.0 to 1.3 steps of R below those of the drawn line, so only
trim 00 is accepted at tt. The lanes bench's corner run on attempt 3's
netlist (the bench's own corner function by hand, runs
build/trials/a3_lanes_tt, a3_lanes_ss and a3_lanes_ff) read 1.303, 1.834
and 1.792 LSB at tt, ss and ff on the rising edge and 1.167, 0.754 and
1.662 on the falling one, at trims 00, 00 and 01 with R of 15.04, 15.10 and
14.62. At ss and ff, too, only one or two settings were accepted, so the
search would have little room at the crossed corners, and the change was
not kept. With attempt 3's sizes and R taken from the lane's own mean step
instead (28 half steps at trim 00, against the 30 that the bench sends), the
prediction gives 0.53 and 0.18 LSB at tt. At trim 01 the lane's own step
gives 27 half steps and 1.10 and 0.93 LSB, because an odd R keeps its half
step.

The row stays in signoff/pending. A mend must make a lane's step ratio over
the codes that a move spans equal the R it is sent within about a quarter of
a step on both edges. That takes fine steps straight to a few percent over
fifteen codes, a copy S output whose edge rate does not change with the fine
code (or an out_buf that does not turn it into delay), and an R read the way
the lane uses it. The fine line alone cannot remove out_buf's part without
unbalancing the master copies, whose rise-fall difference has 0.87 ps left at
ss (line bench, 7.13 ps against 8 in the last whole run). The loop, match
and jitter benches, the fine line's sign-off and the line bench were not
run, because no change was drawn.

**Crosstalk supply.** The lanes bench states its supply network. The core
domain holds rx_dqs, copy S and the dummy loads of all four lanes, and the
output domain the four out_bufs and the return of their 200 fF loads. out_buf
draws the largest edge current of a lane, about 5 mA into 200 fF, while a copy
moves by about 0.9 ps a millivolt of supply and out_buf's own 60 to 80 ps far
less, so out_buf takes its own supply. Each domain has one supply and one
ground pin of 1.5 nH and 0.15 Ω. The core domain has 333 pF of sg13_lv_nmos
gate across it (1300 gates of 10 µm by 2 µm, 26,000 µm²) and 333 pF more
behind 2.13 Ω of rsil (20 µm by 4.8 µm), and the output domain 102 pF and
102 pF behind 3.81 Ω, near √(L/C) of each domain (resistances from an
operating point of the kit rsil at tt, run by hand). An undamped network of
205 and 102 pF rang near 200 MHz with a Q near 10 and read 1.03 fine steps
(tt, schematic fine line, by hand). The master is not in that deck, because
its current is periodic while its code holds.

The reading lane moves most on its falling edge, the one that leaves with
the other lanes' first falling edges, through the core domain: with the
crosstalk decks of the whole .ci/run of commit 02922aa run by hand at ff,
the output domain at 600 and 800 gates a side read 1.054 and 1.031 fine
steps against 1.041, and the 1000 core gates split 1200 to 800, 1400 to
600 and 1600 to 400 read 1.022, 1.002 and 0.987, and a damping resistor of
about 1.5 or 3.6 Ω 1.015 or 1.082 (runs out600, out800, s1200-800.ff,
s1400-600.ff, s1600-400.ff, r3.ff and s1000-1000.ff). Only more core
capacitance helps: 1200 gates a side read 0.879 and 1300 read 0.814 at ff,
with the gate step of section 1.25 (runs gc1200.ff and gc1300.ff). The
core domain carries 1300 a side: 0.477, 0.4521 and 0.8134 fine steps at
tt, ss and ff in the whole .ci/run of commit b342c4a (lanes bench, extracted
fine line, other blocks schematic).

1.23 Lane power
---------------

A lane drew 670.4 µW at tt in a read at 533 MHz (power bench pb_tt, extracted
fine line): rx_dqs 241.8, copy S 194.2 and out_buf with its 200 fF load
234.4 µW, against the lane row's 0.6 mW. In a read one half of rx_dqs's bias
replica conducts from rpt to rnt, so with three tail fingers the replica drew
76 of the receiver's 194 µA and gave about 90 % of the noise at the rising
strobe edge through the bias node (jitter bench, ss). rx_dqs now runs one
replica tail finger with replica inputs 1.5 times as wide and 0.39 µm long,
and its foot switches, tails and input pair at 0.75 of their widths. The
smaller pair kicks the bias less at EN, so one finger settles before the first
strobe edge. The clock receivers keep their sizes through explicit instance
parameters. out_buf's second stage went from four fingers to three and its
last stage from 16 to 10 PMOS and 8 NMOS fingers, which balances its two
edges into 200 fF.

The changes were held against the rows that rx_dqs and out_buf bear, each
bench at the corners named (schematic except jitter and rollover, which
simulate the extracted fine line). The results are listed below.

.. list-table::
   :header-rows: 1
   :widths: 44 28 28

   * - Figure
     - Before
     - After
   * - Lane power at tt (µW: rx_dqs, copy S, out_buf, lane)
     - 241.8, 194.2, 234.4, 670.4
     - 192.3, 194.3, 206.4, 593.0
   * - rx_dqs wake after EN, tt / ss / ff (ps)
     - 0.326 / 0.556 / 0.082
     - 0.064 / 0.088 / 0.071
   * - rx_dqs wake at the crossings, worst (ps)
     - 0.747 at ss −40 °C
     - 0.590 at ss −40 °C
   * - CK to CK# skew, tt / ss / ff (ps)
     - 1.283 / 1.699 / 0.973
     - 1.283 / 1.700 / 0.973
   * - Jitter at ss (ps rms, estimate)
     - 1.789
     - 1.790
   * - First slave edge after idle at ss (fine steps)
     - 0.0767
     - 0.0863
   * - Copy rise-fall difference at ss, line bench (ps)
     - 6.94
     - 7.13
   * - out_buf output edges at tt, 20 to 80 % (ps)
     - 61 / 53
     - 88 / 86

Trials that were not kept (ck_rx bench deck, schematic, wake at ss −40 °C):
two replica fingers saved 10 µA with a 1.70 ps wake; one finger with the full
pair failed the wake at 11.0 ps; a pair at 0.5 of its width put the delay at
591 ps and the jitter at 2.40 ps; longer PMOS replica inputs pulled the bias
from 624 to 512 mV; replica tails twice as long failed the wake at 25 ps; and
pairs at 0.6, 0.7 and 0.8 woke at −4.3, −0.78 and 1.86 ps, so 0.75 sits in
the middle of that window. About 428 µW of the lane (copy S, the 200 fF load
and rx_dqs's output stage) was left as it is, because it sets the copy's drive
and the strobe's edges, so the lane sits close to its row.

**Third attempt.** The lanes bench read 601.0 µW at tt on this design (run
lp3_base_lanes_tt: rx_dqs 196.9, copy S 197.7 and out_buf 206.4 µW). A copy of
its power deck with a meter on every supply terminal of rx_dqs and out_buf
gave each stage's current (run lp3_trials, tt, same netlists). The
short-circuit current, taken as the overlap of a stage's PMOS and NMOS
currents, was under 1 µA in every inverter stage, so no crowbar current was
left to remove. The supply current of each group of devices is listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 14 46

   * - Devices
     - µA at tt
     - What the current does
   * - rx_dqs output stage (XP6, XN6)
     - 47.8
     - Charges copy S's entry bus, matched to copy A's driver
   * - rx_dqs bias replica (XRPT)
     - 40.9
     - Flows from rpt to rnt through one half of the replica
   * - rx_dqs pair tails (XPT, XPT_2)
     - 29.2
     - 23 µA passes through the pair at the input crossings
   * - rx_dqs enable gate (XP4)
     - 25.5
     - Charges EARLY and the gates of XP6 and XN6
   * - rx_dqs restoring inverter (XP3, XN3)
     - 13.4
     - Charges x and the enable gate's inputs
   * - rx_dqs dummy on ampb (XPXB, XNXB)
     - 3.3
     - Charges its own output
   * - out_buf last stage (XP3, XN3)
     - 139.9
     - 128 µA of it charges the 200 fF load
   * - out_buf second and first stages
     - 22.9, 9.2
     - Charge the last stage's gates and the second stage's gates

The replica is the largest current that sets no edge. Longer and narrower
replica inputs lowered it, and they moved the wake at ss, 105 °C and at ss,
−40 °C in opposite directions (table below, ck_rx bench decks by hand, lane
power from the lanes power deck at tt). Inputs 0.55 µm long at 1.3 times the
width held the wake within 0.5 ps at both and saved 10.7 µW, but the jitter
at ss rose from 1.79 to 2.38 ps (run lp3_w6_jitter_ss), because the replica's
noise reaches the rising strobe edge through the tails. A bias capacitor of
two 10 by 5 µm MOS gates, one to each rail, was tried to filter that noise.
It put the wake at 45.8 to 69.8 ps at ss, −40 °C with each of three replica
settings, and its cause was not analysed. Neither change was kept, and the
wake at ss, 105 °C was not run for the settings left blank below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - rx_dqs replica inputs (length, width factor)
     - Lane power (µW)
     - Wake at ss, −40 °C (ps)
     - Wake at ss, 105 °C (ps)
   * - 0.39 µm, 1.5 (design)
     - 601.0
     - 0.590
     - 0.088
   * - 0.5 µm, 1.5
     - 596.0
     - −0.597
     -
   * - 0.6 µm, 1.5
     - 592.0
     - −1.662
     -
   * - 0.39 µm, 1.2
     - 595.7
     - 1.462
     -
   * - 0.39 µm, 1.0
     - 591.2
     - 2.487
     -
   * - 0.6 µm, 1.2
     - 586.4
     - 0.372
     - 1.144
   * - 0.55 µm, 1.3
     - 590.3
     - −0.124
     - 0.484
   * - 0.6 µm, 1.3
     -
     - −0.463
     - 0.721
   * - 0.6 µm, 1.25
     -
     - −0.074
     - 0.911
   * - 0.7 µm, 1.1
     - 581.0
     - 2.031
     -

rx_dqs now takes its restoring inverter and the dummy on ampb at half their
widths (restore_width = 0.5, XP3 1.5 µm and XN3 1 µm), and the clock receivers
pass restore_width = 1. Those gates were a large part of the load on amp and
ampb, so the tails charge less, and amp's edges at tt are faster (46 to 38 ps
rising and 65 to 48 ps falling, 20 to 80 %). x drives the enable gate at a
fanout of 6 instead of 3, and its rising edge slows from 40 to 52 ps, while
the edges of dqs_in, the copy's input, move by under 1 ps. The faster amp
lowers the jitter at the rising strobe edge, which amp's noise over its slew
sets. At 0.67 of the widths the lane saved 7.9 µW, which left 2 µW to the
0.595 mW aimed at, so 0.5 was taken (run lp3_trials). The lanes bench then
read 589.0 µW at tt, 11 µW under the row (run lp3_lanes_tt).

The change was held against the rows that rx_dqs and out_buf bear, each
bench at the corners named. The lanes, jitter, rollover and line benches
simulate the extracted fine line, and every other block is a schematic.
out_buf did not change. The results are listed below.

.. list-table::
   :header-rows: 1
   :widths: 44 28 28

   * - Figure
     - Before
     - After
   * - Lane power at tt, lanes bench (µW: rx_dqs, copy S, out_buf, lane)
     - 196.9, 197.7, 206.4, 601.0
     - 184.9, 197.7, 206.4, 589.0
   * - Lane quarter error at tt, lanes bench (ps)
     - 2.164
     - 2.088
   * - rx_dqs wake after EN, tt / ss / ff (ps)
     - 0.064 / 0.088 / 0.071
     - 0.079 / 0.102 / 0.075
   * - rx_dqs wake at the crossings, worst (ps)
     - 0.590 at ss −40 °C
     - 0.418 at ss −40 °C
   * - CK to CK# skew, tt / ss / ff (ps)
     - 1.283 / 1.700 / 0.973
     - 1.283 / 1.700 / 0.973
   * - Jitter at ss (ps rms, estimate)
     - 1.790
     - 1.340
   * - First slave edge after idle at ss (fine steps)
     - 0.0863
     - 0.0604
   * - Copy rise-fall difference at ss, line bench (ps)
     - 7.13
     - 7.02
   * - Largest fine step at ss, line bench (ps)
     - 7.28
     - 7.28
   * - out_buf output edges at tt, 20 to 80 % (ps)
     - 88 / 86
     - 88 / 86

The before figures are those of the second attempt, except the lanes bench's,
which come from run lp3_base_lanes_tt. The after figures come from runs
lp3_lanes_tt, lp3_ckrx, lp3_ckrx_crossings, lp3_jitter_ss, lp3_rollover_ss,
lp3_line_ss and lp3_outbuf (``signoff sim`` on the design of commit 4a677d1).

The lane skew under mismatch read −21.62 to +24.49 ps (3 sigma of 30 samples,
run lp3_lanes_tt_mc) against ±25 ps, where the whole run of e35708e, before
the first attempt, read −22.82 to +22.75 ps. The eleven samples that run
lp3_base_lanes_tt finished before it was stopped give a sigma of 5.70 ps
rising and 7.77 ps falling, against 5.52 and 7.48 ps with the same seeds after
the change. The supply and power benches were not run with it.

1.24 Routed logic with four lanes
---------------------------------

strobe_ctrl with four lanes has 438 flops and 13 clock gates after synthesis
with the kit's typical library, against 258 flops and 5 gates of dll_ctrl
alone, and each lane adds 47 flops. The flow settings of dll_ctrl alone, on a
core grown to 380 µm, missed setup at the slow corner by 0.30 ns, and with a
wider core by 0.16 ns. Most code ports missed their CK period by a few tens of
picoseconds, because the clock tree builder delayed the ungated flops and
the clock gates by up to four buffers to match the gated flops, and that
latency lands on every code port, which has one CK period from the clock
port. The tree is therefore built without insertion-delay balancing, and hold
repair covers the skew. The tree's root then drove sixteen leaf buffers with
sg13g2_buf_4, and the code flops' clock still came 1.34 ns after the clock
port at slow, so a script after the tree upsizes that root and its leaves
alone, since stronger buffers in every gated tree cost 0.08 mW. Synthesis
maps for area, because the speed mapping gave 85,300 µm² with 986 buffers and
a routed pd_late cone that was no faster. Every violating endpoint is
repaired, and the die is 400 µm on a side. The flow run with these settings,
by hand, met setup at slow with 0.0616 ns and hold at fast with 0.1236 ns, with
no route or antenna violation. The figures of the sign-off run are in the
README, section 1.

**Where the logic power went.** With this route the logic of the
single-slave product read 0.7739 mW (flow run of the sources of e78ce39,
routed layout, typical library, activity of the locked dithering run), and
the own goal on total power, analog and logic together at most 2.25 mW,
was missed at 2.3406 mW. dll_ctrl alone had routed to 0.5672 mW. The routed
netlist was split by instance with the same VCD and report_power. The groups
are listed below for that route and for the routes of attempts 2 and 3.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Group (single-slave run, mW)
     - e78ce39
     - 75c0d1a
     - c2b0bcd (kept)
   * - Flops on clk_upd (46, then 19)
     - 0.1820
     - 0.0816
     - 0.0821
   * - Clock buffers (trees of clk_upd and of the gates)
     - 0.1943
     - 0.1373
     - 0.1207
   * - Dummy loads of the clock tree
     - 0.0182
     - 0.0045
     - none
   * - Clock gates
     - 0.0222
     - 0.0238
     - 0.0260
   * - Master copies A and B
     - 0.1206
     - 0.1234
     - 0.0753
   * - Code flops of lane 0
     - 0.0504
     - 0.0502
     - 0.0503
   * - Held slave code
     - 0.0228
     - 0.0005
     - 0.0005
   * - Other gated flops
     - 0.0001
     - 0.0022
     - 0.0017
   * - Logic and data buffers
     - 0.1633
     - 0.1134
     - 0.1261
   * - Total
     - 0.7739
     - 0.5369
     - 0.4828

Most of the flops on clk_upd held still in lock but took every edge. The
read data flops drew 0.0438 mW, and the state, phase, restart, lock count,
run, lock and lol flops 0.0564 mW. The vote counts (0.0336 mW), the rd_hold
flops of the four lanes (0.0298 mW) and the reset synchroniser, the pd_late
sample and last_up (0.0182 mW) make up the rest. The tree of clk_upd took
0.133 mW of the clock buffers, with its sixteen leaves spread over the die
to reach those flops and the gates, and the tree builder hung 34 dummy loads
on its lighter leaves to even out the skew. The three held lanes kept their
code flops closed, but their adders followed every move of the master code,
and the logic that drives only their code flops and gates drew 0.0664 mW.
The held slave code loaded at every move, although it is seen only while the
lanes do not follow. Each master copy clocked all its flops (46 in copy A,
44 in copy B) at every move, although a move within a coarse step changes
only the fine code.
Repair buffers on data nets drew under 0.02 mW.

**Changes.** The read data flops and the sequence flops (state, phase,
restart, lock count, run, lock and lol) each got a clock gate that opens
only when the next value differs from the held one, so each group gives the
same outputs as before. The held slave code loads only on the last edge on
which the lanes follow, which leaves it with the same value whenever it is
seen. A held lane's adders take a zero slave code and step. The code flops
load only when the lane does not hold, so none of this changes a lane's
code. Each master copy has one gate for its coarse code (sel and the binary
coarse code, 20 flops) and one for its fine code and trim, each opened only
when its part changes, so a dither move clocks about half of each copy. The
gated and ungated RTL gave equal outputs in the gating test, and the logic
bench and the reset test passed.

The first route with these changes missed setup at slow by 0.0817 ns on
lane 1's code gate. The adders' select came from the rd_hold flops on the
falling edge, so the whole adder chain of a lane had half an update cycle.
The older rd_hold copy is now taken on the rising edge and selects the
adders' inputs alone. At every rising edge it holds the value that the
falling-edge copy held, and it is low through the whole cycle before any
edge that loads the lane, so the adders have a whole cycle.

Two flow settings changed with the split copies. The tree is built with
-dont_use_dummy_load, and hold repair covers the larger skew. The script
after the tree upsizes only the leaves that drive a code gate (both copies'
coarse and fine gates and each lane's code gate) and the first buffer after
each code gate, because the other gates' flops drive no code port and a
stronger leaf ahead of them costs power at every clk_upd edge.

**Attempts.** Each attempt is a whole run of ``signoff sim
signoff/strobe_dll.toml flow`` on one core, kept under build/runs with the
name given. Setup is at slow and hold at fast, both with the 5 % derate, and
every run had no route or antenna violation. The results are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 14 14 14 14 12 10

   * - Run
     - Setup (ns)
     - Hold (ns)
     - Logic (mW)
     - Four lanes (mW)
     - Added lane (mW)
     - CPU (min)
   * - e78ce39 (before)
     - 0.0755
     - 0.1242
     - 0.7739
     - 0.9986
     - 0.0749
     - 25.22
   * - attempt1-7aa55c0
     - −0.0817
     - 0.1179
     - 0.5315
     - 0.8056
     - 0.0914
     - 23.67
   * - attempt2-75c0d1a
     - 0.1430
     - 0.1232
     - 0.5369
     - 0.8189
     - 0.0940
     - 26.87
   * - attempt3-c2b0bcd
     - 0.1298
     - 0.1149
     - 0.4828
     - 0.7605
     - 0.0926
     - 25.37

Attempt 1 (commit 7aa55c0) gated the read and sequence flops, loaded the
held slave code on the last following edge and held the idle lanes' adders
from the falling-edge rd_hold flops. It missed setup and was not kept.
Attempt 2 (commit 75c0d1a) took the adders' select from the rising-edge
copy and met timing. Its CPU time was read with the unit tests running on
another core. Attempt 3 (commit c2b0bcd) added the split master copies and
the two flow settings, and is kept. The added lane reads more than before
because the held lanes of the single-slave run no longer toggle their
adders, while a following lane still does.

**Kept.** strobe_ctrl now has 438 flops and 17 clock gates. The single-slave
logic reads 0.4828 mW, so with the analog 1.55 mW of the last whole run the
own goal would read about 2.03 mW, although the goal row itself was not run
here. Hold at fast is 0.1149 ns. The worst setup path at slow (0.1298 ns)
now runs from the pd_late sample on the falling edge to the fine gates of
the master copies, because the gate's enable compares the next fine code
with the held one within half an update cycle. The code ports follow at
0.15 ns. On c2b0bcd the logic bench gave 0 failures and 0 unknown outputs
after reset, and all 738 unit tests passed. Detailed routing took 15 to 17
of the flow's 24 to 27 CPU minutes in these runs, and no setting of it was
changed.

The whole .ci/run of commit 416b855 read the same figures (0.4828 mW,
setup 0.1298 ns at slow, hold 0.1149 ns at fast) and a total of 2.021 mW
with the analog 1.538 mW. Its faults check failed, because the patches of the
two planted lane faults still held the lines of lane_ctrl from before the
gating change, and neither applied. The gating change had passed the logic
bench and the unit tests, which do not apply the patches. The patches were
remade against the new lines. Under ``signoff run --only faults`` on
commit ca0ff59, by hand, slave_gate_raw_rd_hold then failed logic_tracking
and lane_renormalise_with_16 failed the logic bench with 2 failures, so both
are caught. That check was stopped before its clean spec run and the two
analog faults ended. A change to a file that a fault patch touches must be followed by
that fault's own run.

1.25 Strobe receiver wake inside a one-period preamble
======================================================

A DDR3 read preamble lasts one clock period, and the read gate is placed
inside it, nominally at its middle, so that it tolerates the strobe's arrival
drift. The receiver bench opened DQS_EN 1.83 ns ahead of the first strobe
edge and the loop deck 1.5 periods ahead, before the preamble, so no bench
opened the gate inside a one-period preamble. The wake bench does so: one
lane (rx_dqs with its dummies, copy S at coarse 2, fine 10 and trim 01, its
entry bus, out_buf into 200 fF) is driven from the terminated idle level
through a one-period preamble at 533 MHz, with DQS_EN reaching the receiver
half a period ahead of the first rising pad edge. It holds the first rising
and falling edges against the third to one fine step (own row
preamble_first_edge), and each corner run also crosses supply and
temperature at the corner's process and passives.

On the receiver as it stood the first rising edge came 64.4 ps (10.65 fine
steps) late at ss, −40 °C and 1.14 V, and 0.23 steps or less at the other
cases (``signoff sim`` of the wake bench at tt, ss and ff on commit
d6668eb, run wake_before, extracted fine line, other blocks schematic).
EN switched the pair's foot (XNS and XNS_2), so with the gate closed ptail
sat at VDD and ntail floated. At ss and −40 °C the tails and the bias took
1.4 to 1.7 ns to settle after EN rose, which the 1.83 ns of the receiver
bench had covered.

The foot was first left on, with both amp holds still switched by EN. That
brought the case to 2.35 ps, but a sweep of the gate's lead (wake bench by
hand at ss, −40 °C and 1.14 V, schematic fine line) still read 96.8, 72.2 and
27.8 ps at 0.1, 0.2 and 0.3 periods. Through the preamble the hold on ampb
(XPHB) fought XN1, which the low strobe turns on, so tail current flowed
until EN and then stopped, and that step kicked the bias. XPHB is now held
off and only loads ampb as XPH loads amp. XPH stays on EN and holds amp high
and x low while the gate is closed, and the low strobe of the preamble
leaves amp high anyway, so its release moves nothing. EN thus gates only
amp's hold and the enable gate, and the bias replica, the pair and its
tails run whatever EN does.

In a read, EN is high, so the foot was on and XPHB off before the change as
well, and every read sees the same circuit. The ck_rx bench read the same
CK to CK# skew (1.283, 1.699 and 0.974 ps against 1.283, 1.700 and 0.973)
and wake error (0.076, 0.013 and 0.072 ps against 0.079, 0.102 and 0.075) at
tt, ss and ff (``signoff sim``, runs rxB and rx_before, schematic). The cost
is the receiver's current with the gate closed and the strobe at the
termination level, where XPH holds amp against XN2 and the pair conducts:
115.5, 62.4 and 209.6 µA at tt, ss and ff against 20.7, 10.8 and 42.8 µA
(off_current_ua of the same runs). No row is held in that state, since the
power rows are read in continuous reads.

The wake bench then read at most 0.0747, 0.1135 and 0.0674 fine steps at
tt, ss and ff over each corner and its crossings, the worst at ss, −40 °C
and 1.14 V with the first rising edge 0.69 ps early (``signoff sim`` of the
wake bench on the mended receiver, run wake_after, extracted fine line). It
took 4.0, 3.3 and 3.2 CPU minutes at tt, ss and ff there, one deck a case
with the gate's buffer delay taken as 25 ps. A sweep of the gate's lead from
0 to 0.95 periods at tt, ss and ff and at two crossings kept the first edge
within 0.473 fine steps of the third, the worst at a lead of 0 at ss
(``make wake-window`` on commit 418e869, schematic blocks and fine line, in
"Read gate lead against the first strobe edge"). The datasheet gives that
window for DQS_EN.

The whole .ci/run of commit 02922aa read the same wake figures (0.07465,
0.1135 and 0.06736 steps), the same receiver skew and wake error within
0.001 ps, the same jitter estimate and lane power, and a loop quarter error of
1.224, 1.532 and 1.792 ps against 1.223, 1.571 and 1.792 before. The lanes'
crosstalk stretch row rose at ff from 0.9958 to 1.041 fine steps, over its
one step. Its deck from that run, run by hand at ff with only the receiver
changed back, gave 0.996 and 1.041 steps (runs xt_old and xt_new), and 0.968
and 1.011 with a 2 ps step ceiling (runs old2p and new2p). The worst change
is the victim's falling edge that leaves with the aggressors' first falling
edges, 3.35 against 3.21 ps. The core supplies of the two runs part at about
3.4 ns by up to 0.5 mV and ring near the network's 125 MHz, because the
deck's gate source ramped from 0 at the start to VDD at 6.17 ns, so the
kit buffer opened the aggressors' gates near 3.3 ns, inside the baseline
window, and not 1.83 ns before their first edge as the bench states. There
the receiver from before turned its tails on, and the new one only releases
amp's hold. The gate source now steps with a 0.1 ns edge centred on the bench's enable
time. With the step the new receiver read 0.619, 0.553 and 1.053 steps at
tt, ss and ff (runs g.tt, g.ss and g.ff), and the receiver from before
stopped in the transient's first time steps in that deck (timestep too
small at 40 fs, run gold.ff), so the two are compared only in the deck
as it stood. The row had no margin at ff with either receiver. More core
decoupling is the lever that moves it, and the core domain now carries 1300
gates a side, which holds the row at every corner (section 1.22).

The same run split the cores (signoff/run.sh): strobe_dll took 84.7 minutes
on six cores, while fine_line (11.4 minutes) and then strobe_lanes (22.8
minutes) ran on the other two. The whole run took 88.8 minutes against
103.3 for commit 416b855 with the three configurations one after the other,
so the own wall-time row left the pending list. strobe_dll's faults check
still kept one or two cores busy for its 25.5 minutes.
