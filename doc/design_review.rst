.. ----------------------------------------------------------------------------
.. design_review.rst    findings against the plan and their cover
.. ----------------------------------------------------------------------------

============================
1 Design review of the plan
============================

The plan was reviewed twice before design work. Each finding is a failing case
worked through the plan, with its severity, the fix taken and the test or run
that covers it now. A finding whose test does not exist yet is marked open, and
the part it needs stands in signoff/pending.

1.1 First review
================

The table below lists the findings of the first review.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Delay at code 0 at ss and 533 MHz exceeds the specification's 429 ps
       with separate input and output buffers and a broadcast entry bus, so
       the search ends at coarse 0 and the trim fails.
     - serious
     - No separate buffers. The previous output stage drives the entry bus,
       and the fine pair is the copy's output stage. Target 390 ps at ss.
     - line bench, ``line.delay_min_ps`` at ss (row copy_delay_min)
   * - DR2
     - Coarse step at ss exceeds 115 ps when a stage NAND2 is driven on its
       slower pin or carries 1.5 fF of wire.
     - serious
     - Faster pin on both NAND2s of a stage, one NAND2 load per node, at most
       0.5 fF of wire per node.
     - line bench, ``line.coarse_step_max_ps`` at ss (row coarse_step_max)
   * - DR3
     - A detector clocked late through two inverters decides large leads by
       comparator offset and gives 10 to 30 ps of master offset.
     - serious
     - Comparator clocked from EARLY of rx_ckb through a matched branch,
       equal loads on MO and CK#.
     - bbpd bench at tt, ss and ff, rows detector_decisions
       (``bbpd.decisions_correct``) and detector_flip (``bbpd.flip_skew_ps``)
   * - DR4
     - The master calibrates rising edges only, and an unpaired entry NAND2
       and NMOS-switched fine units make the falling edge miss the quarter
       error limit.
     - serious
     - Every inversion paired (tied NAND2), fine units on both nodes of the
       fine pair, P/N ratio from the delay tables.
     - line bench, rising and falling delay at every code and trim;
       ``line.quarter_error_ps`` and ``loop.quarter_error_ps`` on both edges
   * - DR5
     - A slave register clocked by the strobe runs the first burst on the
       reset code, and runt clocks from an idle strobe can stop copy S.
     - serious
     - dqs_en gates rx_dqs. The slave code changes only at an update edge
       with rd_hold low, while copy S is idle.
     - rollover bench (rows slave_rollover_runt and slave_rollover_delay);
       loop bench with read bursts and gaps; logic case
       rd_hold_at_every_ck_phase (row logic_tracking)
   * - DR6
     - Code banks clocked at 533 MHz miss setup at the slow corner and draw
       about 2 mW.
     - serious
     - No 533 MHz clock in dll_ctrl. Codes change on clk_upd.
     - loop bench (no false vote after a code change); flow bench rows
       logic_setup_slack and logic_hold_slack at slow and fast, where setup
       misses on the pd_late inputs (design notes, logic flow) and every
       register-to-register path is met
   * - DR7
     - Clamped fine sums in the trim read a wrong coarse step, so a bad
       setting can be kept without trim_fail.
     - serious
     - Split up or down by f, pinned searches give a bound only, trim_fail
       when no reading lies within 16 ± 15 %.
     - logic bench cases trim_cannot_succeed (two tables), lock_below_coarse_code
       (near the top of a coarse step) and lock_at_coarse_zero (row
       logic_bench)
   * - DR8
     - Override released at coarse 9 at ss leaves the master on a harmonic.
     - moderate
     - Releasing override restarts acquisition. Skip acquisition is a test
       mode.
     - logic bench case override_released_at_harmonic (row logic_bench),
       which the planted fault override_release_skips_acquisition fails;
       tracking case override_and_skip
   * - DR9
     - A shared trim moves a frozen slave during reads.
     - moderate
     - Copy S has its own trim bits.
     - logic bench case freeze_slave_across_restart, with a whole acquisition
       and trim under the frozen slave (row logic_bench); tracking case of the
       same name (row logic_tracking)
   * - DR10
     - The transistor loop needs 300 to 400 points a cycle, so 450 cycles
       take about an hour a corner.
     - serious
     - Run 28 update cycles, step the line-bench codes inside one transient,
       use the two-run form where a corner exceeds 30 minutes.
     - loop bench figures ``loop.cpu_minutes`` and ``loop.points_per_cycle``
       (about 35 CPU minutes and 140 points a CK cycle at every corner for 33
       update cycles), and the design notes on the closed loop
   * - DR11
     - Power with 533 MHz banks is about 3.6 mW.
     - serious
     - Removed with DR6 and budgeted again at about 1.9 mW.
     - ``loop.analog_power_mw`` at tt and ``flow.logic_power_mw`` (routed
       netlist, typical, activity of a gate-level run in lock), goal
       power_total_mw
   * - DR12
     - The quarter error budget summed over 20 ps.
     - moderate
     - Budget rebuilt at 19 ps, each term shown by its bench.
     - line bench terms, ``line.quarter_error_ps``, ``loop.quarter_error_ps``

1.2 Second review
=================

The second review read the plan against the specification without simulation.
The table below lists its cases.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2.1
     - Fine loads on OUT slow the edge into copy B but not into copy S, so
       the slave is about 8 ps short at ss, and a line bench with one copy
       cannot see it.
     - serious
     - Fine units hang on the fine line's input and middle nodes, and OUT is
       left unloaded.
     - line bench, ``line.quarter_error_ps`` with copies A and B in series and
       copy S, at the lock code and at low and high fine codes
   * - R2.2
     - A fine search ending at 19 moves to a coarse code already known to be
       late, which corrupts the trim reading.
     - serious
     - Stay at c when the search ends at 19, take R above 19 and try the next
       larger unit. A pinned f is never used in the R formula.
     - logic bench case fine_search_ends_at_top (row logic_bench)
   * - R2.3
     - Moving both copies together in the reference search can read R two
       fine steps low and keep a setting outside 15 %.
     - serious
     - Search copy B alone with copy A held, accept readings of 15 to 17.
     - logic bench cases trim_reading (row logic_bench)
   * - R2.4
     - With a code-0 delay of 425 ps at ss the 533 MHz lock sits near fine 6,
       so no trim setting can be measured from a cold start.
     - serious
     - Measure upward at coarse 0, hold the ss code-0 delay low enough for
       that, and run a 533 MHz cold start at every corner.
     - logic bench case lock_at_coarse_zero; model row cold_start_533
       (``model.cold_start_533_trimmed``) at every corner; the ss code-0
       delay is reported by the line bench
   * - R2.5
     - Lock rises after eight update cycles while the loop is still slewing,
       because a move needs three votes.
     - serious
     - The eight-cycle count restarts at every second successive move in
       one direction.
     - logic cases slew_two_coarse_steps and slow_slew_keeps_lock_low (row
       logic_tracking)
   * - R2.6
     - rd_hold has no defined timing to clk_upd, so slave bits can split
       across an update edge.
     - serious
     - rd_hold is captured in one flop on the falling edge of clk_upd, and
       every slave bit is gated from that flop.
     - logic case rd_hold_at_every_ck_phase (row logic_tracking) and the
       planted fault slave_gate_raw_rd_hold

1.3 Review of the first loop
============================

The first loop on first-cut transistors was reviewed from its netlists,
benches, logic, model and figures. The table below lists the findings.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV1
     - The master calibrates rising transits only, and a copy's rise and fall
       delays differ by up to 15 ps at ss, so the loop's quarter error on the
       falling strobe edge is 24.5 ps at ss.
     - serious
     - Every copy inverts (tied NAND2 removed), so the master carries one
       rising and one falling transit and each slave edge errs by half the
       copy's difference. out_buf has three stages.
     - line bench at tt, ss and ff, rows quarter_error_line
       (``line.quarter_error_ps``, both strobe edges) and copy_rise_fall;
       quarter_error_loop on the loop bench
   * - RV2
     - A unit with an NMOS switch loads mainly the rising edge of its own
       node, so rising-edge steps alternate between about 10.6 and 1.5 ps at
       ss and the DNL is 0.8 LSB.
     - serious
     - Every FINE line switches half a unit on IN and half on MID.
     - line bench at tt, ss and ff, rows fine_step_max
       (``line.fine_step_max_ps``) and fine_dnl (stretch); fine bench on the
       extracted fine line at tt, ss and ff, row fine_dnl_drawn
       (``fine.dnl_lsb``, stretch), 0.115 to 0.134 LSB
   * - RV3
     - The model's table comes from one copy at a 10 ps step, while the loop
       runs copies A and B in series at a 15 ps step with other options. At
       ff the loop settled two fine steps below the model and took 15 update
       cycles against 9.
     - serious
     - The loop bench measures the master on the master path with the loop
       deck's options and step, at the model's lock ± 4, and the model adds
       the difference to its copy sum.
     - loop bench at tt, ss and ff, row model_agreement
       (``loop.settle_mismatch_pct``, 0 % at every corner); the fit is kept
       under ``master`` in the copy table of each run
   * - RV4
     - The whole loop takes about 35 CPU minutes a corner, over the 30 after
       which the two-run form serves.
     - moderate
     - KLU, reads inside the settling and the lock count, and 27 update
       cycles in place of 33. The step stays at 15 ps, since 25 ps moved the
       master by 8 ps.
     - ``loop.cpu_minutes`` at tt, ss and ff (45.2, 44.3 and 46.8), which
       counted the fit, the probe and the loop run. It now counts the whole
       bench: 23.14, 22.67 and 20.79 in the whole .ci/run of faf901e, under
       the 30 minutes but over the budget of 20 (design notes, section 1.14)
   * - RV5
     - loop.analog_power_mw averages a window with some reads and some idle
       time.
     - moderate
     - The run ends on an unbroken read, the strobe's worst case, and the
       supply current is averaged over whole CK cycles of that read alone.
     - loop bench at tt, row power_analog (``loop.analog_power_mw``, 1.62 mW
       at tt, 1.31 to 2.06 mW over the corners)
   * - RV6
     - The model's detector error is the master delay less T/2 without a
       wrap, so a master at 3T/2 reads late and walks down, where the
       detector on silicon holds lock there. Harmonic cases then pass on any
       logic.
     - serious
     - The model compares MO with the nearest CK# edge, so its error wraps
       every period.
     - logic bench case override_released_at_harmonic (row logic_bench),
       which checks that the parked master reads as locked in the model;
       planted fault override_release_skips_acquisition; model unit tests on
       the wrap
   * - RV7
     - After a long idle the half-unit capacitors of copy S may creep, so the
       first edge of a burst may differ from the rest.
     - moderate
     - Bursts at fine 19 after 3 µs with the strobe gate closed and from
       the operating point; the first edge must lie within one fine step of
       the later edges of the burst.
     - rollover bench at tt, ss and ff, own row slave_idle_first_edge
       (``rollover.idle_first_edge_steps``): 1.44, 1.57 and 1.31 steps on
       the NMOS-switched unit, 0.092, 0.087 and 0.060 steps on the drawn
       transmission-gate IN half (extracted, runs draw_rollover_tt, _ss and
       _ff, design notes, section 1.19)
   * - RV8
     - pd_late changes half a CK period before every clk_upd edge and fed
       about 5.4 ns of state logic, so flops of that cone could take
       different values of one decision. Setup missed by 4.65 ns at slow and
       1.56 ns at fast in the routed logic.
     - serious
     - pd_late is sampled in one flop on the falling edge of clk_upd, and
       the state logic uses only that flop. The SDC times pd_late to that
       edge with the same 0.84 ns window.
     - flow bench, rows logic_setup_slack and logic_hold_slack (setup
       0.093 ns at slow and 0.795 ns at fast, hold 0.197 and 0.124 ns);
       logic bench and tracking cases (rows logic_bench and logic_tracking)

1.4 Review of the changed plan
==============================

The changed plan (inverting copies, split units, trim rules and model fit) was
reviewed by working cases through it by hand. The table below lists the
findings.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RC1
     - Without the tied NAND2 the entry NAND2's stacked pull-down on the
       entry-bus edge is unpaired. A trial copy at ss gave a rise and fall
       difference of 10.6 ps at code 0 and 18.4 ps at fine 19.
     - serious
     - XN1 of the fine pair narrowed to 1.37 µm, so MID falls later on the
       falling input, and the MID half of a split unit sized at 0.40 of the
       IN half. The difference is held to 8 ps by an own row.
     - line bench at tt, ss and ff, row copy_rise_fall
       (``line.rise_fall_max_ps``, every code at every trim)
   * - RC2
     - With both copies at f, the lock 2f is uncertain by up to 2 steps, so
       at tt a legal part with R of 17.5 reads 18, one with 15.2 reads 14,
       and one with 13.5 can read 15 and pass.
     - serious
     - The lock is searched as a master sum h (copy A at ceil(h/2), B at
       floor(h/2)), so R = h - a - x within one step. Readings of 15 to 17
       are accepted and the one nearest 16 is kept, ties to the smaller unit.
     - logic bench cases trim_reading with R of 17.5, 15.2 and 13.5 at lock
       positions where the 2f search read 18, 14 and 15 (row logic_bench)
   * - RC3
     - Without the tied NAND2 the ss code-0 delay falls, and the 533 MHz lock
       sits a few picoseconds above code (1, 0). A fine search ending at 0
       then gave only a bound at every setting, and trim_fail rose.
     - serious
     - A fine search ending at 0 with c of 1 or more is a reading, measured
       downward. At coarse 0 the measurement goes upward and needs the lock
       at least nine fine steps above code 0, so the ss code-0 delay is held
       near 380 ps.
     - line bench at tt, ss and ff, row lock_533_above_code0
       (``line.lock533_steps_min``); logic bench cases
       lock_above_coarse_code and lock_at_coarse_zero (row logic_bench);
       model row cold_start_533 at every corner
   * - RC4
     - About 36 CPU minutes a corner with KLU and split units for 33 update
       cycles, and a fallback of ten CK cycles cannot show a correction
       through a three-vote filter.
     - moderate
     - Bursts overlap the settling and the lock count, so 27 update cycles
       serve. The fallback, where needed, runs ten update cycles started one
       code off lock.
     - ``loop.cpu_minutes`` at tt, ss and ff, now 22 tracking update cycles
       with lock at update 20 from the start code and the probe inside the
       same deck (23.14, 22.67 and 20.79 in the whole .ci/run of faf901e);
       the fallback is not built, because the single run is under 30 minutes
   * - RC5
     - One code of disagreement between model and transistors moves the
       settling by 25 %, and a fit of copies A and B misses the receiver
       skew.
     - moderate
     - A short run of the whole loop deck holds the master by override at
       the fit's lock and the code below it, as tracking reaches them from
       above, and reads pd_late. Model and transistors both start four moves
       above the lower code of the dither pair (design notes, section 1.16).
     - loop bench at tt, ss and ff (``loop.lock_position`` equal to
       ``loop.fit_lock_position`` at every corner), row model_agreement

1.5 Cover on the drawn fine line
================================

The fine line is drawn, checked and extracted, and every bench of the DLL now
simulates its extraction in all three copies. The table below names the runs
that cover each finding that the drawn line touches. Each run is a bench of
the whole sign-off run (``signoff run``) of the configuration named, at tt,
ss and ff unless a corner is named.

.. list-table::
   :header-rows: 1
   :widths: 10 45 45

   * - No.
     - What the drawn line changes
     - Covered by
   * - DR2
     - The fine line's wire loads now come from the extraction, and the
       coarse step is measured into the drawn line.
     - strobe_dll, line bench (rows coarse_step_min and coarse_step_max);
       fine_line, fine bench (``fine.coarse_step_rise_ps`` and
       ``fine.coarse_step_fall_ps``, printed)
   * - R2.1
     - OUT stays unloaded in the layout, with 1.98 fF of drawn wiring.
     - strobe_dll, line bench (row quarter_error_line) and loop bench (row
       quarter_error_loop), both on the extracted line
   * - R2.4 and RC3
     - The drawn wiring on IN, MID and OUT raises the code-0 delay.
     - strobe_dll, line bench (rows copy_delay_min and
       lock_533_above_code0) and model bench (row cold_start_533); the fault
       fine_output_nmos_width is planted in the schematic and the layout
       script alike
   * - RV2
     - The unit node wiring switches with each code, so the extracted line
       needed shorter capacitors (design notes, section 1.9).
     - fine_line, fine bench (rows fine_range_ratio_drawn and fine_dnl_drawn);
       strobe_dll, line bench (rows fine_range_ratio, fine_step_max and
       fine_dnl)
   * - RC1
     - The MID unit nodes carried about 0.45 fF of wiring, so the MID half
       outweighed 0.4 of the IN half and the rising-input delay grew faster
       with the fine code. FINE now runs in Metal2 and the MID half's gate
       buses in Metal3, which leaves 0.378 to 0.403 fF on each MID unit
       node, and XN1 is 1.34 µm (design notes, section 1.9).
     - strobe_dll, line bench (row copy_rise_fall), met at 5.97, 7.71 and
       7.78 ps at tt, ss and ff in the whole .ci/run of commit cb918ec; at
       the crossed corners it is missed and listed in signoff/pending as
       crossing_rise_fall
   * - RV7
     - The IN unit nodes of the drawn line idle as in the schematic.
     - strobe_dll, rollover bench (row slave_idle_first_edge), listed in
       signoff/pending
   * - None
     - A unit node drawn onto its bus must not pass the checks.
     - fine_line, lvs with the planted fault unit_riser_on_bus_pad

1.6 Review of the plan beyond the single slave
==============================================

The plan for the work beyond the single slave (a fine unit without memory of
idle, gated logic clocks, four byte lanes and two more drawn blocks) was
reviewed against the built project's netlists, logic, figures and notes. The
table below lists its findings. RB2, RB4 and RB5 belong to the byte lanes,
whose logic (lane_ctrl, strobe_ctrl) is covered by the logic bench's lane
cases and whose analog rows are read by the lanes bench.

.. list-table::
   :header-rows: 1
   :widths: 8 30 10 27 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RB1
     - A unit without memory of idle unbalances the edges. A single-device
       switch loads mainly the edge that leaves the level it passes fully,
       so a PMOS-switched IN half beside an NMOS-switched MID half loads only
       the rising copy input: 65 to 95 ps of rise-fall difference near the ss
       400 MHz lock against 8.
     - serious
     - Transmission gates on both halves were tried first and cost too much
       code-0 delay (section 1.7). The plan now switches the IN half alone
       through a transmission gate and keeps the MID half's NMOS switch and
       capacitor, so the split still balances the edges (RE1, RE5).
     - copy_rise_fall and fine_step_max on both edges and
       slave_idle_first_edge at tt, ss and ff (line and rollover benches,
       every sign-off run). On the drawn IN-half transmission gate the
       rise-fall difference is 6.51, 6.94 and 3.52 ps and the first edge
       after idle 0.092, 0.087 and 0.060 steps (extracted, design notes,
       section 1.19)
   * - RB2
     - Sent the master's code, every lane with rd_hold low follows a
       restart's coarse search (coarse 0 is 196 ps early at tt and 533 MHz)
       and the trim's split codes.
     - serious
     - dll_ctrl sends the lanes its slave code, which loads only in tracking
       or override with freeze slave low.
     - Logic bench cases lane_reads_across_restart,
       lane_reads_across_override_release and lane_reads_with_freeze_slave
       (every lane code is its offset applied to a code sent in tracking or
       override), run by the logic bench's row logic_bench
   * - RB3
     - With EN low rx_dqs parked its bias at VDD, and at ss and −40 °C its
       first edge 1.83 ns after EN erred by 14.96 ps, about two fine steps.
     - serious
     - The replica, the pair and its tails run while EN is low, and EN gates
       only amp's hold and the output stage. Switched tails left the first
       edge 64 ps late inside a one-period preamble (design notes, section
       1.25).
     - Own rows receiver_wake (ck_rx bench, within 2 ps) and
       preamble_first_edge (wake bench, one fine step, supply and
       temperature crossed) at tt, ss and ff in every sign-off run
   * - RB4
     - Renormalised with 16, a lane's offset step at a coarse boundary is
       R − 15, so trims that read 17 and 15 can keep a true R of 17.4 (2.4
       steps) or step backwards at 14.5.
     - serious
     - The trim measures R at the kept setting to half a step and dll_ctrl
       sends it to the lanes, which renormalise with it. The second split
       can give a reading only where the master sum h lies within about
       R + 1 to 37 − R; elsewhere R is sent as twice the one reading.
     - Logic bench case lane_adjacent_trim_readings (readings 17 and 15,
       R sent as 35 half steps against a true 17.6, lane steps 0.60 to
       1.60 fine steps), lane_codes_match_model and
       step_half_matches_trim_reading; the lanes bench's offset sweep at the
       trim farthest from 16, which misses at every corner (up to 3 LSB)
       and stands in signoff/pending after three fine-line trials. At a
       coarse boundary a lane's falling edge spans about 2 steps less than
       the R it is sent, mostly because out_buf turns copy S's slowing
       output edge into delay and the copy's two edges differ at the outer
       trims (design notes, section 1.22). The lanes take the kept trim's R
       under a trim override, which is listed as an open fault
   * - RB5
     - rx_dqs and copy S draw 0.38 mW at tt in reads and the 200 fF load
       0.154 mW at 533 MHz, so a lane takes about 0.6 mW.
     - serious
     - lane_power is set at 0.6 mW; a lower rx_dqs bias is the first saving,
       held against the jitter row.
     - lane_power at tt (0.589 mW after a lower rx_dqs bias, a lighter
       out_buf and a half-width restoring inverter in rx_dqs) and the jitter
       bench on the changed receiver (1.340 ps at ss, by hand, design notes,
       section 1.23).
   * - RB6
     - Two clean-clone runs took 68 and 92 minutes, and a third, on an
       idle 8-core machine, 108 minutes and 633 CPU minutes, with the loop
       bench at 49 to 53 CPU minutes a corner. On 2 cores that run would
       take over five hours against CI's 120 minutes.
     - serious
     - Every bench prints its CPU minutes and runs its decks one at a time
       under signoff, the flow takes one thread and the two configurations
       run one after the other. The lock probe holds two codes inside the
       loop deck, tracking runs 22 update cycles at a 20 ps step ceiling,
       and the line, model, supply, detector, jitter and rollover benches
       measure what their rows read. The match bench brackets the lock
       from two codes, the model bench takes the loop bench's detector
       sweep, and the flow leaves Metal2 to pin access (design notes,
       section 1.14). No row, corner, limit, sample or fault is dropped.
     - The whole .ci/run of commit d27393d under ``taskset -c 0,1``: 89.6
       minutes and 169.9 CPU minutes, the loop bench 19.4 to 19.9 CPU
       minutes a corner, with ``cpu_minutes`` of every bench at every corner
       (design notes, section 1.14). The run of faf901e, before the match,
       model and flow cuts, took 101.5 minutes
   * - RB7
     - Gating on the write strobe would hold restart high, since restart
       clears itself one edge after a write. Left ungated, the logic stays
       near 0.70 mW against 0.6.
     - moderate
     - Five sg13g2_lgcp_1 gates in dll_ctrl clock the register block, the
       search and trim registers, each master copy's code (on a move) and
       the held slave code; each lane gates its offset (on a write) and its
       code (when it would change). With four lanes, the read data and the
       sequence flops gate on a change of their next value, each master
       copy gates its coarse and fine parts apart, and a held lane's adders
       see a zero code (design notes, section 1.24). restart stays ungated.
     - Logic bench and reset test with the kit's Verilog model of the gate,
       the gated logic against the same logic ungated (unit test), the flow
       bench's slack and power, and the own goal power_total_target_mw
       (2.25 mW) in every sign-off run

1.7 Review of the fine unit after its first trial
=================================================

The transmission-gate unit on both halves met the idle row in its first trial
but cost 81.8 ps of ss code-0 delay. The changed plan was reviewed against the
netlists, the design notes and the pending list. The table below lists the
findings.

.. list-table::
   :header-rows: 1
   :widths: 8 30 10 27 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RE1
     - A transmission gate on IN alone with MID bare still loads one edge,
       because the NMOS capacitor with its gate at VDD is inverted only below
       VDD − Vth. Over the trims the drawn line's range runs 1.037 to 1.222
       at ss, about 46 ps of rise-fall difference at fine 20.
     - serious
     - The MID half keeps its NMOS-switched capacitor, which loads the other
       copy edge, and only the IN half's switch becomes a transmission gate.
     - Line bench copy_rise_fall at fine 0 and 20 of all four trims at tt,
       ss and ff; fine bench ranges per trim. On the drawn line (extracted,
       runs draw_line_tt, _ss and _ff) the difference at fine 0 and 20 of
       every trim lies within −4.27 to 4.50 ps, and the crossed corners
       are in design notes, section 1.6
   * - RE2
     - The slow-corner budget counted femtofarads on IN and MID alike,
       though IN falls through the entry NAND2's NMOS stack and costs about
       1.5 to 2.5 times more. The binding row is the ss 533 MHz lock above
       code 0, which leaves 25.6 ps.
     - serious
     - Measure the cost of a femtofarad on IN and on MID, per edge, at ss on
       the schematic before drawing, and budget the IN additions in
       picoseconds; recover any excess in the code-0 path, never by easing
       the lock row.
     - Line bench at ss on the schematic, 1 fF on IN and on MID at code 0
       and at the 533 MHz lock (runs cost_base, cost_in1, cost_mid1): 4.37
       against 2.37 ps of mean delay, a ratio of 1.84, and about 5.9 fF on
       IN within the 25.6 ps (design notes, section 1.18)
   * - RE3
     - A transmission-gate unit node is two diffusions joined by Metal1 (N+
       and P+ at least 0.62 µm apart), so a schematic with no node metal
       repeats the first drawn line's range overshoot.
     - moderate
     - Estimate the node link at about 0.5 fF in the schematic candidates and
       draw the shortest link the rules allow.
     - The schematic trial carried 0.5 fF on each IN unit node (runs x195).
       The drawn link is a straight 1.24 µm Metal1 line, and the extraction
       puts 0.726 to 0.754 fF on each IN unit node and 8.51 fF on IN (run
       draw_fine_5, design notes, section 1.19), within which every line
       row holds
   * - RE4
     - The loop start named codes unlike tracking. Position 80 at ff was
       held as coarse 4, fine 16 (late), while tracking reaches it as
       coarse 5, fine 0 (early), so the start lay three moves above the
       lower code of the dither pair.
     - moderate
     - The probe, the fit's lock, the model's alignment and the start name
       codes as tracking reaches them from above; a probe pair across a
       coarse boundary holds the code below it at fine 16 as a third code;
       the start is four moves above the lower code of the dither pair
       (design notes, section 1.16).
     - Unit test on synthetic tables with fine ranges of 0.97 and 1.03 of a
       coarse step and the target in every interval around a boundary; own
       row loop_start (four moves) at tt, ss and ff in every sign-off run
   * - RE5
     - The schematic with no unit-node wiring already put the first edge
       after idle at 1.31 to 1.57 steps, so the charge sits in the devices,
       and removing metal alone would not meet the row.
     - serious
     - The IN switch passes VDD through its PMOS; MID needs nothing, since it
       idles low.
     - Rollover idle row: 0.091, 0.080 and 0.070 steps at tt, ss and ff on
       the schematic trial (runs x195), 0.092, 0.087 and 0.060 on the drawn
       line (extracted, runs draw_rollover_tt, _ss and _ff), and every
       sign-off run

