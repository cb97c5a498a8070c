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

1.2 Logic and co-simulation
===========================

**Reset test with no reset edge.** The first reset run counted 131 unknown
output bits, because ``rst_n`` declared with an initial value of 0 gives no
falling edge. The testbench now drives ``rst_n`` from x to 0 at 0.5 ns.

**Smoke deck passing on a failed measure.** A ``.meas`` that finds nothing
keeps its old value, so the first d_cosim smoke deck passed with one measure
missing. Every result now starts at -1 and is range-checked.

**Time step under XSPICE.** Any XSPICE device makes ngspice lower ``trtol`` to
1, which adds time points. The closed-loop deck sets ``xtrtol=7``.
