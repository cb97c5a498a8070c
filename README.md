# thresh-strobe

thresh-strobe is a master-slave digital DLL for the DQS strobe path of a DDR3-class controller PHY in IHP SG13G2 (sg13_lv devices, 1.2 V ± 5 %, −40 to 105 °C). It takes the differential controller clock CK at 400 to 533 MHz and delays the incoming strobe by a quarter period (625 to 469 ps). Two identical delay copies in series are locked by a bang-bang loop to half a period against CK#, and a third copy at the same code gives the quarter period, so the intrinsic delay of a copy cancels. Each copy is an entry-point line of 16 NAND2-pair coarse stages from kit standard cells, followed by a fine line of 20 thermometer-coded MOS-capacitor loads with two trim bits. The logic (dll_ctrl) runs on CK/8.

```
 CK_P,CK_N ──► rx_ck ──CK──┬──► copy A ──► copy B ──MO──► bbpd ◄──CKB,CKS── rx_ckb ◄── CK_N,CK_P (swapped)
                           └──► div8 ──clk_upd──► dll_ctrl ◄──pd_late── bbpd
 DQS_P,DQS_N ──► rx_dqs (enabled by dqs_en) ──► copy S ──► out_buf ──► DQS_DLY (200 fF)
 dll_ctrl ──► codes of A, B (master) and S (slave, only while rd_hold is low)
```

## 1 Results

Every figure below comes from the second whole sign-off run on a clean clone (`.ci/run`, 2026-12-20), on the schematic with estimated wire loads, except where a row names the model. No block is drawn yet, so no figure comes from an extracted layout. The corners are tt (1.20 V, 25 °C), ss (1.14 V, 105 °C) and ff (1.26 V, −40 °C).

| Row (specification's limit) | Bench | tt | ss | ff | Status |
|---|---|---|---|---|---|
| Copy delay at code 0 (≤ 429 ps) | line | 297.4 | 419.4 | 217.0 | met |
| Copy delay at top code (≥ 665 ps) | line | 1430 | 2000 | 1057 | met |
| Coarse step, min / max (38 to 115 ps) | line | 69.3 / 71.1 | 97.0 / 99.4 | 51.4 / 52.7 | met |
| Trimmed fine range over a coarse step (0.85 to 1.15) | line | 0.949 | 1.027 | 0.961 | met |
| Quarter error at the 400 MHz lock code (≤ 20 ps) | line | 9.9 | 14.0 | 5.7 | met |
| Fine-line DNL (stretch, ≤ 0.5 LSB) | line | 0.79 | 0.79 | 0.81 | missed |
| Transistor loop locks and holds lock, 533 MHz | loop | yes | yes | yes | met |
| Quarter error in lock, 533 MHz (≤ 20 ps) | loop | 11.0 | 24.5 | 12.3 | missed at ss |
| Slave wander in lock (≤ 35 ps p-p) | loop | 0.58 | 1.00 | 0.84 | met |
| Model against transistors, settling (≤ 20 %) | loop and model | 0 | 0 | 40 | missed at ff |
| Analog power in lock, 533 MHz (stretch) | loop | 1.04 mW | 0.81 mW | 1.39 mW | recorded |
| Settling from two coarse steps (≤ 150 update cycles) | model | 96 | 96 | 96 | met |
| Outputs unknown after reset | logic | 0 | | | met |
| Slave mismatch, lock time, random jitter, logic bench and flow | | | | | not built |

The project's own rows, from the same run or from `signoff sim` at each corner on the same circuit, are listed below.

| Own row (bar) | Bench | tt | ss | ff |
|---|---|---|---|---|
| Failed dll_ctrl tracking cases (0) | logic | 0 | | |
| Runt pulses after a slave rollover (0) | rollover | 0 | 0 | 0 |
| Slave delay after a rollover (≤ 1 fine step) | rollover | 0.07 | 0.09 | 0.05 |
| CK to CK# receiver skew (±3 ps) | ck_rx | 1.28 | 1.70 | 0.98 |
| Detector decisions right at ±5 and ±800 ps (4) | bbpd | 4 | 4 | 4 |
| Detector flip skew (±6 ps) | bbpd | −2.3 | −3.3 | −1.3 |

The transistor loop starts four master fine steps above its dither pair, and its master code follows the model's code for code at tt and ss. It takes 35 CPU minutes a corner for 33 update cycles at 140 time points a CK cycle. Everything not met stands in signoff/pending with its reason.

![Copy delay against code](doc/plots/copy_delay_tt.png)

![Lock transient](doc/plots/lock_transient_tt.png)

## 2 Commands

The main job is the closed loop at the typical corner, with every analog block as transistors and dll_ctrl in ngspice's d_cosim:

    make loop-tt

The tests are the unit tests followed by the whole sign-off run:

    make test

`make sweeps` renews the device tables in sweeps/tables, and `make plots` redraws the plots in doc/plots from the last sign-off run.

## 3 Tools

The project needs the tools below. `.ci/run` installs the Python packages into build/venv and checks that the others are on the path.

| Tool | Use |
|------|-----|
| ngspice 45 with d_cosim | every bench, and the closed loop with dll_ctrl |
| Icarus Verilog 13 | dll_ctrl under d_cosim, cocotb and the reset test |
| cocotb 2, numpy, scipy, matplotlib | the loop model, measurements and plots |
| IHP SG13G2 PDK under $PDK_ROOT | device models and standard cells |
| signoff | the project's sign-off command |

`signoff run signoff/strobe_dll.toml` runs every bench at the typical, slow and fast corners and holds each figure to the specification. Only a last line that reads SIGNOFF PASS is a sign-off. SIGNOFF OPEN means that everything that failed is on the pending list in signoff/pending.

## 4 Layout of the repository

| Folder | Content |
|--------|---------|
| spice/ | one subcircuit per block, and the hierarchy files delay_copy and dll_analog |
| rtl/ | dll_ctrl and its d_cosim top |
| benches/ | bench scripts and decks |
| benchlib/ | deck assembly and ngspice runs |
| model/ | the edge-by-edge loop model, which runs dll_ctrl under cocotb |
| measure/ | edge, settling, wander and quarter-error measurements |
| sweeps/ | device sweeps and their tables |
| signoff/ | the sign-off configuration, the specification's limits and the pending list |
| tests/ | unit tests, test cases and cocotb tests |
| doc/ | design review, design notes and plots |
