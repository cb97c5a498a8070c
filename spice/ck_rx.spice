* ----------------------------------------------------------------------------
* ck_rx.spice    differential clock receiver with enable
* ----------------------------------------------------------------------------

.subckt ck_rx INP INN EN OUT EARLY VDD VSS

* ----------------------------------------------------------------------------
* Disable pull-ups
* ----------------------------------------------------------------------------
* EN low parks bias at VDD, so both tails are off and the receiver draws no
* static current while the strobe gate is closed.
XPB   bias   EN     VDD    VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ minimum, static hold only
XPH   amp    EN     VDD    VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ holds x low while disabled
XPHB  ampb   EN     VDD    VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ mirrors XPH load on ampb

* ----------------------------------------------------------------------------
* Bias replica
* ----------------------------------------------------------------------------
* The replica sees INP and INN on equal halves, so bias stays at the common-mode
* trip point through an edge. A Bazes bias taken from one branch swung from
* 0.36 V to 0.8 V each edge and added about 50 ps (ck_rx bench, tt).
XRS   rsw    EN     VSS    VSS  sg13_lv_nmos w=6u l=0.13u ng=2 as=1.26p ad=1.26p ps=7.36u pd=7.36u      $ quarter of XNS
XRPT  rpt    bias   VDD    VDD  sg13_lv_pmos w=6u l=0.13u ng=2 as=1.26p ad=1.26p ps=7.36u pd=7.36u      $ quarter of XPT
XRNT  rnt    bias   rsw    VSS  sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u      $ quarter of XNT
XRP1  bias   INP    rpt    VDD  sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u    $ eighth of XP2
XRP2  bias   INN    rpt    VDD  sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u    $ eighth of XP1
XRN1  bias   INP    rnt    VSS  sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u $ eighth of XN2
XRN2  bias   INN    rnt    VSS  sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u $ eighth of XN1

* ----------------------------------------------------------------------------
* Complementary input pair
* ----------------------------------------------------------------------------
XNS   nsw    EN     VSS    VSS  sg13_lv_nmos w=24u l=0.13u ng=4 as=5.04p ad=5.04p ps=27.2u pd=27.2u     $ 2x XNT, drops under 6 mV (ck_rx bench, tt)
XPT   ptail  bias   VDD    VDD  sg13_lv_pmos w=24u l=0.13u ng=4 as=5.04p ad=5.04p ps=27.2u pd=27.2u     $ 2x XNT, pmos id/um 0.7x nmos (gmid_pmos_tt.csv)
XNT   ntail  bias   nsw    VSS  sg13_lv_nmos w=12u l=0.13u ng=4 as=2.52p ad=2.52p ps=14u pd=14u         $ 2x XN2, tail never limits the edge
XP1   ampb   INN    ptail  VDD  sg13_lv_pmos w=12u l=0.13u ng=4 as=2.52p ad=2.52p ps=14u pd=14u         $ 2x XN1 for a 0.6 V trip point
XN1   ampb   INN    ntail  VSS  sg13_lv_nmos w=6u l=0.13u ng=2 as=1.26p ad=1.26p ps=7.36u pd=7.36u      $ 208 ps rise delay at 160 uA (ck_rx bench, tt)
XP2   amp    INP    ptail  VDD  sg13_lv_pmos w=12u l=0.13u ng=4 as=2.52p ad=2.52p ps=14u pd=14u         $ matches XP1
XN2   amp    INP    ntail  VSS  sg13_lv_nmos w=6u l=0.13u ng=2 as=1.26p ad=1.26p ps=7.36u pd=7.36u      $ matches XN1

* ----------------------------------------------------------------------------
* Restoring inverters
* ----------------------------------------------------------------------------
XP3   x      amp    VDD    VDD  sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u      $ 1.5x nmos, trip near 0.6 V
XN3   x      amp    VSS    VSS  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u      $ fanout 3 into the gate
XPXB  xb     ampb   VDD    VDD  sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u      $ dummy, equal load on ampb
XNXB  xb     ampb   VSS    VSS  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u      $ dummy, equal load on ampb

* ----------------------------------------------------------------------------
* Enable gate
* ----------------------------------------------------------------------------
XP4   EARLY  x      VDD    VDD  sg13_lv_pmos w=5u l=0.13u ng=2 as=1.05p ad=1.05p ps=6.26u pd=6.26u      $ as XP1 of fine_line, the driver of the copy output pair
XP5   EARLY  EN     VDD    VDD  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u      $ holds EARLY high, OUT low
XN4   EARLY  x      nst    VSS  sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u      $ 2x stack near XN1 of fine_line (1.34 um)
XN5   nst    EN     VSS    VSS  sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u      $ equal to XN4

* ----------------------------------------------------------------------------
* Output stage
* ----------------------------------------------------------------------------
XP6   OUT    EARLY  VDD    VDD  sg13_lv_pmos w=12u l=0.13u ng=8 as=2.51p ad=2.51p ps=16.8u pd=16.8u     $ as XP2 of fine_line, so every copy input sees the same driver
XN6   OUT    EARLY  VSS    VSS  sg13_lv_nmos w=3.9u l=0.13u ng=4 as=0.887p ad=0.887p ps=6.7u pd=6.7u     $ as XN2 of fine_line, entry bus 16 x 3.75 fF (cell_pins_tt.csv) plus wire

.ends ck_rx
