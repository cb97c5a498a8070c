# thresh-strobe

thresh-strobe is a master-slave digital DLL for the DQS strobe path of a DDR3-class controller PHY in IHP SG13G2 (sg13_lv devices, 1.2 V ± 5 %, −40 to 105 °C). It takes the differential controller clock CK at 400 to 533 MHz and delays the incoming strobe by a quarter period (625 to 469 ps). Two identical delay copies in series are locked by a bang-bang loop to half a period against CK#, and a third copy at the same code gives the quarter period, so the intrinsic delay of a copy cancels. Each copy inverts, so a master edge crosses one copy on its rising input and the other on its falling input, and the loop sets the mean of the two to a quarter period. Each copy is an entry-point line of 16 NAND2-pair coarse stages from kit standard cells, followed by a fine line of 20 thermometer-coded units, each split into a MOS-capacitor load on the fine pair's input and one on its middle node, with two trim bits. The fine line is drawn (layout/fine_line.py), passes the kit's DRC and LVS, and its capacitance-only extraction stands in all three copies in every bench. The logic (dll_ctrl) runs on CK/8. From reset it searches the coarse code, then the fine code, trims the fine range to one coarse step and tracks with a 4-vote majority filter.

```
 CK_P,CK_N ──► rx_ck ──CK──┬──► copy A ──► copy B ──MO──► bbpd ◄──CKB,CKS── rx_ckb ◄── CK_N,CK_P (swapped)
                           └──► div8 ──clk_upd──► dll_ctrl ◄──pd_late── bbpd
 DQS_P,DQS_N ──► rx_dqs (enabled by dqs_en) ──► copy S ──► out_buf ──► DQS_DLY (200 fF)
 dll_ctrl ──► codes of A, B (master) and S (slave, only while rd_hold is low)
```

## 1 Results

The figures below come from the whole sign-off run on a clean clone: `.ci/run` of commit b56ac5f, started on 2026-12-23 at 06:59 UTC in a folder whose path holds capitals and a space, with an empty HOME and the locked limits beside the clone, on all eight cores. It exited 0 in 82.0 minutes and 399.1 CPU minutes (user and system), over the 180 CPU minutes that a two-core machine needs to finish in 90 (section 1.1). Later commits change only comments, documents and the pending list. The Source column says whether a figure comes from the extracted fine line (in all three copies, with every other block as schematic), from the schematic alone, from the model, from the RTL or from the routed netlist. The corners are tt (1.20 V, 25 °C), ss (1.14 V, 105 °C) and ff (1.26 V, −40 °C). In that run signoff/strobe_dll.toml ended with SIGNOFF OPEN (all 33 spec items passed, all four planted faults caught, the specification's power goal met at 2.271 mW and the own goal of 2.25 mW missed, which stands on the pending list), and signoff/fine_line.toml ended with SIGNOFF PASS (DRC and LVS clean, area 419 µm², the fine bench's rows met, its planted layout fault caught).

| Row (specification's limit) | Bench | Source | tt | ss | ff | Status |
|---|---|---|---|---|---|---|
| Copy delay at code 0 (≤ 429 ps) | line | extracted | 249.2 | 352.1 | 181.1 | met |
| Copy delay at top code (≥ 665 ps) | line | extracted | 1394 | 1952 | 1028 | met |
| Coarse step, min / max (38 to 115 ps) | line | extracted | 69.34 / 71.15 | 96.98 / 99.42 | 51.33 / 52.73 | met |
| Trimmed fine range over a coarse step, copy (0.85 to 1.15) | line | extracted | 0.9794 | 0.9825 | 0.9703 | met |
| Trimmed fine range over a kit-cell stage's step, drawn line (0.85 to 1.15) | fine | extracted | 1.014 | 1.026 | 0.9907 | met |
| Quarter error at the 400 MHz lock code, rise / fall (≤ 20 ps) | line | extracted | 1.763 / 0.5328 | 2.096 / 0.9642 | 1.416 / 0.3541 | met |
| Fine-line DNL, copy (stretch, ≤ 0.5 LSB) | line | extracted | 0.1606 | 0.1927 | 0.1656 | met |
| Fine-line DNL, drawn line (stretch, ≤ 0.5 LSB) | fine | extracted | 0.1483 | 0.1877 | 0.1458 | met |
| Slave less half the master, 30 mismatch samples, mean ± 3 sigma (±25 ps) | match | extracted | −20.58 to 20.30 | | | met |
| Transistor loop locks and holds lock, 533 MHz | loop | extracted | 1 | 1 | 1 | met |
| Quarter error in lock, 533 MHz, rise / fall (≤ 20 ps) | loop | extracted | 0.2036 / 1.681 | 1.738 / 1.417 | 1.816 / 1.818 | met |
| Slave wander in lock (≤ 35 ps p-p) | loop | extracted | 0.01628 | 0.0154 | 2.526 | met |
| Model against transistors, settling (≤ 20 %) | loop and model | extracted and model | 0 | 0 | 0 | met |
| Settling from two coarse steps (≤ 150 update cycles) | model | model | 96 | 96 | 96 | met |
| Lock from reset with trim, 400 MHz (≤ 4 µs) | model | model | 1.76 | 1.68 | 1.8 | met |
| Random jitter of the slave output, estimate, 533 MHz (≤ 4 ps rms at ss) | jitter | extracted | 0.7792 | 1.789 | 0.8236 | met |
| Supply-induced wander, 50 mV at 10 MHz (stretch, ≤ 30 ps p-p) | supply | extracted | 72.84 | 102.9 | 53.62 | missed |
| Outputs unknown after reset | logic | RTL | 0 | | | met |
| Failed logic-bench cases, failing trim included | logic | RTL | 0 | | | met |
| Setup slack, slow corner with 5 % derate (≥ 0 ns) | flow | routed netlist | 0.0098 | | | met |
| Hold slack, fast corner with 5 % derate (≥ 0 ns) | flow | routed netlist | 0.1094 | | | met |
| Route violations (0) | flow | routed netlist | 0 | | | met |
| Analog power in continuous reads, 533 MHz | loop | extracted | 1.704 | 1.364 | 2.246 mW | recorded |
| Logic power in lock, 533 MHz | flow | routed netlist | 0.5672 mW | | | recorded |
| Analog plus logic power (≤ 3 mW, own goal ≤ 2.25 mW) | loop and flow | extracted and routed netlist | 2.271 mW | | | met, own goal missed |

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
| Slave delay after a rollover (≤ 1 fine step) | rollover | extracted | 0.02645 | 0.03703 | 0.02151 |
| First slave edge after 3 µs of idle (≤ 1 fine step) | rollover | extracted | 0.09204 | 0.08738 | 0.05963 |
| CK to CK# receiver skew (±3 ps) | ck_rx | schematic | 1.279 | 1.694 | 0.961 |
| First rx_dqs edge after EN (±2 ps) | ck_rx | schematic | 0.339 | 0.603 | 0.089 |
| Detector decisions right at ±5 and ±800 ps (4) | bbpd | extracted | 4 | 4 | 4 |
| Detector flip skew (±6 ps) | bbpd | extracted | −2.777 | −4.256 | −1.761 |

The four planted faults of signoff/strobe_dll.toml were each caught in that run by the row they aim at, and so was the fault of signoff/fine_line.toml (a unit riser on a bus pad, failed LVS).

The fine line's IN half now switches through transmission gates, so the first slave edge after a long idle lies within 0.06 to 0.09 fine steps of the later edges, where the NMOS-switched unit before it was 1.41 to 1.63 steps late (design notes, sections 1.18 and 1.19). The loop starts four master fine steps above the lower code of the pair that it dithers in at every corner (design notes, section 1.16). On this line the transistor loop first failed to lock at tt, because the strobe's source corners stood 31 ps before the CK corners and shortened the master while the strobe read. They now lie on the CK corners, and the loop locks at every corner (design notes, section 1.20). The drawn line draws 27 µW more than the NMOS-switched one, so the total power misses the own goal of 2.25 mW while it meets the specification's 3 mW. The supply wander (a stretch row) is missed at every corner, the copy's rise-fall difference misses its own row at one crossed corner (ss and −40 °C), and the run's CPU time is over its budget. Each stands in signoff/pending with its attempts, and so do the four byte lanes and the drawn coarse line and receiver, which are not built. The jitter figure is an estimate by static phase-noise summation, and the logic figures come from the kit's stock OpenROAD flow (design notes, sections 1.11 and 1.12).

Release runs (`signoff run --release`) were last made on earlier commits (fine_line PASS on cb918ec, strobe_dll FAIL on fcf21db because slave_idle_first_edge was open) and have not been run on this version. No release is cut.

### 1.1 Run time

The whole run must fit 90 minutes on a machine with two cores, since CI has 120 and a machine may have no more, which means 180 CPU minutes. The run of commit b56ac5f above, on eight cores, took 82.0 minutes of wall time and 399.1 CPU minutes: the build 0.7, the unit tests 3.0, signoff/fine_line.toml 6.5 and signoff/strobe_dll.toml 71.7 minutes of wall time. The run of commit 4610411 on the same machine, with the NMOS-switched line, took 76.9 minutes and 385.0 CPU minutes, and one of e6e2f43 five hours before it 64.8 minutes and 309.2 CPU minutes with the same decks, so the figure moves with the machine's speed at the time (design notes, section 1.17). A coarser step in the loop deck costs no less (design notes, section 1.20). A two-core run of this version was not made, and the item stands in signoff/pending. The table below gives each bench's own `cpu_minutes` figure in the run of b56ac5f, in CPU minutes, with the sum over corners in the run of 4610411.

| Bench | tt | ss | ff | Sum | Sum, 4610411 |
|---|---|---|---|---|---|
| loop | 42.83 | 40.99 | 43.16 | 126.98 | 118.74 |
| match, 30 samples at tt | 2.06 to 3.83 a sample | | | 74.91 | 73.37 |
| line | 12.52 | 13.61 | 11.84 | 37.97 | 38.37 |
| model | 7.72 | 8.50 | 7.48 | 23.70 | 24.23 |
| jitter | 5.08 | 5.21 | 6.02 | 16.31 | 15.49 |
| bbpd | 5.53 | 5.59 | 5.44 | 16.56 | 15.48 |
| supply | 4.62 | 5.31 | 4.69 | 14.62 | 14.00 |
| flow (no corner) | | | | 12.13 | 12.41 |
| rollover | 3.18 | 2.98 | 2.64 | 8.80 | 8.13 |
| logic (no corner) | | | | 0.11 | 0.15 |
| faults, four | | | | 40.88 | 41.42 |
| signoff/fine_line.toml, whole | | | | 18.74 | 16.0 |

![Drawn fine line](doc/plots/fine_line_layout.png)

![Copy delay against code](doc/plots/copy_delay_corners.png)

![Lock from reset](doc/plots/lock_transient_reset_tt.png)

## 2 Commands

The main job is the closed loop at the typical corner, with every analog block as transistors and dll_ctrl in ngspice's d_cosim:

    make loop-tt

The clone may sit in a folder whose path has capitals or spaces. The kit under $PDK_ROOT may not have a space in its path, because ngspice reads a `.lib` path only up to its first space, quoted or not.

The tests are the unit tests followed by the whole sign-off run:

    make test

`make release` runs the same with the release bars (`signoff run --release`), where an open item fails, and `SIGNOFF_FLAGS=--release bash .ci/run` does so on a clean clone.

`make flow` runs the kit's stock OpenROAD flow on dll_ctrl into build/flow (the flow bench of the sign-off run runs its own copy). `make datasheet RUN="..."` writes the row tables of doc/datasheet.rst from the values of a whole sign-off run, which must be named. `benches/jitter_check.py out_buf --corner tt` and `benches/jitter_check.py receiver --corner tt` hold the jitter estimate against a transient with seeded noise, by hand. Two checks that no row reads run only by hand: `benches/line.py --corner tt --bus-check` holds bus_load against a real entry bus, and `benches/supply.py --corner tt --clean` adds the slave path on a clean supply. `make sweeps` renews the device tables in sweeps/tables, and `make plots RUN="..."` redraws the tuning curves, the lock transient and the jitter breakdown in doc/plots from the copy tables and jitter contributions of one named sign-off run, with a model run on its tt table. `make power-blocks` gives the supply power of each analog block in a read at tt. `make layout` writes the fine line's GDS to build/gds, and `make layout-plot` draws its picture in doc/plots. `make crossings` runs each block's shortest bench at the crossed corners (outside CI) and writes the figures to doc/crossings_figures.rst, and `make crossings-drawn` does the same for the fine bench on the extracted fine line (doc/crossings_fine_line.rst).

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
