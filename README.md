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

The figures below come from the release run of commit 8c3952c: `.ci/run` with `SIGNOFF_FLAGS=--release`, so that both configurations ran `signoff run --release`, started on 2026-12-23 at 14:22 UTC on a clean clone in a folder whose path holds capitals and a space, with an empty HOME and the locked limits beside it, on all eight cores. It exited 0 in 32.9 minutes and 156.9 CPU minutes (user and system). signoff/strobe_dll.toml ended with SIGNOFF PASS (all 33 spec items, both goals and all four planted faults passed) and signoff/fine_line.toml with SIGNOFF PASS (DRC and LVS clean, area 419 µm², the fine bench's rows met, its planted layout fault caught). Later commits add the run-time table's script with its test and make target, and change only documents, plots, the crossing figures and the pending list. The Source column says whether a figure comes from the extracted fine line (in all three copies, with every other block as schematic), from the schematic alone, from the model, from the RTL or from the routed netlist. The corners are tt (1.20 V, 25 °C), ss (1.14 V, 105 °C) and ff (1.26 V, −40 °C).

| Row (specification's limit) | Bench | Source | tt | ss | ff | Status |
|---|---|---|---|---|---|---|
| Copy delay at code 0 (≤ 429 ps) | line | extracted | 249.2 | 352.1 | 181.1 | met |
| Copy delay at top code (≥ 665 ps) | line | extracted | 1394 | 1952 | 1028 | met |
| Coarse step, min / max (38 to 115 ps) | line | extracted | 69.34 / 71.15 | 96.98 / 99.42 | 51.33 / 52.73 | met |
| Trimmed fine range over a coarse step, copy (0.85 to 1.15) | line | extracted | 0.9794 | 0.9825 | 0.9703 | met |
| Trimmed fine range over a kit-cell stage's step, drawn line (0.85 to 1.15) | fine | extracted | 1.014 | 1.026 | 0.9907 | met |
| Quarter error at the 400 MHz lock code, rise / fall (≤ 20 ps) | line | extracted | 1.687 / 0.6325 | 2.023 / 0.9402 | 1.497 / 0.2779 | met |
| Fine-line DNL, copy (stretch, ≤ 0.5 LSB) | line | extracted | 0.1606 | 0.1927 | 0.1656 | met |
| Fine-line DNL, drawn line (stretch, ≤ 0.5 LSB) | fine | extracted | 0.1483 | 0.1877 | 0.1457 | met |
| Slave less half the master, 30 mismatch samples, mean ± 3 sigma (±25 ps) | match | extracted | −21.28 to 19.75 | | | met |
| Transistor loop locks and holds lock, 533 MHz | loop | extracted | 1 | 1 | 1 | met |
| Quarter error in lock, 533 MHz, rise / fall (≤ 20 ps) | loop | extracted | 0.2066 / 1.680 | 1.738 / 1.419 | 2.270 / 1.765 | met |
| Slave wander in lock (≤ 35 ps p-p) | loop | extracted | 0.01631 | 0.0169 | 3.119 | met |
| Model against transistors, settling (≤ 20 %) | loop and model | extracted and model | 0 | 0 | 0 | met |
| Settling from two coarse steps (≤ 150 update cycles) | model | model | 96 | 96 | 96 | met |
| Lock from reset with trim, 400 MHz (≤ 4 µs) | model | model | 1.76 | 1.68 | 1.8 | met |
| Random jitter of the slave output, estimate, 533 MHz (≤ 4 ps rms at ss) | jitter | extracted | 0.7801 | 1.789 | 0.8241 | met |
| Supply-induced wander, 50 mV at 10 MHz (stretch, ≤ 30 ps p-p) | supply | extracted | 72.83 | 102.8 | 53.63 | missed |
| Outputs unknown after reset | logic | RTL | 0 | | | met |
| Failed logic-bench cases, failing trim included | logic | RTL | 0 | | | met |
| Setup slack, slow corner with 5 % derate (≥ 0 ns) | flow | routed netlist | 0.0098 | | | met |
| Hold slack, fast corner with 5 % derate (≥ 0 ns) | flow | routed netlist | 0.1094 | | | met |
| Route violations (0) | flow | routed netlist | 0 | | | met |
| Analog power in continuous reads, 533 MHz | loop | extracted | 1.628 | 1.314 | 2.158 mW | recorded |
| Logic power in lock, 533 MHz | flow | routed netlist | 0.5672 mW | | | recorded |
| Analog plus logic power (≤ 3 mW, own goal ≤ 2.25 mW) | loop and flow | extracted and routed netlist | 2.195 mW | | | met |

The project's own rows in the same run are listed below.

| Own row (bar) | Bench | Source | tt | ss | ff |
|---|---|---|---|---|---|
| Copy rise-fall difference, every code and trim (≤ 8 ps) | line | extracted | 6.51 | 6.94 | 3.52 |
| Largest fine step at the kept trim (≤ 7.3 ps) | line | extracted | 4.89 | 7.29 | 3.57 |
| 533 MHz lock above code 0, least over trims (≥ 9 fine steps) | line | extracted | 49.82 | 18.93 | 88.18 |
| Loop start above the lower code of the dither pair (4 moves) | loop | extracted | 4 | 4 | 4 |
| Cold start at 533 MHz locks with the trim accepted (1) | model | model | 1 | 1 | 1 |
| Failed dll_ctrl tracking cases (0) | logic | RTL | 0 | | |
| Runt pulses after a slave rollover (0) | rollover | extracted | 0 | 0 | 0 |
| Slave delay after a rollover (≤ 1 fine step) | rollover | extracted | 0.02644 | 0.03703 | 0.02149 |
| First slave edge after 3 µs of idle (≤ 1 fine step) | rollover | extracted | 0.1064 | 0.07665 | 0.06209 |
| CK to CK# receiver skew (±3 ps) | ck_rx | schematic | 1.283 | 1.699 | 0.973 |
| First rx_dqs edge after EN (±2 ps) | ck_rx | schematic | 0.326 | 0.556 | 0.082 |
| Detector decisions right at ±5 and ±800 ps (4) | bbpd | extracted | 4 | 4 | 4 |
| Detector flip skew (±6 ps) | bbpd | extracted | −2.775 | −4.261 | −1.760 |

The four planted faults of signoff/strobe_dll.toml were each caught in that run by the row they aim at, and so was the fault of signoff/fine_line.toml (a unit riser on a bus pad, failed LVS).

rx_ck and rx_ckb never sleep, so they now run with one bias-replica finger where rx_dqs keeps three for its wake after EN. Each draws 31.9 µA less at tt, and the total power fell from 2.271 to 2.195 mW, within the own goal of 2.25 mW, with the skew, detector, jitter and loop rows held at every corner (design notes, section 1.21, which also gives the power of each block). The fine line's IN half switches through transmission gates, so the first slave edge after a long idle lies within 0.11 fine steps of the later edges (design notes, sections 1.18 and 1.19), and the loop starts four master fine steps above the lower code of the pair that it dithers in at every corner (design notes, section 1.16). The supply wander, a stretch row, is missed at every corner, and at one crossed corner (ss and −40 °C) the copy's rise-fall difference misses its own row and the detector decides three of its four cases right. Each stands in signoff/pending with its attempts or with none, and so do the four byte lanes and the drawn coarse line and receiver, which are not built. The jitter figure is an estimate by static phase-noise summation, and the logic figures come from the kit's stock OpenROAD flow (design notes, sections 1.11 and 1.12).

### 1.1 Run time

The same decks take up to three times as many CPU minutes on one machine of this kind as on another, so each bench's time is given as a ratio to the line bench at tt of the same run, whose CPU minutes serve as the unit. The whole run must stay within 43 of those units, 52 once the byte lanes and the drawn coarse line and receiver are in, which is 180 and 220 CPU minutes on a machine where the unit is 4.2 (90 and 110 minutes on two cores). The table below gives each bench's own `cpu_minutes` figure in the release run of commit 8c3952c, in CPU minutes, written by `make run-time LOG=...` from that run's bench logs and the timing lines of its output. The flow and logic benches run at no corner and stand in the tt column. A fault's figure is the sum over the corners at which it reran its row.

| Bench | tt | ss | ff | CPU minutes | Ratio to the tt line bench |
|---|---|---|---|---|---|
| loop | 18.13 | 17.54 | 18.56 | 54.23 | 12.46 |
| match | 28.38 (30 samples, 0.77 to 1.43) | | | 28.38 | 6.52 |
| line | 4.35 | 4.63 | 4.04 | 13.02 | 2.99 |
| model | 2.95 | 3.21 | 2.82 | 8.98 | 2.06 |
| jitter | 2.03 | 2.02 | 2.32 | 6.36 | 1.46 |
| bbpd | 1.93 | 1.97 | 1.91 | 5.82 | 1.34 |
| supply | 1.77 | 1.99 | 1.77 | 5.54 | 1.27 |
| flow | 4.60 | | | 4.60 | 1.06 |
| rollover | 1.10 | 1.16 | 1.07 | 3.34 | 0.77 |
| ck_rx | 0.21 | 0.22 | 0.20 | 0.63 | 0.14 |
| logic | 0.05 | | | 0.05 | 0.01 |
| fault bbpd_mo_sharpener_width | | | | 6.56 | 1.51 |
| fault fine_output_nmos_width | | | | 10.27 | 2.36 |
| fault override_release_skips_acquisition | | | | 0.06 | 0.01 |
| fault slave_gate_raw_rd_hold | | | | 0.06 | 0.01 |
| signoff/fine_line.toml, whole | | | | 6.47 | 1.49 |
| build and unit tests | | | | 2.24 | 0.52 |
| Whole .ci/run (32.9 minutes of wall time) | | | | 156.9 | 36.1 |

The whole run is 36.1 units, within 43. Earlier runs give the same picture: the two-core run of commit 2cb9696 under `taskset -c 0,1` took 153.8 CPU minutes in 80.7 minutes with the tt line bench at 4.21, which is 36.5 units, and the eight-core run of b56ac5f 399.1 CPU minutes with the line bench at 12.52, 31.9 units. The loop bench is the longest, at 4.0 to 4.3 units a corner here and 3.3 to 4.1 in those runs. Every bench's time-out (`minutes` in its configuration) is at least twice its slowest corner in the run of b56ac5f, the slowest machine measured, which sets the loop bench's at 90 minutes against 43.16 CPU minutes at ff there. The two-core run of 2cb9696 recorded only its line and loop figures a corner, both well inside their time-outs.

### 1.2 Release

Commit 8c3952c is released. Its release run above gave SIGNOFF PASS for signoff/strobe_dll.toml and SIGNOFF PASS for signoff/fine_line.toml under `signoff run --release`, where an open item fails. The open items left are the project's own (the stretch row supply_wander, the rise-fall difference and the detector's decisions at one crossed corner, and the byte lanes and drawn coarse line and receiver, which are later work), and none of them is a row of either configuration. The release contains the SPICE of every block (spice/), the fine line's layout script (layout/fine_line.py), the RTL of dll_ctrl (rtl/), the flow script of the routed logic (flow/), the edge-by-edge model (model/) and the datasheet (doc/datasheet.rst).

![Drawn fine line](doc/plots/fine_line_layout.png)

![Copy delay against code](doc/plots/copy_delay_corners.png)

![Lock from reset](doc/plots/lock_transient_reset_tt.png)

![Jitter by source at ss](doc/plots/jitter_by_source.png)

## 2 Commands

The main job is the closed loop at the typical corner, with every analog block as transistors and dll_ctrl in ngspice's d_cosim:

    make loop-tt

The clone may sit in a folder whose path has capitals or spaces. The kit under $PDK_ROOT may not have a space in its path, because ngspice reads a `.lib` path only up to its first space, quoted or not.

The tests are the unit tests followed by the whole sign-off run:

    make test

`make release` runs the same with the release bars (`signoff run --release`), where an open item fails, and `SIGNOFF_FLAGS=--release bash .ci/run` does so on a clean clone.

`make flow` runs the kit's stock OpenROAD flow on strobe_ctrl into build/flow (the flow bench of the sign-off run runs its own copy). `make datasheet RUN="..."` writes the row tables of doc/datasheet.rst from the values of a whole sign-off run, which must be named. `benches/jitter_check.py out_buf --corner tt` and `benches/jitter_check.py receiver --corner tt` hold the jitter estimate against a transient with seeded noise, by hand. Two checks that no row reads run only by hand: `benches/line.py --corner tt --bus-check` holds bus_load against a real entry bus, and `benches/supply.py --corner tt --clean` adds the slave path on a clean supply. `make sweeps` renews the device tables in sweeps/tables, and `make plots RUN="..."` redraws the tuning curves, the lock transient, the jitter breakdown and a lane's delay against its offset in doc/plots from the copy tables, jitter contributions and offset sweeps of one named sign-off run, with a model run on its tt table. `make power-blocks` gives the supply power of each analog block in a read at tt. `make layout` writes the fine line's GDS to build/gds, and `make layout-plot` draws its picture in doc/plots. `make crossings` runs each block's shortest bench at the crossed corners (outside CI) and writes the figures to doc/crossings_figures.rst, and `make crossings-drawn` does the same for the fine bench on the extracted fine line (doc/crossings_fine_line.rst).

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

`signoff run signoff/strobe_dll.toml` runs every bench at the typical, slow and fast corners and holds each figure to the specification. `signoff run signoff/fine_line.toml` checks the drawn fine line (DRC, LVS, extraction) and holds its fine bench to the specification's rows for the drawn line. `signoff run signoff/strobe_lanes.toml` runs the lanes bench, four lanes on one master, at the three corners and over 30 mismatch samples. `make test` runs all three. Only a last line that reads SIGNOFF PASS is a sign-off. SIGNOFF OPEN means that everything that failed is on the pending list in signoff/pending.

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
| signoff/ | the sign-off configurations, the specification's limits and the pending list |
| tests/ | unit tests, test cases and cocotb tests |
| doc/ | datasheet, design review, design notes and plots |
