* ----------------------------------------------------------------------------
* fine_line.spice    output inverter pair with 20 split load units
* ----------------------------------------------------------------------------

.subckt fine_line IN
+ FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7 FINE8 FINE9
+ FINE10 FINE11 FINE12 FINE13 FINE14 FINE15 FINE16 FINE17 FINE18 FINE19
+ TRIM0 TRIM1 OUT VDD VSS

* ----------------------------------------------------------------------------
* Inverter pair
* ----------------------------------------------------------------------------
* IN falls through the coarse line's last stage, an inv_4, and rises through
* its PMOS. XN1 and XP1 set the copy's rise-fall difference against that
* drive and the entry NAND2's NMOS stack on the rising copy input.
XN1   MID   IN     VSS   VSS  sg13_lv_nmos w=1.95u l=0.13u ng=2    as=0.518p ad=0.518p ps=4.18u pd=4.18u                        $ MID falls early enough to centre the rise-fall difference at ss (line bench, extracted)
XP1   MID   IN     VDD   VDD  sg13_lv_pmos w=4u l=0.13u ng=2       as=1.064p ad=1.064p ps=6.85u pd=6.85u                        $ below 5 um, so the rising MID edge slows as much as the inv_4 speeds the falling IN edge
XN2   OUT   MID    VSS   VSS  sg13_lv_nmos w=3.9u l=0.13u ng=4     as=0.887p ad=0.887p ps=6.7u pd=6.7u                          $ one entry bus, matched by ck_rx XN6
XP2   OUT   MID    VDD   VDD  sg13_lv_pmos w=12u l=0.13u ng=8      as=2.51p ad=2.51p ps=16.8u pd=16.8u                          $ about 70 fF entry bus, 3x XN2 for a trip point near 0.55 V

* ----------------------------------------------------------------------------
* Complements of the FINE lines
* ----------------------------------------------------------------------------
* Minimum inverters, because fine<k>_n only holds the IN half's PMOS gate
* between code changes and the copy's ports stay as they are.
XFN0   fine0_n  FINE0    VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ minimum
XFP0   fine0_n  FINE0    VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ minimum
XFN1   fine1_n  FINE1    VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XFN0
XFP1   fine1_n  FINE1    VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XFP0
XFN2   fine2_n  FINE2    VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XFN0
XFP2   fine2_n  FINE2    VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XFP0
XFN3   fine3_n  FINE3    VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XFN0
XFP3   fine3_n  FINE3    VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XFP0
XFN4   fine4_n  FINE4    VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XFN0
XFP4   fine4_n  FINE4    VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XFP0
XFN5   fine5_n  FINE5    VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XFN0
XFP5   fine5_n  FINE5    VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XFP0
XFN6   fine6_n  FINE6    VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XFN0
XFP6   fine6_n  FINE6    VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XFP0
XFN7   fine7_n  FINE7    VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XFN0
XFP7   fine7_n  FINE7    VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XFP0
XFN8   fine8_n  FINE8    VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XFN0
XFP8   fine8_n  FINE8    VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XFP0
XFN9   fine9_n  FINE9    VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XFN0
XFP9   fine9_n  FINE9    VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XFP0
XFN10  fine10_n FINE10   VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XFN0
XFP10  fine10_n FINE10   VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XFP0
XFN11  fine11_n FINE11   VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XFN0
XFP11  fine11_n FINE11   VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XFP0
XFN12  fine12_n FINE12   VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XFN0
XFP12  fine12_n FINE12   VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XFP0
XFN13  fine13_n FINE13   VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XFN0
XFP13  fine13_n FINE13   VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XFP0
XFN14  fine14_n FINE14   VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XFN0
XFP14  fine14_n FINE14   VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XFP0
XFN15  fine15_n FINE15   VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XFN0
XFP15  fine15_n FINE15   VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XFP0
XFN16  fine16_n FINE16   VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XFN0
XFP16  fine16_n FINE16   VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XFP0
XFN17  fine17_n FINE17   VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XFN0
XFP17  fine17_n FINE17   VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XFP0
XFN18  fine18_n FINE18   VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XFN0
XFP18  fine18_n FINE18   VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XFP0
XFN19  fine19_n FINE19   VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XFN0
XFP19  fine19_n FINE19   VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XFP0

* ----------------------------------------------------------------------------
* Load units
* ----------------------------------------------------------------------------
* Each FINE line switches half a unit on IN and half on MID, so every code
* loads one rising and one falling node. OUT carries no unit, because a load
* there would slow the edge into the next copy's entry bus but not the
* slave's, and skew the master against the slave.
*
* The IN half switches through a transmission gate (XSI and XPI), so its
* node follows IN to both rails and sits where every cycle leaves it while
* copy S idles with IN high. Behind an NMOS switch alone the node crept from
* VDD - Vth toward VDD over an idle, and the first edge after it came 1.3 to
* 1.6 fine steps late. The MID half idles low, which its NMOS switch passes
* fully, so it keeps the NMOS switch.
*
* XC has its gate at VDD and its channel on the unit node, so it is inverted
* below about VDD - Vth and loads the rising IN edge, while the node's linear
* charge and the MID half load the falling IN edge. The sizes below balance
* the two over the fine codes. The trim capacitors are the same device with
* the gate on TRIM0 or TRIM1, off with it low.
XSI0   IN       FINE0    i0    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ minimum switch, small drain on IN at fine 0
XPI0   IN       fine0_n  i0    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ minimum, the twenty drains on IN cost about 12 ps of ss code-0 delay
XCI0   i0       VDD      i0    VSS  sg13_lv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u    $ 16 codes one coarse step at trim 01 at ss with the drawn 0.73 to 0.75 fF of node wiring (line bench, extracted)
XTAI0  i0       TRIM0    i0    VSS  sg13_lv_nmos w=0.3u l=0.21u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u    $ about 4.5 % of the range per trim step, width as XCI0
XTBI0  i0       TRIM1    i0    VSS  sg13_lv_nmos w=0.3u l=0.36u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u    $ twice the step of XTAI0
XSM0   MID      FINE0    m0    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XSI0
XCM0   m0       VDD      m0    VSS  sg13_lv_nmos w=0.15u l=0.28u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ loads the rising MID edge, so the rising copy input takes as much of each step as the falling one
XTAM0  m0       TRIM0    m0    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ minimum, so the trims move both edges alike
XTBM0  m0       TRIM1    m0    VSS  sg13_lv_nmos w=0.15u l=0.2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XTAM0, longer
XSI1   IN       FINE1    i1    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XSI0
XPI1   IN       fine1_n  i1    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XPI0
XCI1   i1       VDD      i1    VSS  sg13_lv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u    $ as XCI0
XTAI1  i1       TRIM0    i1    VSS  sg13_lv_nmos w=0.3u l=0.21u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u    $ as XTAI0
XTBI1  i1       TRIM1    i1    VSS  sg13_lv_nmos w=0.3u l=0.36u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u    $ as XTBI0
XSM1   MID      FINE1    m1    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XSM0
XCM1   m1       VDD      m1    VSS  sg13_lv_nmos w=0.15u l=0.28u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XCM0
XTAM1  m1       TRIM0    m1    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XTAM0
XTBM1  m1       TRIM1    m1    VSS  sg13_lv_nmos w=0.15u l=0.2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XTBM0
XSI2   IN       FINE2    i2    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XSI0
XPI2   IN       fine2_n  i2    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XPI0
XCI2   i2       VDD      i2    VSS  sg13_lv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u    $ as XCI0
XTAI2  i2       TRIM0    i2    VSS  sg13_lv_nmos w=0.3u l=0.21u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u    $ as XTAI0
XTBI2  i2       TRIM1    i2    VSS  sg13_lv_nmos w=0.3u l=0.36u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u    $ as XTBI0
XSM2   MID      FINE2    m2    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XSM0
XCM2   m2       VDD      m2    VSS  sg13_lv_nmos w=0.15u l=0.28u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XCM0
XTAM2  m2       TRIM0    m2    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XTAM0
XTBM2  m2       TRIM1    m2    VSS  sg13_lv_nmos w=0.15u l=0.2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XTBM0
XSI3   IN       FINE3    i3    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XSI0
XPI3   IN       fine3_n  i3    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XPI0
XCI3   i3       VDD      i3    VSS  sg13_lv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u    $ as XCI0
XTAI3  i3       TRIM0    i3    VSS  sg13_lv_nmos w=0.3u l=0.21u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u    $ as XTAI0
XTBI3  i3       TRIM1    i3    VSS  sg13_lv_nmos w=0.3u l=0.36u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u    $ as XTBI0
XSM3   MID      FINE3    m3    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XSM0
XCM3   m3       VDD      m3    VSS  sg13_lv_nmos w=0.15u l=0.28u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XCM0
XTAM3  m3       TRIM0    m3    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XTAM0
XTBM3  m3       TRIM1    m3    VSS  sg13_lv_nmos w=0.15u l=0.2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XTBM0
XSI4   IN       FINE4    i4    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XSI0
XPI4   IN       fine4_n  i4    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XPI0
XCI4   i4       VDD      i4    VSS  sg13_lv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u    $ as XCI0
XTAI4  i4       TRIM0    i4    VSS  sg13_lv_nmos w=0.3u l=0.21u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u    $ as XTAI0
XTBI4  i4       TRIM1    i4    VSS  sg13_lv_nmos w=0.3u l=0.36u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u    $ as XTBI0
XSM4   MID      FINE4    m4    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XSM0
XCM4   m4       VDD      m4    VSS  sg13_lv_nmos w=0.15u l=0.28u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XCM0
XTAM4  m4       TRIM0    m4    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XTAM0
XTBM4  m4       TRIM1    m4    VSS  sg13_lv_nmos w=0.15u l=0.2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XTBM0
XSI5   IN       FINE5    i5    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XSI0
XPI5   IN       fine5_n  i5    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XPI0
XCI5   i5       VDD      i5    VSS  sg13_lv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u    $ as XCI0
XTAI5  i5       TRIM0    i5    VSS  sg13_lv_nmos w=0.3u l=0.21u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u    $ as XTAI0
XTBI5  i5       TRIM1    i5    VSS  sg13_lv_nmos w=0.3u l=0.36u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u    $ as XTBI0
XSM5   MID      FINE5    m5    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XSM0
XCM5   m5       VDD      m5    VSS  sg13_lv_nmos w=0.15u l=0.28u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XCM0
XTAM5  m5       TRIM0    m5    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XTAM0
XTBM5  m5       TRIM1    m5    VSS  sg13_lv_nmos w=0.15u l=0.2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XTBM0
XSI6   IN       FINE6    i6    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XSI0
XPI6   IN       fine6_n  i6    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XPI0
XCI6   i6       VDD      i6    VSS  sg13_lv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u    $ as XCI0
XTAI6  i6       TRIM0    i6    VSS  sg13_lv_nmos w=0.3u l=0.21u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u    $ as XTAI0
XTBI6  i6       TRIM1    i6    VSS  sg13_lv_nmos w=0.3u l=0.36u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u    $ as XTBI0
XSM6   MID      FINE6    m6    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XSM0
XCM6   m6       VDD      m6    VSS  sg13_lv_nmos w=0.15u l=0.28u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XCM0
XTAM6  m6       TRIM0    m6    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XTAM0
XTBM6  m6       TRIM1    m6    VSS  sg13_lv_nmos w=0.15u l=0.2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XTBM0
XSI7   IN       FINE7    i7    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XSI0
XPI7   IN       fine7_n  i7    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XPI0
XCI7   i7       VDD      i7    VSS  sg13_lv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u    $ as XCI0
XTAI7  i7       TRIM0    i7    VSS  sg13_lv_nmos w=0.3u l=0.21u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u    $ as XTAI0
XTBI7  i7       TRIM1    i7    VSS  sg13_lv_nmos w=0.3u l=0.36u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u    $ as XTBI0
XSM7   MID      FINE7    m7    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XSM0
XCM7   m7       VDD      m7    VSS  sg13_lv_nmos w=0.15u l=0.28u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XCM0
XTAM7  m7       TRIM0    m7    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XTAM0
XTBM7  m7       TRIM1    m7    VSS  sg13_lv_nmos w=0.15u l=0.2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XTBM0
XSI8   IN       FINE8    i8    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XSI0
XPI8   IN       fine8_n  i8    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XPI0
XCI8   i8       VDD      i8    VSS  sg13_lv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u    $ as XCI0
XTAI8  i8       TRIM0    i8    VSS  sg13_lv_nmos w=0.3u l=0.21u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u    $ as XTAI0
XTBI8  i8       TRIM1    i8    VSS  sg13_lv_nmos w=0.3u l=0.36u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u    $ as XTBI0
XSM8   MID      FINE8    m8    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XSM0
XCM8   m8       VDD      m8    VSS  sg13_lv_nmos w=0.15u l=0.28u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XCM0
XTAM8  m8       TRIM0    m8    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XTAM0
XTBM8  m8       TRIM1    m8    VSS  sg13_lv_nmos w=0.15u l=0.2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XTBM0
XSI9   IN       FINE9    i9    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XSI0
XPI9   IN       fine9_n  i9    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XPI0
XCI9   i9       VDD      i9    VSS  sg13_lv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u    $ as XCI0
XTAI9  i9       TRIM0    i9    VSS  sg13_lv_nmos w=0.3u l=0.21u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u    $ as XTAI0
XTBI9  i9       TRIM1    i9    VSS  sg13_lv_nmos w=0.3u l=0.36u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u    $ as XTBI0
XSM9   MID      FINE9    m9    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XSM0
XCM9   m9       VDD      m9    VSS  sg13_lv_nmos w=0.15u l=0.28u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XCM0
XTAM9  m9       TRIM0    m9    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XTAM0
XTBM9  m9       TRIM1    m9    VSS  sg13_lv_nmos w=0.15u l=0.2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XTBM0
XSI10  IN       FINE10   i10   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XSI0
XPI10  IN       fine10_n i10   VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XPI0
XCI10  i10      VDD      i10   VSS  sg13_lv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u    $ as XCI0
XTAI10 i10      TRIM0    i10   VSS  sg13_lv_nmos w=0.3u l=0.21u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u    $ as XTAI0
XTBI10 i10      TRIM1    i10   VSS  sg13_lv_nmos w=0.3u l=0.36u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u    $ as XTBI0
XSM10  MID      FINE10   m10   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XSM0
XCM10  m10      VDD      m10   VSS  sg13_lv_nmos w=0.15u l=0.28u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XCM0
XTAM10 m10      TRIM0    m10   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XTAM0
XTBM10 m10      TRIM1    m10   VSS  sg13_lv_nmos w=0.15u l=0.2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XTBM0
XSI11  IN       FINE11   i11   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XSI0
XPI11  IN       fine11_n i11   VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XPI0
XCI11  i11      VDD      i11   VSS  sg13_lv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u    $ as XCI0
XTAI11 i11      TRIM0    i11   VSS  sg13_lv_nmos w=0.3u l=0.21u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u    $ as XTAI0
XTBI11 i11      TRIM1    i11   VSS  sg13_lv_nmos w=0.3u l=0.36u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u    $ as XTBI0
XSM11  MID      FINE11   m11   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XSM0
XCM11  m11      VDD      m11   VSS  sg13_lv_nmos w=0.15u l=0.28u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XCM0
XTAM11 m11      TRIM0    m11   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XTAM0
XTBM11 m11      TRIM1    m11   VSS  sg13_lv_nmos w=0.15u l=0.2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XTBM0
XSI12  IN       FINE12   i12   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XSI0
XPI12  IN       fine12_n i12   VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XPI0
XCI12  i12      VDD      i12   VSS  sg13_lv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u    $ as XCI0
XTAI12 i12      TRIM0    i12   VSS  sg13_lv_nmos w=0.3u l=0.21u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u    $ as XTAI0
XTBI12 i12      TRIM1    i12   VSS  sg13_lv_nmos w=0.3u l=0.36u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u    $ as XTBI0
XSM12  MID      FINE12   m12   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XSM0
XCM12  m12      VDD      m12   VSS  sg13_lv_nmos w=0.15u l=0.28u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XCM0
XTAM12 m12      TRIM0    m12   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XTAM0
XTBM12 m12      TRIM1    m12   VSS  sg13_lv_nmos w=0.15u l=0.2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XTBM0
XSI13  IN       FINE13   i13   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XSI0
XPI13  IN       fine13_n i13   VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XPI0
XCI13  i13      VDD      i13   VSS  sg13_lv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u    $ as XCI0
XTAI13 i13      TRIM0    i13   VSS  sg13_lv_nmos w=0.3u l=0.21u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u    $ as XTAI0
XTBI13 i13      TRIM1    i13   VSS  sg13_lv_nmos w=0.3u l=0.36u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u    $ as XTBI0
XSM13  MID      FINE13   m13   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XSM0
XCM13  m13      VDD      m13   VSS  sg13_lv_nmos w=0.15u l=0.28u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XCM0
XTAM13 m13      TRIM0    m13   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XTAM0
XTBM13 m13      TRIM1    m13   VSS  sg13_lv_nmos w=0.15u l=0.2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XTBM0
XSI14  IN       FINE14   i14   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XSI0
XPI14  IN       fine14_n i14   VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XPI0
XCI14  i14      VDD      i14   VSS  sg13_lv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u    $ as XCI0
XTAI14 i14      TRIM0    i14   VSS  sg13_lv_nmos w=0.3u l=0.21u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u    $ as XTAI0
XTBI14 i14      TRIM1    i14   VSS  sg13_lv_nmos w=0.3u l=0.36u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u    $ as XTBI0
XSM14  MID      FINE14   m14   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XSM0
XCM14  m14      VDD      m14   VSS  sg13_lv_nmos w=0.15u l=0.28u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XCM0
XTAM14 m14      TRIM0    m14   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XTAM0
XTBM14 m14      TRIM1    m14   VSS  sg13_lv_nmos w=0.15u l=0.2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XTBM0
XSI15  IN       FINE15   i15   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XSI0
XPI15  IN       fine15_n i15   VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XPI0
XCI15  i15      VDD      i15   VSS  sg13_lv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u    $ as XCI0
XTAI15 i15      TRIM0    i15   VSS  sg13_lv_nmos w=0.3u l=0.21u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u    $ as XTAI0
XTBI15 i15      TRIM1    i15   VSS  sg13_lv_nmos w=0.3u l=0.36u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u    $ as XTBI0
XSM15  MID      FINE15   m15   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XSM0
XCM15  m15      VDD      m15   VSS  sg13_lv_nmos w=0.15u l=0.28u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XCM0
XTAM15 m15      TRIM0    m15   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XTAM0
XTBM15 m15      TRIM1    m15   VSS  sg13_lv_nmos w=0.15u l=0.2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XTBM0
XSI16  IN       FINE16   i16   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XSI0
XPI16  IN       fine16_n i16   VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XPI0
XCI16  i16      VDD      i16   VSS  sg13_lv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u    $ as XCI0
XTAI16 i16      TRIM0    i16   VSS  sg13_lv_nmos w=0.3u l=0.21u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u    $ as XTAI0
XTBI16 i16      TRIM1    i16   VSS  sg13_lv_nmos w=0.3u l=0.36u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u    $ as XTBI0
XSM16  MID      FINE16   m16   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XSM0
XCM16  m16      VDD      m16   VSS  sg13_lv_nmos w=0.15u l=0.28u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XCM0
XTAM16 m16      TRIM0    m16   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XTAM0
XTBM16 m16      TRIM1    m16   VSS  sg13_lv_nmos w=0.15u l=0.2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XTBM0
XSI17  IN       FINE17   i17   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XSI0
XPI17  IN       fine17_n i17   VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XPI0
XCI17  i17      VDD      i17   VSS  sg13_lv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u    $ as XCI0
XTAI17 i17      TRIM0    i17   VSS  sg13_lv_nmos w=0.3u l=0.21u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u    $ as XTAI0
XTBI17 i17      TRIM1    i17   VSS  sg13_lv_nmos w=0.3u l=0.36u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u    $ as XTBI0
XSM17  MID      FINE17   m17   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XSM0
XCM17  m17      VDD      m17   VSS  sg13_lv_nmos w=0.15u l=0.28u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XCM0
XTAM17 m17      TRIM0    m17   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XTAM0
XTBM17 m17      TRIM1    m17   VSS  sg13_lv_nmos w=0.15u l=0.2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XTBM0
XSI18  IN       FINE18   i18   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XSI0
XPI18  IN       fine18_n i18   VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XPI0
XCI18  i18      VDD      i18   VSS  sg13_lv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u    $ as XCI0
XTAI18 i18      TRIM0    i18   VSS  sg13_lv_nmos w=0.3u l=0.21u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u    $ as XTAI0
XTBI18 i18      TRIM1    i18   VSS  sg13_lv_nmos w=0.3u l=0.36u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u    $ as XTBI0
XSM18  MID      FINE18   m18   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XSM0
XCM18  m18      VDD      m18   VSS  sg13_lv_nmos w=0.15u l=0.28u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XCM0
XTAM18 m18      TRIM0    m18   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XTAM0
XTBM18 m18      TRIM1    m18   VSS  sg13_lv_nmos w=0.15u l=0.2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XTBM0
XSI19  IN       FINE19   i19   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XSI0
XPI19  IN       fine19_n i19   VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XPI0
XCI19  i19      VDD      i19   VSS  sg13_lv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u    $ as XCI0
XTAI19 i19      TRIM0    i19   VSS  sg13_lv_nmos w=0.3u l=0.21u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u    $ as XTAI0
XTBI19 i19      TRIM1    i19   VSS  sg13_lv_nmos w=0.3u l=0.36u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u    $ as XTBI0
XSM19  MID      FINE19   m19   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XSM0
XCM19  m19      VDD      m19   VSS  sg13_lv_nmos w=0.15u l=0.28u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XCM0
XTAM19 m19      TRIM0    m19   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XTAM0
XTBM19 m19      TRIM1    m19   VSS  sg13_lv_nmos w=0.15u l=0.2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ as XTBM0

* The wiring load comes from the extracted layout, not from this deck.

.ends fine_line
