# thresh-strobe

thresh-strobe is a master-slave digital DLL for the DQS strobe path of a DDR3-class controller PHY in IHP SG13G2 (sg13_lv devices, 1.2 V ± 5 %, −40 to 105 °C). It takes the differential controller clock CK at 400 to 533 MHz and delays the incoming strobe by a quarter period (625 to 469 ps). Two identical delay copies in series are locked by a bang-bang loop to half a period against CK#, and a third copy at the same code gives the quarter period, so the intrinsic delay of a copy cancels. Each copy inverts, so a master edge crosses one copy on its rising input and the other on its falling input, and the loop sets the mean of the two to a quarter period. Each copy is an entry-point line of 16 NAND2-pair coarse stages from kit standard cells, followed by a fine line of 20 thermometer-coded units, each split into a MOS-capacitor load on the fine pair's input and one on its middle node, with two trim bits. The fine line is drawn (layout/fine_line.py), passes the kit's DRC and LVS, and its capacitance-only extraction stands in all three copies in every bench. The logic (dll_ctrl) runs on CK/8. From reset it searches the coarse code, then the fine code, trims the fine range to one coarse step and tracks with a 4-vote majority filter.

```
 CK_P,CK_N ──► rx_ck ──CK──┬──► copy A ──► copy B ──MO──► bbpd ◄──CKB,CKS── rx_ckb ◄── CK_N,CK_P (swapped)
                           └──► div8 ──clk_upd──► dll_ctrl ◄──pd_late── bbpd
 DQS_P,DQS_N ──► rx_dqs (enabled by dqs_en) ──► copy S ──► out_buf ──► DQS_DLY (200 fF)
 dll_ctrl ──► codes of A, B (master) and S (slave, only while rd_hold is low)
```

## 1 Results

The figures below come from the whole sign-off run on a clean clone: `.ci/run` of commit d27393d, started on 2026-12-22 at 03:55 UTC with an empty HOME and the locked limits beside the clone, on two cores (`taskset -c 0,1`). It exited 0 in 89.6 minutes and 169.9 CPU minutes (user and system), within the 90 minutes that a two-core machine must meet (section 1.1). Later commits change only documents and the pending list. The Source column says whether a figure comes from the extracted fine line (in all three copies, with every other block as schematic), from the schematic alone, from the model, from the RTL or from the routed netlist. The corners are tt (1.20 V, 25 °C), ss (1.14 V, 105 °C) and ff (1.26 V, −40 °C). In that run signoff/strobe_dll.toml ended with SIGNOFF OPEN (30 of 31 spec items passed, slave_idle_first_edge open on the pending list, the goal power_total_mw met at 2.948 mW, all four planted faults caught), and signoff/fine_line.toml ended with SIGNOFF PASS (DRC and LVS clean, area 308 µm², the fine bench's rows met, its planted layout fault caught).

| Row (specification's limit) | Bench | Source | tt | ss | ff | Status |
|---|---|---|---|---|---|---|
| Copy delay at code 0 (≤ 429 ps) | line | extracted | 272.7 | 387.9 | 199.6 | met |
| Copy delay at top code (≥ 665 ps) | line | extracted | 1418 | 1987 | 1042 | met |
| Coarse step, min / max (38 to 115 ps) | line | extracted | 69.32 / 71.1 | 97.0 / 99.42 | 51.38 / 52.64 | met |
| Trimmed fine range over a coarse step, copy (0.85 to 1.15) | line | extracted | 0.9794 | 1.02 | 0.97 | met |
| Trimmed fine range over a kit-cell stage's step, drawn line (0.85 to 1.15) | fine | extracted | 0.9708 | 1.02 | 0.9706 | met |
| Quarter error at the 400 MHz lock code, rise / fall (≤ 20 ps) | line | extracted | 1.902 / 0.03487 | 2.618 / 1.048 | 1.735 / 1.859 | met |
| Fine-line DNL, copy (stretch, ≤ 0.5 LSB) | line | extracted | 0.09495 | 0.148 | 0.1061 | met |
| Fine-line DNL, drawn line (stretch, ≤ 0.5 LSB) | fine | extracted | 0.08882 | 0.133 | 0.1016 | met |
| Slave less half the master, 30 mismatch samples, mean ± 3 sigma (±25 ps) | match | extracted | −19.42 to 19.64 | | | met |
| Transistor loop locks and holds lock, 533 MHz | loop | extracted | 1 | 1 | 1 | met |
| Quarter error in lock, 533 MHz, rise / fall (≤ 20 ps) | loop | extracted | 3.575 / 1.176 | 9.554 / 2.949 | 5.1 / 2.977 | met |
| Slave wander in lock (≤ 35 ps p-p) | loop | extracted | 6.312 | 14.48 | 3.487 | met |
| Model against transistors, settling (≤ 20 %) | loop and model | extracted and model | 0 | 0 | 0 | met |
| Settling from two coarse steps (≤ 150 update cycles) | model | model | 96 | 96 | 96 | met |
| Lock from reset with trim, 400 MHz (≤ 4 µs) | model | model | 1.76 | 1.68 | 1.8 | met |
| Random jitter of the slave output, estimate, 533 MHz (≤ 4 ps rms at ss) | jitter | extracted | 1.309 | 2.45 | 0.7628 | met |
| Supply-induced wander, 50 mV at 10 MHz (stretch, ≤ 30 ps p-p) | supply | extracted | 81.69 | 109.2 | 58.13 | missed |
| Outputs unknown after reset | logic | RTL | 0 | | | met |
| Failed logic-bench cases, failing trim included | logic | RTL | 0 | | | met |
| Setup slack, slow corner with 5 % derate (≥ 0 ns) | flow | routed netlist | 0.1 | | | met |
| Hold slack, fast corner with 5 % derate (≥ 0 ns) | flow | routed netlist | 0.1236 | | | met |
| Route violations (0) | flow | routed netlist | 0 | | | met |
| Analog power in continuous reads, 533 MHz | loop | extracted | 1.558 | 1.25 | 1.988 mW | recorded |
| Logic power in lock, 533 MHz | flow | routed netlist | 1.39 mW | | | recorded |
| Analog plus logic power (≤ 3 mW) | loop and flow | extracted and routed netlist | 2.948 mW | | | met |

| Own row (bar) | Bench | Source | tt | ss | ff |
|---|---|---|---|---|---|
| Copy rise-fall difference, every code and trim (≤ 8 ps) | line | extracted | 5.97 | 7.71 | 7.78 |
| Largest fine step at the kept trim (≤ 7.3 ps) | line | extracted | 4.66 | 6.78 | 3.59 |
| 533 MHz lock above code 0, least over trims (≥ 9 fine steps) | line | extracted | 44.48 | 13.16 | 83.04 |
| Cold start at 533 MHz locks with the trim accepted (1) | model | model | 1 | 1 | 1 |
| Failed dll_ctrl tracking cases (0) | logic | RTL | 0 | | |
| Runt pulses after a slave rollover (0) | rollover | extracted | 0 | 0 | 0 |
| Slave delay after a rollover (≤ 1 fine step) | rollover | extracted | 0.1832 | 0.2064 | 0.159 |
| First slave edge after 3 µs of idle (≤ 1 fine step) | rollover | extracted | 1.53 | 1.638 | 1.412 |
| CK to CK# receiver skew (±3 ps) | ck_rx | schematic | 1.276 | 1.703 | 0.98 |
| Detector decisions right at ±5 and ±800 ps (4) | bbpd | extracted | 4 | 4 | 4 |
| Detector flip skew (±6 ps) | bbpd | extracted | −2.77 | −4.317 | −1.727 |

The four planted faults of signoff/strobe_dll.toml were each caught in that run by the row they aim at. The slave gated by the raw rd_hold failed logic_tracking, the override release that skips acquisition failed logic_bench, the fine pair's output NMOS at 0.9 µm failed cold_start_533 at ss, and the detector's MO sharpener NMOS at 1 µm failed detector_flip with −20.78 ps at ss. The fault of signoff/fine_line.toml (a unit riser on a bus pad) failed LVS.

The first slave edge after a long idle is missed at every corner, the supply wander (a stretch row) is missed at every corner, the copy's rise-fall difference misses its own row at two crossed corners, and at ff the loop starts three fine steps above the lower code of its dither pair rather than four. Each stands in signoff/pending, with its attempts where there are any, and so do the four byte lanes and the drawn coarse line and receiver, which are not built. The jitter figure is an estimate by static phase-noise summation, and the logic figures come from the kit's stock OpenROAD flow (design notes, sections 1.11 and 1.12).

Release runs (`signoff run --release`, each in a clean clone with ../shared beside it, not repeated on this version): signoff/fine_line.toml gave SIGNOFF PASS on commit cb918ec. signoff/strobe_dll.toml on commit fcf21db (the same circuits) gave SIGNOFF FAIL: under the release bars an open row counts as failed, and slave_idle_first_edge (1.638 fine steps at ss against 1) is open; the other 30 spec items, the goal power_total_mw (2.955 mW) and the four planted faults passed. No release is cut.

### 1.1 Run time

The whole run must fit 90 minutes on a machine with two cores, since CI has 120 and a machine may have no more. The run of commit d27393d above took 89.6 minutes under `taskset -c 0,1`, within 90 by 0.4 minutes: the build 0.4, the unit tests 0.7, signoff/fine_line.toml 4.4 and signoff/strobe_dll.toml 84.2 (spec 72.7, faults 11.5). The whole run of commit faf901e, before the match, model and flow benches were last cut, took 101.5 minutes and 190.5 CPU minutes, and a clean-clone run of commit 10bf3c5, before any bench was cut, took 108 minutes and 633 CPU minutes on 8 cores. The table below gives each bench's own `cpu_minutes` figure in the run of d27393d, in CPU minutes, with the sum over corners in the run of faf901e for comparison (design notes, section 1.14). The benches that did not change read up to a quarter more or less from one run to the other, so the margin is thin. The time on all cores is that of the landing's own CI.

| Bench | tt | ss | ff | Sum | Sum, faf901e |
|---|---|---|---|---|---|
| loop | 19.91 | 19.40 | 19.59 | 58.90 | 66.60 |
| match, 30 samples at tt | 0.86 to 1.68 a sample | | | 33.09 | 37.48 |
| line | 4.29 | 4.62 | 4.17 | 13.09 | 12.79 |
| model | 2.79 | 3.08 | 2.82 | 8.69 | 13.72 |
| bbpd | 2.14 | 2.52 | 2.34 | 7.00 | 6.27 |
| jitter | 1.89 | 1.62 | 2.73 | 6.24 | 6.70 |
| rollover | 2.09 | 1.53 | 1.92 | 5.53 | 4.43 |
| supply | 1.89 | 1.80 | 1.82 | 5.52 | 5.22 |
| flow (no corner) | | | | 4.59 | 7.92 |
| ck_rx | 0.24 | 0.24 | 0.22 | 0.70 | 0.68 |
| logic (no corner) | | | | 0.05 | 0.05 |
| fault fine_output_nmos_width (model bench) | 2.88 | 5.38 | 3.07 | 11.33 | 14.67 |
| fault bbpd_mo_sharpener_width (bbpd bench) | 2.13 | 2.29 | 2.33 | 6.74 | 6.42 |
| faults of the logic (logic bench, two runs) | | | | 0.14 | 0.13 |
| fine bench, signoff/fine_line.toml | 2.21 | 2.33 | 1.94 | 6.48 | 5.53 |

![Drawn fine line](doc/plots/fine_line_layout.png)

![Copy delay against code](doc/plots/copy_delay_corners.png)

![Lock from reset](doc/plots/lock_transient_reset_tt.png)

## 2 Commands

The main job is the closed loop at the typical corner, with every analog block as transistors and dll_ctrl in ngspice's d_cosim:

    make loop-tt

The clone may sit in a folder whose path has capitals or spaces. The kit under $PDK_ROOT may not have a space in its path, because ngspice reads a `.lib` path only up to its first space, quoted or not.

The tests are the unit tests followed by the whole sign-off run:

    make test

`make flow` runs the kit's stock OpenROAD flow on dll_ctrl into build/flow (the flow bench of the sign-off run runs its own copy). `make datasheet RUN="..."` writes the row tables of doc/datasheet.rst from the values of a whole sign-off run, which must be named. `benches/jitter_check.py out_buf --corner tt` and `benches/jitter_check.py receiver --corner tt` hold the jitter estimate against a transient with seeded noise, by hand. Two checks that no row reads run only by hand: `benches/line.py --corner tt --bus-check` holds bus_load against a real entry bus, and `benches/supply.py --corner tt --clean` adds the slave path on a clean supply. `make sweeps` renews the device tables in sweeps/tables, and `make plots` redraws the plots in doc/plots from the copy tables in tests/cases and a model run. `make layout` writes the fine line's GDS to build/gds, and `make layout-plot` draws its picture in doc/plots. `make crossings` runs each block's shortest bench at the crossed corners (outside CI) and writes the figures to doc/crossings_figures.rst, and `make crossings-drawn` does the same for the fine bench on the extracted fine line (doc/crossings_fine_line.rst).

## 3 Tools

The project needs the tools below. `.ci/run` installs the Python packages into build/venv and checks that the others are on the path.

| Tool | Use |
|------|-----|
| ngspice 45 with d_cosim | every bench, and the closed loop with dll_ctrl |
| Icarus Verilog 13 | dll_ctrl under d_cosim, cocotb and the reset test |
| cocotb 2, numpy, scipy, matplotlib | the loop model, measurements and plots |
| gdstk | the fine line's layout script |
| OpenROAD and Yosys (with read_slang), OpenROAD-flow-scripts in $FLOW_HOME | dll_ctrl through the kit's stock flow, its slack and its power |
| IHP SG13G2 PDK under $PDK_ROOT | device models, standard cells and the KLayout DRC deck |
| Magic, Netgen and KLayout | extraction, LVS and DRC of the drawn fine line, run by signoff |
| signoff | the project's sign-off command |

`signoff run signoff/strobe_dll.toml` runs every bench at the typical, slow and fast corners and holds each figure to the specification. `signoff run signoff/fine_line.toml` checks the drawn fine line (DRC, LVS, extraction) and holds its fine bench to the specification's rows for the drawn line. `make test` runs both. Only a last line that reads SIGNOFF PASS is a sign-off. SIGNOFF OPEN means that everything that failed is on the pending list in signoff/pending.

## 4 Layout of the repository

| Folder | Content |
|--------|---------|
| spice/ | one subcircuit per block, and the hierarchy files delay_copy and dll_analog |
| layout/ | the fine line's layout script and its plot |
| rtl/ | dll_ctrl and its d_cosim top |
| flow/ | the stock-flow script of dll_ctrl, its constraints and its timing, power and activity scripts |
| benches/ | bench scripts and decks |
| benchlib/ | deck assembly and ngspice runs |
| model/ | the edge-by-edge loop model, which runs dll_ctrl under cocotb |
| measure/ | edge, settling, wander and quarter-error measurements |
| sweeps/ | device sweeps and their tables |
| signoff/ | the sign-off configuration, the specification's limits and the pending list |
| tests/ | unit tests, test cases and cocotb tests |
| doc/ | datasheet, design review, design notes and plots |
