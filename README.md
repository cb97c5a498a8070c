# thresh-strobe

thresh-strobe is a master-slave digital DLL for the DQS strobe path of a DDR3-class controller PHY in IHP SG13G2 (sg13_lv devices, 1.2 V ± 5 %, −40 to 105 °C). It takes the differential controller clock CK at 400 to 533 MHz and delays the incoming strobe by a quarter period (625 to 469 ps). Two identical delay copies in series are locked by a bang-bang loop to half a period against CK#, and a third copy at the same code gives the quarter period, so the intrinsic delay of a copy cancels. Each copy is an entry-point line of 16 NAND2-pair coarse stages from kit standard cells, followed by a fine line of 20 thermometer-coded MOS-capacitor loads with two trim bits. The logic (dll_ctrl) runs on CK/8.

```
 CK_P,CK_N ──► rx_ck ──CK──┬──► copy A ──► copy B ──MO──► bbpd ◄──CKB,CKS── rx_ckb ◄── CK_N,CK_P (swapped)
                           └──► div8 ──clk_upd──► dll_ctrl ◄──pd_late── bbpd
 DQS_P,DQS_N ──► rx_dqs (enabled by dqs_en) ──► copy S ──► out_buf ──► DQS_DLY (200 fF)
 dll_ctrl ──► codes of A, B (master) and S (slave, only while rd_hold is low)
```

## 1 Results

RESULTS_TABLE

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
