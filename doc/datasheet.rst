.. ----------------------------------------------------------------------------
.. datasheet.rst    thresh-strobe master-slave DLL datasheet
.. ----------------------------------------------------------------------------

=======================
thresh-strobe datasheet
=======================

1 Design
========

thresh-strobe is a master-slave digital DLL for the DQS strobe path of a
DDR3-class controller PHY in IHP SG13G2, built from sg13_lv devices. It takes
the differential controller clock CK and delays the incoming strobe by a
quarter period, which it holds over process, supply and temperature. The
strobe at DQS_DLY also carries the insertion delay of the strobe receiver and
the output buffer, 241 to 662 ps over the corners and crossings, which the
loop does not hold and the DQ capture path must match (section 5.11).

Three identical delay copies carry the delay. Copies A and B in series form the
master, which a bang-bang loop locks so that its delay equals half a period,
measured against CK#. Copy S, the slave, takes the same code and therefore
gives a quarter period, and the intrinsic delay of a copy cancels because it is
present in every copy. Each copy inverts, so a master edge crosses one copy on
its rising input and the other on its falling input. The loop thus sets the
mean of a copy's rising and falling delay to a quarter period, and each strobe
edge of the slave errs by half the copy's rise-fall difference, with opposite
signs on the two edges.

A copy is an entry-point coarse line of 16 NAND2-pair stages built from kit
standard cells, in which the stage that drives the fine line ends in a kit
inverter (sg13g2_inv_4) in place of its second NAND2.
The fine line is the copy's output inverter pair with 20 thermometer-coded
load units. Each unit is split into a switched capacitor on the pair's input
node and one on its middle node, so that rising and falling steps stay equal,
and two trim bits set the unit size. The input-node half switches through a
transmission gate, whose PMOS takes its gate from a minimum inverter on the
unit's FINE line inside the fine line, so a unit node follows the input node
fully while the strobe idles and the first edge after an idle is not late. The
middle-node half idles low and keeps its sg13_lv_nmos switch. The fine line is
drawn, and its capacitance-only extraction stands in all three copies. Two matched differential-to-CMOS receivers give CK and CK#
(rx_ckb has its inputs swapped), and a third receives the strobe while DQS_EN
is high. The strobe receiver keeps its bias replica, input pair and tails
running while DQS_EN is low, and DQS_EN gates only its output, so the first
strobe edge after the gate opens inside the read preamble sees the receiver
at its operating point. It runs its replica and input pair at a lower current
than the clock receivers to hold a lane's power. A
StrongARM detector with a kit retiming flop compares the master output MO
with CK#. A divide-by-8 of kit static flops gives the update clock, and a
tapered three-stage inverter buffer drives the 200 fF pad-predriver load. The
logic, strobe_ctrl, runs on the update clock only. Four byte lanes, each an
rx_dqs, a copy S and an out_buf with its own offset, can share one master,
and the single-slave product is lane 0 at offset 0.

The signal flow is shown below.

::

    CK_P,CK_N ──► rx_ck ──CK──┬──► copy A ──► copy B ──MO──► bbpd ◄──CKB── rx_ckb ◄── CK_N,CK_P
                              └──► div8 ──clk_upd──► dll_ctrl ◄──pd_late── bbpd
    DQS_P,DQS_N ──► rx_dqs (DQS_EN) ──► copy S ──► out_buf ──► DQS_DLY (200 fF)
    dll_ctrl ──► codes of copies A and B (master) and copy S (slave, while rd_hold is low)

The main design parameters are listed below.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Parameter
     - Value
   * - CK frequency
     - 400 to 533 MHz
   * - Strobe delay (quarter period)
     - 625 to 469 ps
   * - Supply, temperature
     - 1.2 V ± 5 %, −40 to 105 °C
   * - Coarse stages per copy
     - 16, one-hot entry
   * - Fine units per copy
     - 20, thermometer code, 16 units trimmed to one coarse step
   * - Trim bits
     - 2 for copies A and B, 2 for copy S
   * - Update clock
     - CK/8, 20 ns at 400 MHz and 15 ns at 533 MHz
   * - Tracking filter
     - one fine step after 3 votes of one sign within 4
   * - Drawn fine line
     - 419 µm², 250 devices in LVS (layout, release run of commit 8c3952c)

2 Ports
=======

2.1 Analog top
--------------

The analog top, dll_analog, holds the receivers, the three copies, the
detector, the divider, the output buffer and the dummy entry-bus loads that
make the three copies see equal loads. Its ports are listed below. Code inputs
are driven by dll_ctrl from update-clock registers.

.. list-table::
   :header-rows: 1
   :widths: 26 10 8 16 40

   * - Port
     - Direction
     - Width
     - Domain
     - Description
   * - CK_P, CK_N
     - in
     - 1 each
     - CK
     - differential controller clock
   * - DQS_P, DQS_N
     - in
     - 1 each
     - strobe
     - differential strobe from the DRAM
   * - DQS_EN
     - in
     - 1
     - controller
     - read gate, gates rx_dqs's output; low holds copy S's input low. It
       may rise 0 to 0.95 CK periods before the first rising strobe edge,
       while the preamble drives the strobe low (section 5.11)
   * - RST_N
     - in
     - 1
     - asynchronous
     - reset of the divide-by-8, active low
   * - SEL_A0 to SEL_A15
     - in
     - 16
     - clk_upd
     - one-hot coarse entry of copy A
   * - FINE_A0 to FINE_A19
     - in
     - 20
     - clk_upd
     - thermometer fine code of copy A
   * - SEL_B0 to SEL_B15, FINE_B0 to FINE_B19
     - in
     - 16, 20
     - clk_upd
     - coarse entry and fine code of copy B
   * - SEL_S0 to SEL_S15, FINE_S0 to FINE_S19
     - in
     - 16, 20
     - clk_upd
     - coarse entry and fine code of copy S
   * - TRIM_M0, TRIM_M1
     - in
     - 2
     - clk_upd
     - fine-range trim of copies A and B
   * - TRIM_S0, TRIM_S1
     - in
     - 2
     - clk_upd
     - fine-range trim of copy S
   * - PD_LATE
     - out
     - 1
     - CK#
     - retimed detector decision, high when the master delay is too long
   * - CLK_UPD
     - out
     - 1
     - CK/8
     - update clock
   * - DQS_DLY
     - out
     - 1
     - strobe
     - delayed strobe, same polarity as DQS, into 200 fF; a quarter period
       after DQS_P,DQS_N plus the insertion delay of rx_dqs and out_buf
       (section 5.11)
   * - VDD, VSS
     - supply
     - 1 each
     -
     - 1.2 V core supply and ground

2.2 Logic
---------

The logic, strobe_ctrl, is a SystemVerilog module clocked by clk_upd. It
holds dll_ctrl, which runs the master loop, and one lane_ctrl for each byte
lane (parameter LANES, 4 in the routed logic). The single-slave product is
lane 0 at offset 0. Its outputs connect bit for bit to the code inputs of the
analog top (sel_a[k] to SEL_Ak, trim_m[1] to TRIM_M1, and lane k's codes to
its copy S), CLK_UPD drives clk_upd and PD_LATE drives pd_late. rst_n is
shared with RST_N. Its ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 26 10 8 16 40

   * - Port
     - Direction
     - Width
     - Domain
     - Description
   * - clk_upd
     - in
     - 1
     - CK/8
     - update clock from the divider
   * - rst_n
     - in
     - 1
     - asynchronous
     - reset, active low, released after two rising edges of clk_upd
   * - pd_late
     - in
     - 1
     - clk_upd
     - detector decision, sampled at the falling edge of clk_upd
   * - rd_hold
     - in
     - LANES
     - asynchronous
     - one per lane, from the controller, high from one update cycle before
       that lane's read until its end; sampled on the falling edge of clk_upd
   * - sel_a, sel_b
     - out
     - 16 each
     - clk_upd
     - one-hot coarse entry of copies A and B
   * - fine_a, fine_b
     - out
     - 20 each
     - clk_upd
     - thermometer fine codes (code n sets bits 0 to n−1)
   * - trim_m
     - out
     - 2
     - clk_upd
     - trim of the master copies
   * - sel_s
     - out
     - 16 × LANES
     - clk_upd
     - one-hot coarse entry of each lane's copy S, lane k in bits 16k + 15
       to 16k
   * - fine_s
     - out
     - 20 × LANES
     - clk_upd
     - thermometer fine code of each lane's copy S, lane k in bits 20k + 19
       to 20k
   * - trim_s
     - out
     - 2 × LANES
     - clk_upd
     - trim of each lane's copy S, lane k in bits 2k + 1 to 2k
   * - clamp
     - out
     - LANES
     - clk_upd
     - lane code held at an end of the range by its offset
   * - lock
     - out
     - 1
     - clk_upd
     - loop locked
   * - lol
     - out
     - 1
     - clk_upd
     - loss of lock
   * - trim_fail
     - out
     - 1
     - clk_upd
     - no trim setting gave an accepted reading
   * - reg_addr
     - in
     - 4
     - clk_upd
     - register address
   * - reg_wdata
     - in
     - 16
     - clk_upd
     - write data
   * - reg_we
     - in
     - 1
     - clk_upd
     - write enable, taken at the rising edge of clk_upd
   * - reg_rdata
     - out
     - 16
     - clk_upd
     - read data of the register addressed at the previous rising edge

3 Registers
===========

The register block is written at a rising edge of clk_upd with reg_we high,
and reg_rdata returns the addressed register one update cycle later. A write
replaces every field of the register. The master's registers sit at addresses
0 to 5 and the lanes' at 8 to 15. Addresses 6 and 7, and those of lanes that
are not built, read 0 and ignore writes. The registers are listed below, with
their reset values in hexadecimal.

.. list-table::
   :header-rows: 1
   :widths: 10 14 10 12 54

   * - Address
     - Name
     - Access
     - Reset
     - Content
   * - 0
     - STATUS
     - R
     - 0x0000
     - lock, lol, trim_fail and sequencer state
   * - 1
     - MASTER
     - R
     - 0x0200
     - code of copy A (coarse, fine, trim)
   * - 2
     - SLAVE
     - R
     - 0x0200
     - slave code sent to the lanes (coarse, fine, trim)
   * - 3
     - CONTROL
     - R/W
     - 0x0000
     - freeze, override, restart and test mode
   * - 4
     - OVERRIDE
     - R/W
     - 0x0200
     - master code used in override and as the start of test mode
   * - 5
     - STEP
     - R
     - 0x0020
     - coarse step R sent to the lanes, in half fine steps (bits 5:0)
   * - 8 + k
     - OFFSET k
     - R/W
     - 0x0000
     - offset of lane k in fine steps, two's complement −32 to +31
       (bits 5:0); clamp flag of lane k (bit 11, read only)
   * - 12 + k
     - LANE k
     - R
     - 0x0200
     - code of lane k's copy S (coarse, fine, trim) and its clamp flag
       (bit 11)

The fields of STATUS are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 18 68

   * - Bits
     - Field
     - Meaning
   * - 0
     - lock
     - loop locked
   * - 1
     - lol
     - loss of lock
   * - 2
     - trim_fail
     - trim found no accepted setting
   * - 5:3
     - state
     - 0 start, 1 coarse search, 2 fine search, 3 trim, 4 tracking,
       5 override, 6 relock
   * - 15:6
     -
     - read as 0

MASTER, SLAVE, OVERRIDE and LANE k share one code layout, listed below.
MASTER reads copy A, which differs from copy B during the trim.

.. list-table::
   :header-rows: 1
   :widths: 14 18 68

   * - Bits
     - Field
     - Meaning
   * - 3:0
     - coarse
     - coarse entry, 0 to 15
   * - 8:4
     - fine
     - fine code, 0 to 19; a larger value written to OVERRIDE is stored as 19
   * - 10:9
     - trim
     - trim setting, 00 for the smallest unit to 11 for the largest
   * - 11
     - clamp
     - LANE k only, lane code held at an end of the range; 0 elsewhere
   * - 15:12
     -
     - read as 0

The fields of CONTROL are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 18 68

   * - Bits
     - Field
     - Meaning
   * - 0
     - freeze_master
     - holds the master code and stops the sequencer
   * - 1
     - freeze_slave
     - holds the slave code
   * - 2
     - override
     - sets copies A and B to the OVERRIDE code
   * - 3
     - restart
     - writing 1 restarts acquisition; reads as 0
   * - 4
     - skip_acq
     - test mode, tracking starts from the OVERRIDE code without acquisition
       or trim
   * - 15:5
     -
     - read as 0

4 Operating modes
=================

4.1 Reset
---------

rst_n low resets dll_ctrl at once, and RST_N resets the divider. Every copy
then stands at coarse 0, fine 0 and trim 01, the registers take their reset
values, and lock, lol and trim_fail are low. The release is synchronised to clk_upd through two
flops, and the sequencer then starts acquisition. Test mode is off after reset,
so a reset always leads to a full acquisition.

4.2 Acquisition
---------------

The coarse search runs with fine 0 and trim 01 on both master copies. It starts
at coarse 0, which is always early, doubles the code (1, 2, 4, 8, 15) until the
detector reports late, and then bisects between the last early and the first
late code. Each trial takes two update cycles and one detector vote. Because
the intrinsic delay of a copy is positive, the delay at code 2c is less than
twice the delay at code c, so no trial reaches a full period and the search
cannot settle on a harmonic. A five-bit binary search of the fine code at the
coarse code found then gives the lock fine code. The slave keeps its code
throughout acquisition and trim.

4.3 Trim
--------

The trim measures the coarse step R in fine steps at each setting it visits
and aims at R = 16. At each setting the lock is searched as a master sum h of
copy fine steps, with copy A at fine ceil(h/2) and copy B at floor(h/2). Copy A
then moves one coarse step down when h ≤ 19 and the coarse code is at least 1,
or when the coarse code is 15, and up otherwise. Copy B alone is then searched
against it. R follows from the two searches within one fine step. Readings of
15 to 17 are accepted, which holds the fine range within ±12.5 % of a coarse
step. A search of copy B that ends at 0 or 19 gives only a bound on R, which
steers the next setting.

The walk starts at trim 01 and moves toward R = 16. When the fine search of
acquisition ended at 19, the coarse step exceeds 19 fine steps at trim 01 and
the walk starts at trim 10. If the walk ends without an accepted reading, the
settings not yet visited are measured in turn. The accepted reading nearest 16
is kept, and of two equally near the smaller unit. If no setting is accepted,
trim_fail is raised and the loop tracks with the setting nearest 16.

The lanes renormalise their offsets with R of the kept setting (section 4.9),
so the trim then splits copy A the other way at that setting where copy B's
search can end within 0 to 19, and sends the mean of the two readings, which
cancels the error of h, in half fine steps. Both splits fit only while h lies
within about R + 1 to 37 − R, 17 to 21 at R = 16, so at most lock positions R
is sent as twice the one reading. A relock search at one fine code on the kept
setting then starts tracking.

4.4 Tracking
------------

In tracking, both master copies move together by one fine step when three
votes of one sign have been counted since the last move. After four votes
without such a majority the count restarts. Fine codes 0, 1, 18 and 19 overlap
the neighbouring coarse codes, which gives rollover its hysteresis. Moving up
from fine 19 gives coarse +1 and fine 4, and moving down from fine 0 gives
coarse −1 and fine 15, so a dither at a boundary never rolls over twice.

lock is raised after eight update cycles in tracking without a rollover. The
count restarts at every second successive move in one direction, because a
steady slew moves only every third cycle. lol is raised, and lock cleared,
after eight successive moves in one direction or when the code reaches coarse 0
and fine 0 or coarse 15 and fine 19. lol is cleared when lock rises again or
when acquisition restarts.

dll_ctrl sends the lanes the master code as the slave code, with R, while
it tracks or is in override and freeze_slave is low, and otherwise the code
they last took. No code of acquisition or trim ever reaches a lane. Each lane
takes the code it is sent at an update edge when its own rd_hold was low at
the two preceding falling edges of clk_upd, so a lane follows a master move
one update cycle later. In lock the master dithers between two adjacent
codes, so between reads the slave delay moves by one fine step of the copy,
about a sixteenth of the coarse step (4.4, 6.1 and 3.3 ps at tt, ss and ff,
and at most 4.89, 7.28 and 3.58 ps, line bench of the whole .ci/run of commit
02922aa). rd_hold holds the slave code through a read, so that step falls
between reads. rd_hold is captured in one flop a lane, so a late rd_hold
blocks every bit of that lane or none. DQS_EN holds copy S's input low
outside reads, so a lane change, a rollover included, is glitch-free.

4.5 Freeze
----------

freeze_master holds the master code. In tracking it stops the votes, and in
acquisition or trim it halts the sequencer at its current trial. freeze_slave
holds the slave code that the lanes are sent, in every state. Either is left by writing 0 to its bit,
and the loop then carries on from where it stopped.

4.6 Override
------------

Setting override puts the sequencer in its override state, in which copies A
and B take the OVERRIDE code at the next update edge and follow later writes
to it. The slave follows under the rules of section 4.4. lock is low in
override. Clearing override restarts acquisition, so a master parked on a
harmonic cannot be kept. Override takes priority over restart.

4.7 Restart
-----------

Writing 1 to restart sends the sequencer back to its start state for one
update cycle, clears lol and trim_fail, and starts a new acquisition. The bit
clears itself.

4.8 Test mode
-------------

With skip_acq set, the start state leads straight to tracking from the
OVERRIDE code, without acquisition, trim or the harmonic guard. It takes
effect at the next restart or release of override. The benches use it to start
the loop near lock. Because it bypasses the harmonic guard, it is meant for test
only.

4.9 Byte lanes
--------------

Each lane moves the slave code by its own signed offset, written to its OFFSET
register in fine steps of the trimmed copy. The lane keeps the slave's coarse
code while the fine code plus the offset stays within 0 to 19. Beyond that it
moves whole coarse steps, taking R fine steps off or on for each, until the
fine code lies within 0 to 19 again, and a half step left over is dropped.
Past coarse 0 and fine 0, or coarse 15 and fine 19, the lane holds that end
and raises its clamp flag. The offset sweep therefore stays monotonic across a
coarse boundary, where one offset step is 1 + R − R' fine steps for a true
step R and a sent step R', less half a step when R' has a half. A written
offset takes effect at the lane's next update, so a write during a read lands
after it. Lanes with an offset of 0 carry the slave code, and lane 0 at offset
0 is the single-slave product.

5 Performance
=============

The corners of every bench are listed below. The ss and ff corners also take
the kit's slow and fast passives, and the schematic wire loads are scaled by
the wire parameter.

.. list-table::
   :header-rows: 1
   :widths: 16 18 18 18 30

   * - Corner
     - Process
     - VDD
     - Temperature
     - Passives, wire
   * - tt
     - typical
     - 1.20 V
     - 25 °C
     - typical, 1.0
   * - ss
     - slow
     - 1.14 V
     - 105 °C
     - slow (wcs), 1.1
   * - ff
     - fast
     - 1.26 V
     - −40 °C
     - fast (bcs), 0.9

Every row of the specification and every row that the project adds is listed
in the tables below, with its source. In every bench that contains a copy, the
fine line is the extraction of its drawn layout, in all three copies, and the
other blocks are schematics with junction areas and estimated wire loads. The
receiver bench is schematic alone. Rows of the model bench come from the
edge-by-edge loop model, fitted at each corner to the line and detector
benches. Rows of the logic come from RTL runs, and those of the flow bench from
the routed netlist. The margin is the least distance to the limit over the
corners, in the row's unit, and is negative where the row is missed.

.. include:: datasheet_rows.rst

5.9 Further figures
-------------------

The quarter error rows take the worse strobe edge. The loop bench measures
the strobe edges of the reads that follow its settling, and in its runs they
all lie at one slave code, so its quarter error and tracking wander are those
of that code. At the other code of the master's dither an edge can err by up
to one fine step more (section 4.4). The split by edge is listed below, from
the release run of commit 8c3952c on the extracted fine line.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure, rising / falling strobe edge (ps)
     - tt
     - ss
     - ff
   * - Quarter error at the 400 MHz lock code (line bench)
     - 1.687 / 0.6325
     - 2.023 / 0.9402
     - 1.497 / 0.2779
   * - Quarter error in lock at 533 MHz (loop bench)
     - 0.2066 / 1.680
     - 1.738 / 1.419
     - 2.270 / 1.765

The transistor loop runs with every analog block as transistors and dll_ctrl
in ngspice's d_cosim. The first update cycles of its deck hold the master by
override at the fit's lock code and the one below it, as tracking reaches
them from above, and read the detector. Tracking then starts four master fine
steps above the lower code of the pair that the loop dithers in, at every
corner, and runs 22 update cycles. Every strobe, gate and hold corner of the
deck lies on a corner of the CK sources, so the strobe adds no breakpoint near
a CK edge (design notes, section 1.20). The bench took 18.13, 17.54 and 18.56
CPU minutes at tt, ss and ff in the release run of commit 8c3952c on eight cores, its block runs, the
fit and the model included, which is 4.0 to 4.3 times the line bench at tt of
the same run. The drawn fine line
passes the kit's DRC and LVS in the same run.

Each block's shortest bench also ran once at four crossed corners, outside
the sign-off run. On the schematic (``make crossings``) every figure of the
receivers, the divider and the buffer holds. The detector decides all four
cases right at three crossings, and three of four at ss, −40 °C and 1.14 V,
where its flip lies at −5.77 ps (section 8). The line bench holds every row
except the copy's rise-fall difference. That reads 16.85 ps at
ff, 105 °C and 1.14 V and 8.01 ps at ff with slow passives, against 8 ps. On
the extracted fine line (``make crossings-drawn``) the fine bench keeps its
range ratio within 0.85 to 1.15 at every crossing (0.969 to 1.080) with a DNL
of at most 0.18 LSB. The line bench on the drawn transmission-gate line (``signoff sim`` of
benches/crossings/crossings.toml, commit 61bcd3d) holds every row at the four
crossings except the copy's rise-fall difference, which reads 16.49 ps at ss,
−40 °C and 1.14 V with slow passives (section 8). The crossings were not run
again after the clock receivers took one replica finger.

5.10 Byte lanes
---------------

The lanes bench places four lanes (rx_dqs, copy S and out_buf into 200 fF
each) on one master and holds the master copies at the 400 MHz lock code that
it finds itself. Lane codes follow the lane rule of section 4.9, and the rows
are listed in section 5.6. The offset sweep runs at the accepted trim
farthest from 16 with R to the nearest half step of the bench's own
measurement, which the trim sends only where both of its splits fit (section
4.3). The crosstalk row uses a stated supply network with out_buf on its own
supply (design notes, section 1.22). Each of the two lane domains has one
supply and one ground pin of 1.5 nH and 0.15 Ω. The core domain, which holds
rx_dqs and copy S of the four lanes, needs 333 pF of MOS decoupling across
it and 333 pF more behind about 2.1 Ω, and the output domain of the four
out_bufs 102 pF and 102 pF behind about 3.8 Ω. The offset range before the clamp is
listed below by corner and clock, from the lanes bench of the whole .ci/run of commit 416b855.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Offset range (fine steps)
     - tt
     - ss
     - ff
   * - 400 MHz
     - −32 to +31
     - −32 to +31
     - −32 to +31
   * - 533 MHz
     - −32 to +31
     - −19 to +31
     - −32 to +31

At ss and 533 MHz the lock sits about 19 fine steps above code 0, so negative
offsets clamp near −19 steps there. The plan's figure of −13 steps predates
the transmission-gate fine unit. A lane's delay against its offset is plotted
in section 9.

5.11 Read gate and insertion delay
----------------------------------

DQS_EN gates the output of rx_dqs, whose bias replica, input pair and tails
run while the gate is closed, so the first strobe edge of a read sees the
receiver at its operating point. The wake bench opens the gate half a period
before the first rising strobe edge of a one-period preamble at 533 MHz and
holds the first rising and falling edges against the third to one fine step
at each corner and at its crossings of supply and temperature (own row
preamble_first_edge, section 5.8). The first edge against the third, in fine
steps, is listed below against the gate's lead at the pins (``make
wake-window`` on commit 418e869, schematic blocks and fine line). The gate may
therefore rise anywhere from 0 to 0.95 periods before the first rising strobe
edge, as long as the preamble already drives the strobe low. Opened on the
idle strobe at the termination level, rx_dqs passes noise.

.. include:: wake_window.rst
   :start-line: 10

With the gate closed, rx_dqs draws 115.5, 62.4 and 209.6 µA at tt, ss and ff
with the strobe at the termination level (ck_rx bench, ``signoff sim`` run
rxB, schematic).

DQS_DLY follows the strobe by a quarter period plus the delay of rx_dqs (pins
to copy S's input) and of out_buf (copy S's output to DQS_DLY into 200 fF).
That insertion delay is not held by the loop, and it is listed below for the
rising and falling strobe edges (wake bench, ``signoff sim`` run wake_ins on
commit 418e869, extracted fine line, other blocks schematic).

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Corner
     - rx_dqs, rise / fall (ps)
     - out_buf, rise / fall (ps)
     - Insertion, rise / fall (ps)
   * - tt
     - 208.8 / 180.5
     - 156.4 / 161.9
     - 365.2 / 342.4
   * - ss
     - 286.3 / 258.5
     - 228.5 / 237.2
     - 514.8 / 495.7
   * - ff
     - 156.2 / 127.8
     - 107.9 / 113.0
     - 264.1 / 240.8
   * - ss, −40 °C, 1.14 V (largest)
     - 442.7 / 345.4
     - 219.3 / 227.3
     - 662.0 / 572.7

6 Power
=======

The power limit at tt and 533 MHz is 3 mW for the analog blocks and the logic
together. The budget by block, from the plan's estimates in the thresh-strobe
architecture, section 5 (Budgets), is listed below against the measured
figures. The analog figure is the supply power of dll_analog in lock, averaged
over an unbroken read with the strobe toggling every half period, which is the
strobe's worst case. The figure of each block comes from the by-hand bench
``make power-blocks``, which gives each block of dll_analog its own supply in
the same read with the codes held at the tt lock (run lp2_power_tt on commit
9528781, schematic blocks with the extracted fine line, 1.556 mW in all). A block's
figure holds the power it spends charging the nets it drives.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Block
     - Budget
     - Measured
   * - Three receivers
     - 0.54 mW
     - 0.590 mW (rx_ck 0.203, rx_ckb 0.202, rx_dqs 0.185 on the lanes
       bench of the whole .ci/run of commit 416b855)
   * - Three copies with their entry buses
     - 0.50 mW
     - 0.584 mW
   * - Dummy entry-bus loads
     - 0.15 mW
     - 0.1 µW, their load counted in the copies and rx_ckb that drive them
   * - bbpd and div8
     - 0.10 mW
     - 0.157 mW (bbpd 0.084, div8 0.074)
   * - out_buf into 200 fF
     - 0.22 mW
     - 0.206 mW
   * - Pin dummies and the inv_1 on rx_dqs EARLY
     -
     - 0.011 mW
   * - Analog total
     - 1.51 mW
     - 1.538 mW (loop bench, tt, extracted fine line, whole .ci/run of
       commit 416b855)
   * - Logic of the single-slave product (dll_ctrl and lane 0), about 120
       flops on clk_upd in the plan, 297 after synthesis
     - 0.40 mW
     - 0.4828 mW (flow bench, routed strobe_ctrl with four lanes and the
       kit's clock gates, activity of a gate-level run in lock with the
       master moving every third update cycle and lanes 1 to 3 held by their
       rd_hold, whose clock gates and leakage are counted in it, same run)
   * - Total
     - 1.91 mW
     - 2.021 mW (same run)

The same run gave 1.247 mW at ss and 2.054 mW at ff for the analog
blocks. The total is the goal power_total_mw of the sign-off
configuration, the sum of the rows power_analog and power_logic. The logic
draws more than its budget, because synthesis gives more than twice the
plan's flop count (438 with four lanes), and the clock tree's root and
leaves toggle at every update edge. The flow bench also gives
the logic power of each further lane (the same netlist with all four lanes
following, less the run above, over three), 0.0926 mW, and each lane adds
a lane's analog power, 0.589 mW at tt (section 5.10). The total keeps
0.979 mW to the 3 mW limit and 0.229 mW to the own goal of 2.25 mW (design
notes, sections 1.11, 1.21 and 1.24).

7 Jitter
========

Random jitter of the slave output is stated as an estimate, because ngspice
has no periodic noise analysis and its devices are silent in transient. The
jitter of a noiseless transient is therefore not given as random jitter. The
estimate is a static phase-noise summation along the path that the code
enables. The .noise density of each cell at its bias points is divided by its
simulated slew squared, the uncorrelated cells are summed, and the result is
integrated from 10 kHz to 266 MHz at ss and 533 MHz.

The .noise runs hold the whole path at the node voltages of each switching
instant, and the folded noise from 266 MHz to 20 GHz is added, because each
strobe edge samples the noise once a period (On the Design Automation of RF
Circuits for Mobile Cellular Transceivers, section 5.1). Flicker noise is
included. The budget and the estimate are listed below. The estimate comes
from the jitter bench at tt, ss and ff in the whole .ci/run of commit
416b855, with the fine line extracted and the other blocks schematic (design notes,
section 1.12).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Item
     - Budget
     - tt
     - ss
     - ff
   * - Slave output, worse strobe edge, folded noise included (ps rms)
     - 2
     - 0.809
     - 1.340
     - 0.395
   * - Slave output, 10 kHz to 266 MHz only (ps rms)
     -
     - 0.679
     - 1.192
     - 0.276
   * - Largest cell's share of the variance
     -
     - 84 %
     - 87 %
     - 68 %
   * - Flicker share of the variance
     -
     - 27 %
     - 28 %
     - 25 %

The estimate meets the specification's 4 ps and the plan's 2 ps budget at
every corner. In the release run of commit 8c3952c, before the lane-power
changes to rx_dqs, the estimate read 0.780, 1.789 and 0.824 ps, with rx_dqs
giving 1.72 ps of it at ss. The clock receivers
are not on the slave path, so their single replica finger does not enter the
estimate.
A transient with seeded white noise currents on two short paths (tt,
schematic) agreed with the summation within 3 % on out_buf's stages, and read
2.4 to 2.8 times lower than the summation at the receiver's amplifier node,
so the estimate leans high where it is largest. The breakdown by cell and
source at ss is drawn in section 9.

8 Unmet rows and open items
===========================

The rows below are unmet. They are stretch rows, which gate nothing, and they
stand on the pending list. The figures come from the
release run of commit 8c3952c on the extracted fine line unless named.

.. list-table::
   :header-rows: 1
   :widths: 20 22 10 48

   * - Row
     - Best figure
     - Limit
     - Status
   * - ``supply_wander`` (stretch)
     - 53.63 ps at ff (72.83 at tt, 102.8 at ss), supply bench over one
       ripple period; 58.73 (74.9, 100.0) in the whole .ci/run of commit
       b342c4a
     - ≤ 30 ps
     - Unmet. The slave path's delay follows the supply at about −1.6 ps/mV
       at tt and −2.2 ps/mV at ss. An RC filter of 100 Ω and 403 pF on
       rx_dqs and copy S gave 33.72 ps at tt. Filters of 805 pF on each and
       1.61 nF on out_buf gave 18.40, 19.04 and 18.48 ps at tt, ss and ff,
       but need 0.25 mm² of capacitor for the slave path and as much again
       for the master side, so they are not kept. NMOS source-follower
       supplies left 0.72 to 0.81 V for the blocks and gave no figure
       (``signoff sim`` runs of the supply bench, design notes, section 1.13).

Other items stand open as listed below.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Item
     - Status
   * - Lane offset step
     - A lane's offset sweep from −32 to +31 at the accepted trim farthest
       from 16 errs by 2.966, 2.423 and 2.948 LSB at tt, ss and ff against
       1.0 (whole .ci/run of commit 416b855, section 5.10). At a coarse
       boundary a lane's falling edge spans about two fine steps less than
       the R it is sent, mostly because out_buf turns copy S's slowing
       output edge into delay and the copy's two edges differ at the outer
       trims. Three fine-line trials were made on the extraction and none
       was kept. The best read 1.303, 1.834 and 1.792 LSB (design notes,
       section 1.22).
   * - Lane R under a trim override
     - dll_ctrl writes the R that the lanes take only in its trim states, so
       under a trim override the lanes keep the R of the trim that the
       search kept (design notes, section 1.22). Not mended.
   * - Drawn blocks
     - The drawn coarse line and the drawn receiver are not built. Their
       locked rows (coarse_line and ck_rx limits) are unmeasured, and every
       bench still simulates the coarse line and the receiver as schematics
       with estimated wire loads.
   * - Rise-fall at the crossings
     - On the transmission-gate IN half the copy's rise-fall difference
       misses 8 ps at ss, −40 °C and 1.14 V with slow passives (16.49 ps,
       the falling input the longer, at the top code of trim 11), and holds
       at ff, 105 °C and 1.14 V (5.82 ps), at ss with fast passives (7.42 ps)
       and at ff with slow passives (3.92 ps), line bench on the extracted
       fine line (``make crossings-drawn`` and ``make crossings``, design
       notes, section 1.6). The NMOS-switched unit before it missed at the
       hot fast crossing instead (17.06 ps).
   * - Detector at the cold slow crossing
     - At ss, −40 °C and 1.14 V with slow passives the detector decides three
       of its four cases right, because its flip lies at −5.77 ps, beyond the
       −5 ps case (bbpd bench, ``make crossings``, design notes, section
       1.21). The flip itself holds the own row of ±6 ps. No mend was tried.

9 Plots
=======

The copy delay against the coarse and fine code at trim 01 is shown below for
both input edges at tt, ss and ff. It comes from the line bench of the
whole .ci/run of commit 416b855, on the extracted fine line. Every plot of this
section but the layout is drawn by ``make plots RUN="..."`` from the files of
that one run.

.. image:: plots/copy_delay_corners.png

The lock from reset at 400 MHz is shown below. It is a model run on the tt copy
table of the same run's line bench, and it shows the coarse search, the fine
search, the trim walk over two settings, the relock and tracking, with lock
after 88 update cycles.

.. image:: plots/lock_transient_reset_tt.png

The drawn fine line is shown below, drawn by ``make layout-plot`` from the
layout of this version. Its 20 load units stand on a 2.26 µm pitch, with the
IN halves above the substrate tie row, each with its transmission-gate PMOS in
a small well beside it, the MID halves below the tie row and the inverter pair
at the right end.

.. image:: plots/fine_line_layout.png

The random jitter estimate at ss is shown below by cell and noise source,
from the ss run of the jitter bench of the same run (section 7).

.. image:: plots/jitter_by_source.png

10 Sign-off
===========

The project is signed off by three runs of the ``signoff`` command. ``signoff
run signoff/strobe_dll.toml`` runs every bench at tt, ss and ff, with the
30-sample mismatch run of the match bench at tt, and holds each figure to the
specification's rows and the project's own rows. ``signoff run
signoff/fine_line.toml`` checks the drawn fine line (DRC, LVS and extraction)
and holds its fine bench to the rows of the drawn line. ``signoff run
signoff/strobe_lanes.toml`` runs the lanes bench at tt, ss and ff and over 30
mismatch samples at tt, and holds the rows of the four byte lanes. ``make
test`` runs the unit tests and then all three. Each configuration also reruns rows with its planted
faults, which must fail.

Only a last line that reads SIGNOFF PASS is a sign-off. SIGNOFF OPEN means
that everything that failed stands on the pending list, and no release is cut
while a binding row does.

Commit 8c3952c is released. Its release run is the whole .ci/run with
``SIGNOFF_FLAGS=--release``, so that both configurations ran ``signoff run
--release``, where an open item fails (``make release`` does the same). It
ran on 2026-12-23 on a clean clone in a folder whose path holds capitals and a
space, with an empty HOME and the locked limits beside it, on eight cores, and
exited 0 in 32.9 minutes and 156.9 CPU minutes (user and system).
signoff/fine_line.toml gave SIGNOFF PASS, with DRC and LVS clean, both rows of
the drawn line met and its planted layout fault caught. signoff/strobe_dll.toml
gave SIGNOFF PASS, with all 33 of its spec items passed, the goal
power_total_mw and the own goal power_total_target_mw met at 2.195 mW, and each
of its four planted faults failed by the row it aims at. The stretch row
supply_wander is missed and printed, and it stands on the pending list with the
project's other own items (section 8).

The whole .ci/run of commit 02922aa, which adds the wake bench and the
mended strobe receiver, ran on 2026-12-24 in the same way on eight cores,
without the release bars, and exited 0 in 88.8 minutes and 441.4 CPU
minutes, 40.0 units. signoff/run.sh ran strobe_dll on six cores and the other
two configurations on the remaining two. signoff/fine_line.toml and
signoff/strobe_dll.toml gave SIGNOFF PASS, the latter with all 34 spec items,
both goals (2.021 mW) and its five planted faults. signoff/strobe_lanes.toml
gave SIGNOFF OPEN, with lane_offset_step on the pending list.

The whole .ci/run of commit b342c4a, which adds the core-domain decoupling
of the lanes' supply network (section 5.10), ran on 2026-12-24 in the same
way and took 122.6 minutes and 559.3 CPU minutes, 42.7 units. Its verdicts
were those of the run above, with the crosstalk stretch row met at every
corner. Its wall time is over the project's own 100 minutes on a machine
that ran each strobe_dll bench 1.14 to 1.50 times slower, and stands on the
pending list.

The release run took 36.1 times the CPU minutes of its own line bench at tt, within the
43 of those units that the run may take, which is 180 CPU minutes or 90
minutes on two cores on a machine where the line bench takes 4.2 (README,
section 1.1, which gives each bench's ratio).

The release contains the SPICE of every block, the fine line's layout script,
the RTL of dll_ctrl, the flow script of the routed logic, the edge-by-edge
model and this datasheet.

``make datasheet RUN="..."`` writes the tables of section 5 from the values of
a whole sign-off run in build/signoff, and the run must be named.
