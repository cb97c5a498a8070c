# thresh-strobe

thresh-strobe is a master-slave digital DLL for the DQS strobe path of a DDR3-class controller PHY in IHP SG13G2 (sg13_lv devices, 1.2 V ± 5 %, −40 to 105 °C). It takes the differential controller clock CK at 400 to 533 MHz and delays the incoming strobe by a quarter period (625 to 469 ps). Two identical delay copies in series are locked by a bang-bang loop to half a period against CK#, and a third copy at the same code gives the quarter period, so the intrinsic delay of a copy cancels. Each copy inverts, so a master edge crosses one copy on its rising input and the other on its falling input, and the loop sets the mean of the two to a quarter period. Each copy is an entry-point line of 16 NAND2-pair coarse stages from kit standard cells, followed by a fine line of 20 thermometer-coded units, each split into a MOS-capacitor load on the fine pair's input and one on its middle node, with two trim bits. The fine line is drawn (layout/fine_line.py), passes the kit's DRC and LVS, and its capacitance-only extraction stands in all three copies in every bench. The logic (strobe_ctrl, which holds dll_ctrl and one lane_ctrl a byte lane) runs on CK/8. From reset it searches the coarse code, then the fine code, trims the fine range to one coarse step and tracks with a 4-vote majority filter. Up to four byte lanes share one master: each lane is an rx_dqs, a copy S and an out_buf, and its lane_ctrl moves the slave code by the lane's own offset (−32 to +31 fine steps) under the lane's own rd_hold. The single-slave product is lane 0 at offset 0.

```
 CK_P,CK_N ──► rx_ck ──CK──┬──► copy A ──► copy B ──MO──► bbpd ◄──CKB,CKS── rx_ckb ◄── CK_N,CK_P (swapped)
                           └──► div8 ──clk_upd──► dll_ctrl ◄──pd_late── bbpd
 DQS_P,DQS_N ──► rx_dqs (enabled by dqs_en) ──► copy S ──► out_buf ──► DQS_DLY (200 fF)
 dll_ctrl ──► codes of A, B (master) and S (slave, only while rd_hold is low)
 lane_ctrl[k] ──► code of lane k's copy S: slave code plus offset[k], under rd_hold[k], k = 0 to 3
```

## 1 Results

The last whole `.ci/run` is that of commit b342c4a, started on 2026-12-24 at 22:58 UTC on a clean clone in a folder whose path holds capitals and a space, with an empty HOME, on all eight cores. Its exit status was not captured; `make test` printed no failure, so the script's status was 0. It built everything, passed the unit tests and gave SIGNOFF PASS for signoff/fine_line.toml and signoff/strobe_dll.toml, which met every row (34 of 34), both goals (a total power of 2.021 mW against the own 2.25) and caught all five planted faults. signoff/strobe_lanes.toml ended SIGNOFF OPEN, with lane_offset_step missed and standing in signoff/pending. The rows of the single-slave product are in the datasheet, section 5, from the same run.

The strobe receiver now runs its bias replica, input pair and tails while DQS_EN is low, and DQS_EN gates only its output (design notes, section 1.25). With the gate opened half a period before the first rising strobe edge inside a one-period preamble at 533 MHz, the first edge had come 64.4 ps (10.65 fine steps) late at ss, −40 °C and 1.14 V. The own row preamble_first_edge of the wake bench now reads at most 0.07465, 0.1135 and 0.06736 fine steps at tt, ss and ff over each corner and its supply and temperature crossings in the run above. In a read the receiver is the same circuit as before: its CK to CK# skew moved by 0.001 ps at most, and the jitter estimate and the lane power did not move.

The rows of the four byte lanes from that run are listed below (lanes bench, extracted fine line, other blocks schematic).

| Row (limit) | tt | ss | ff | Status |
|---|---|---|---|---|
| Worst lane's quarter error at offset 0, both edges (≤ 20 ps) | 2.088 | 3.005 | 1.481 | met |
| Offset step error, −32 to +31, accepted trim farthest from 16 (≤ 1.0 LSB) | 2.966 | 2.423 | 2.948 | missed |
| Analog power of one lane, continuous reads at 533 MHz (≤ 0.6 mW, tt) | 0.589 | | | met |
| Lane 1 less lane 0, 30 mismatch samples, mean ± 3 sigma (stretch, ±25 ps) | −21.62 to 24.49 | | | met |
| Reading lane moved by three lanes starting bursts (stretch, ≤ 1 fine step) | 0.477 | 0.4521 | 0.8134 | met |

The offset sweep misses its row at every corner after three fine-line trials, because at a coarse boundary a lane's falling edge spans about two fine steps less than the R it is sent, mostly from out_buf and the copy's edge mismatch at the outer trims (design notes, section 1.22). The crosstalk stretch row had read 1.041 fine steps at ff in the whole run of commit 02922aa. Its deck's read gate had ramped open inside the baseline window; with the gate stepping at its stated time the row still read 1.053 at ff, and only more core-domain decoupling brought it down, so the lanes' core domain now carries 1300 MOS gates a side (333 pF, and 333 pF behind 2.1 Ω) instead of 1000 (design notes, sections 1.22 and 1.25). The offset row, the stretch row supply_wander, the rise-fall difference and the detector's decisions at one crossed corner, the lanes' R under a trim override, the run's wall time, and the drawn coarse line and receiver, which are not built, stand in signoff/pending.

### 1.1 Run time

The same decks take up to three times as many CPU minutes on one machine of this kind as on another, so each bench's time is given as a ratio to the line bench at tt of the same run. The whole run must stay within 52 of those units once the byte lanes and the drawn coarse line and receiver are in (43 for the single slave), which is 220 CPU minutes on a machine where the unit is 4.2 (110 minutes on two cores). signoff/run.sh ran strobe_dll on six cores and fine_line, then strobe_lanes, on the other two. The run of commit b342c4a took 122.6 minutes of wall time on eight cores, over the project's own 100, and 559.3 CPU minutes. The line bench at tt took 13.09 CPU minutes, so the run took 42.7 units. strobe_dll set the wall time (119.4 minutes, of which its spec check took 87.6 and its faults check about the last 32), while fine_line and strobe_lanes ended after 46 minutes. The same configuration took 88.8 minutes in the run of commit 02922aa, with a tt line bench of 11.04 CPU minutes. Between the two runs the strobe_dll benches changed only by a refactor of the wake bench, which read the same figures, and here each took 1.14 (ck_rx) to 1.50 (flow) times as many CPU minutes, so the machine ran slower. The wall-time miss stands in signoff/pending. Its benches are listed below (`make run-time`), with their CPU minutes as each bench printed them. The whole-run line sums the build, the unit tests and the sign-off runs, whose CPU includes signoff's own work between the benches.

| Bench | tt | ss | ff | CPU minutes | Ratio to the tt line bench |
|---|---|---|---|---|---|
| loop | 50.83 | 49.48 | 52.43 | 152.74 | 11.67 |
| match, mismatch samples | 79.53 (30 samples, 2.17 to 3.95) |  |  | 79.53 | 6.08 |
| lanes (strobe_lanes) | 15.37 | 13.90 | 15.06 | 44.33 | 3.39 |
| line | 13.09 | 14.65 | 12.22 | 39.96 | 3.05 |
| flow | 38.76 |  |  | 38.76 | 2.96 |
| model | 9.12 | 12.85 | 8.86 | 30.83 | 2.36 |
| jitter | 6.27 | 6.42 | 7.42 | 20.12 | 1.54 |
| bbpd | 6.59 | 6.89 | 6.38 | 19.87 | 1.52 |
| supply | 5.51 | 6.46 | 5.79 | 17.76 | 1.36 |
| wake | 4.80 | 3.94 | 3.91 | 12.65 | 0.97 |
| rollover | 3.80 | 3.90 | 3.59 | 11.29 | 0.86 |
| lanes (strobe_lanes), mismatch samples | 9.62 (30 samples, 0.29 to 0.35) |  |  | 9.62 | 0.73 |
| ck_rx | 0.67 | 0.66 | 0.67 | 2.00 | 0.15 |
| logic | 0.48 |  |  | 0.48 | 0.04 |
| fault bbpd_mo_sharpener_width |  |  |  | 21.17 | 1.62 |
| fault fine_output_nmos_width |  |  |  | 31.48 | 2.41 |
| fault lane_renormalise_with_16 |  |  |  | 0.51 | 0.04 |
| fault override_release_skips_acquisition |  |  |  | 0.49 | 0.04 |
| fault slave_gate_raw_rd_hold |  |  |  | 0.51 | 0.04 |
| signoff/fine_line.toml, whole |  |  |  | 19.65 | 1.50 |
| build and unit tests |  |  |  | 4.03 | 0.31 |
| Whole .ci/run (122.6 minutes of wall time) | | | | 559.3 | 42.7 |

The run of commit 416b855, with the three configurations one after the other, took 103.3 minutes and 33.7 units against a line bench of 13.25 CPU minutes. The unit moves with the machine's load, so the two ratios are not a like-for-like comparison.

### 1.2 Release

Commit 8c3952c is the last release. Its release run gave SIGNOFF PASS for signoff/strobe_dll.toml and signoff/fine_line.toml under `signoff run --release`, where an open item fails. No release is cut at commit 02922aa, because signoff/strobe_lanes.toml has an open row (lane_offset_step) and the run above was made without the release bars. The release contains the SPICE of every block (spice/), the fine line's layout script (layout/fine_line.py), the RTL of the logic (rtl/), the flow script of the routed logic (flow/), the edge-by-edge model (model/) and the datasheet (doc/datasheet.rst).

![Drawn fine line](doc/plots/fine_line_layout.png)

![Copy delay against code](doc/plots/copy_delay_corners.png)

![Lock from reset](doc/plots/lock_transient_reset_tt.png)

![Jitter by source at ss](doc/plots/jitter_by_source.png)

![Lane delay against offset](doc/plots/lane_offset_corners.png)

## 2 Commands

The main job is the closed loop at the typical corner, with every analog block as transistors and dll_ctrl in ngspice's d_cosim:

    make loop-tt

The clone may sit in a folder whose path has capitals or spaces. The kit under $PDK_ROOT may not have a space in its path, because ngspice reads a `.lib` path only up to its first space, quoted or not.

The tests are the unit tests followed by the whole sign-off run:

    make test

`make release` runs the same with the release bars (`signoff run --release`), where an open item fails, and `SIGNOFF_FLAGS=--release bash .ci/run` does so on a clean clone.

`make flow` runs the kit's stock OpenROAD flow on strobe_ctrl into build/flow (the flow bench of the sign-off run runs its own copy). `make datasheet RUN="..."` writes the row tables of doc/datasheet.rst from the values of a whole sign-off run, which must be named. `benches/jitter_check.py out_buf --corner tt` and `benches/jitter_check.py receiver --corner tt` hold the jitter estimate against a transient with seeded noise, by hand. Two checks that no row reads run only by hand: `benches/line.py --corner tt --bus-check` holds bus_load against a real entry bus, and `benches/supply.py --corner tt --clean` adds the slave path on a clean supply. `make sweeps` renews the device tables in sweeps/tables, and `make plots RUN="..."` redraws the tuning curves, the lock transient, the jitter breakdown and a lane's delay against its offset in doc/plots from the copy tables, jitter contributions and offset sweeps of one named sign-off run, with a model run on its tt table. `make power-blocks` gives the supply power of each analog block in a read at tt. `make layout` writes the fine line's GDS to build/gds, and `make layout-plot` draws its picture in doc/plots. `make crossings` runs each block's shortest bench at the crossed corners (outside CI) and writes the figures to doc/crossings_figures.rst, and `make crossings-drawn` does the same for the fine bench on the extracted fine line (doc/crossings_fine_line.rst). `make wake-window` sweeps the read gate's lead on the first strobe edge of a read (doc/wake_window.rst).

## 3 Tools

The project needs the tools below. `.ci/run` installs the Python packages into build/venv and checks that the others are on the path.

| Tool | Use |
|------|-----|
| ngspice 45 with d_cosim | every bench, and the closed loop with dll_ctrl |
| Icarus Verilog 13 | the logic under d_cosim, cocotb and the reset test |
| cocotb 2, numpy, scipy, matplotlib | the loop model, measurements and plots |
| gdstk | the fine line's layout script |
| OpenROAD and Yosys (with read_slang), OpenROAD-flow-scripts in $FLOW_HOME | strobe_ctrl through the kit's stock flow, its slack and its power |
| IHP SG13G2 PDK under $PDK_ROOT | device models, standard cells and the KLayout DRC deck |
| Magic, Netgen and KLayout | extraction, LVS and DRC of the drawn fine line, run by signoff |
| signoff | the project's sign-off command |

`signoff run signoff/strobe_dll.toml` runs every bench at the typical, slow and fast corners and holds each figure to the specification. `signoff run signoff/fine_line.toml` checks the drawn fine line (DRC, LVS, extraction) and holds its fine bench to the specification's rows for the drawn line. `signoff run signoff/strobe_lanes.toml` runs the lanes bench, four lanes on one master, at the three corners and over 30 mismatch samples. `make test` runs all three through signoff/run.sh, which on six cores or more runs strobe_dll on all but two and the other two configurations one after the other on those two. Only a last line that reads SIGNOFF PASS is a sign-off. SIGNOFF OPEN means that everything that failed is on the pending list in signoff/pending.

## 4 Layout of the repository

| Folder | Content |
|--------|---------|
| spice/ | one subcircuit per block, and the hierarchy files delay_copy, dll_analog and lane |
| layout/ | the fine line's layout script and its plot |
| rtl/ | strobe_ctrl (dll_ctrl and the lane_ctrl of each byte lane) and the d_cosim top of the single-slave product |
| flow/ | the stock-flow script of strobe_ctrl with four lanes, its constraints and its timing, power and activity scripts |
| benches/ | bench scripts and decks |
| benchlib/ | deck assembly and ngspice runs |
| model/ | the edge-by-edge loop model, which runs dll_ctrl under cocotb |
| measure/ | edge, settling, wander and quarter-error measurements |
| sweeps/ | device sweeps and their tables |
| signoff/ | the sign-off configurations, the specification's limits, the pending list and the script that runs them |
| tests/ | unit tests, test cases and cocotb tests |
| doc/ | datasheet, design review, design notes and plots |
