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
* XN1 is narrow so that MID falls late by about the time the entry NAND2's
* NMOS stack adds to the rising copy input. 0.1 um of XN1 moves the copy's
* rise-fall difference by about 7 ps at ss and 3 ps at ff.
XN1   MID   IN     VSS   VSS  sg13_lv_nmos w=1.34u l=0.13u ng=2    as=0.356p ad=0.356p ps=2.96u pd=2.96u                        $ rise-fall difference of the copy within 8 ps at tt, ss, ff (line bench)
XP1   MID   IN     VDD   VDD  sg13_lv_pmos w=5u l=0.13u ng=2       as=1.33p ad=1.33p ps=8.56u pd=8.56u                          $ FO3 into XN2/XP2 with the MID units
XN2   OUT   MID    VSS   VSS  sg13_lv_nmos w=3.9u l=0.13u ng=4     as=0.887p ad=0.887p ps=6.7u pd=6.7u                          $ one entry bus, matched by ck_rx XN6
XP2   OUT   MID    VDD   VDD  sg13_lv_pmos w=12u l=0.13u ng=8      as=2.51p ad=2.51p ps=16.8u pd=16.8u                          $ about 70 fF entry bus, 3x XN2 for a trip point near 0.55 V

* ----------------------------------------------------------------------------
* Load units
* ----------------------------------------------------------------------------
* Each FINE line switches half a unit on IN and half on MID, so every code
* loads one rising and one falling node. The MID half is 0.4 of the IN half,
* because load on MID skews the copy's two edges faster than load on IN,
* through the slow MID edge into the wide output pair. OUT carries no unit,
* because a load there would slow the edge into the next copy's entry bus but
* not the slave's, and skew the master against the slave.
*
* XC has its gate at VDD and its channel on the unit node, so it stays
* inverted over the whole range the NMOS switch can pass. The trim capacitors
* are the same device with the gate on TRIM0 or TRIM1, off with it low.
XSI0   IN    FINE0  i0    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1        as=0.051p ad=0.051p ps=0.98u pd=0.98u                   $ minimum switch, small drain on the node at fine 0
XCI0   i0    VDD    i0    VSS  sg13_lv_nmos w=0.205u l=0.28u ng=1        as=0.0697p ad=0.0697p ps=1.09u pd=1.09u                 $ 16 codes one coarse step at trim 00 at tt and ff and trim 01 at ss with the unit node wiring (fine bench, extracted)
XTAI0  i0    TRIM0  i0    VSS  sg13_lv_nmos w=0.205u l=0.21u ng=1       as=0.0697p ad=0.0697p ps=1.09u pd=1.09u                 $ about 12 % of the half unit per trim step, width as XCI0
XTBI0  i0    TRIM1  i0    VSS  sg13_lv_nmos w=0.205u l=0.36u ng=1       as=0.0697p ad=0.0697p ps=1.09u pd=1.09u                 $ twice the step of XTAI0, so the four trims step about 10 % apart (line bench)
XSM0   MID   FINE0  m0    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1        as=0.051p ad=0.051p ps=0.98u pd=0.98u                   $ as XSI0
XCM0   m0    VDD    m0    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1        as=0.051p ad=0.051p ps=0.98u pd=0.98u                   $ minimum length, because the MID unit node already carries about 0.4 fF of wiring (extracted)
XTAM0  m0    TRIM0  m0    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1        as=0.051p ad=0.051p ps=0.98u pd=0.98u                   $ as XTAI0 at minimum length, about 12 % of the MID half
XTBM0  m0    TRIM1  m0    VSS  sg13_lv_nmos w=0.15u l=0.2u ng=1        as=0.051p ad=0.051p ps=0.98u pd=0.98u                   $ as XTBI0, scaled as XCM0
XSI1   IN    FINE1  i1    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1        as=0.051p ad=0.051p ps=0.98u pd=0.98u                   $ as XSI0
XCI1   i1    VDD    i1    VSS  sg13_lv_nmos w=0.205u l=0.28u ng=1        as=0.0697p ad=0.0697p ps=1.09u pd=1.09u                 $ as XCI0
XTAI1  i1    TRIM0  i1    VSS  sg13_lv_nmos w=0.205u l=0.21u ng=1       as=0.0697p ad=0.0697p ps=1.09u pd=1.09u                 $ as XTAI0
XTBI1  i1    TRIM1  i1    VSS  sg13_lv_nmos w=0.205u l=0.36u ng=1       as=0.0697p ad=0.0697p ps=1.09u pd=1.09u                 $ as XTBI0
XSM1   MID   FINE1  m1    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1        as=0.051p ad=0.051p ps=0.98u pd=0.98u                   $ as XSM0
XCM1   m1    VDD    m1    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1        as=0.051p ad=0.051p ps=0.98u pd=0.98u                   $ as XCM0
XTAM1  m1    TRIM0  m1    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1        as=0.051p ad=0.051p ps=0.98u pd=0.98u                   $ as XTAM0
XTBM1  m1    TRIM1  m1    VSS  sg13_lv_nmos w=0.15u l=0.2u ng=1        as=0.051p ad=0.051p ps=0.98u pd=0.98u                   $ as XTBM0
XSI2   IN    FINE2  i2    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1        as=0.051p ad=0.051p ps=0.98u pd=0.98u                   $ as XSI0
XCI2   i2    VDD    i2    VSS  sg13_lv_nmos w=0.205u l=0.28u ng=1        as=0.0697p ad=0.0697p ps=1.09u pd=1.09u                 $ as XCI0
XTAI2  i2    TRIM0  i2    VSS  sg13_lv_nmos w=0.205u l=0.21u ng=1       as=0.0697p ad=0.0697p ps=1.09u pd=1.09u                 $ as XTAI0
XTBI2  i2    TRIM1  i2    VSS  sg13_lv_nmos w=0.205u l=0.36u ng=1       as=0.0697p ad=0.0697p ps=1.09u pd=1.09u                 $ as XTBI0
XSM2   MID   FINE2  m2    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1        as=0.051p ad=0.051p ps=0.98u pd=0.98u                   $ as XSM0
XCM2   m2    VDD    m2    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1        as=0.051p ad=0.051p ps=0.98u pd=0.98u                   $ as XCM0
XTAM2  m2    TRIM0  m2    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1        as=0.051p ad=0.051p ps=0.98u pd=0.98u                   $ as XTAM0
XTBM2  m2    TRIM1  m2    VSS  sg13_lv_nmos w=0.15u l=0.2u ng=1        as=0.051p ad=0.051p ps=0.98u pd=0.98u                   $ as XTBM0
XSI3   IN    FINE3  i3    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1        as=0.051p ad=0.051p ps=0.98u pd=0.98u                   $ as XSI0
XCI3   i3    VDD    i3    VSS  sg13_lv_nmos w=0.205u l=0.28u ng=1        as=0.0697p ad=0.0697p ps=1.09u pd=1.09u                 $ as XCI0
XTAI3  i3    TRIM0  i3    VSS  sg13_lv_nmos w=0.205u l=0.21u ng=1       as=0.0697p ad=0.0697p ps=1.09u pd=1.09u                 $ as XTAI0
XTBI3  i3    TRIM1  i3    VSS  sg13_lv_nmos w=0.205u l=0.36u ng=1       as=0.0697p ad=0.0697p ps=1.09u pd=1.09u                 $ as XTBI0
XSM3   MID   FINE3  m3    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1        as=0.051p ad=0.051p ps=0.98u pd=0.98u                   $ as XSM0
XCM3   m3    VDD    m3    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1        as=0.051p ad=0.051p ps=0.98u pd=0.98u                   $ as XCM0
XTAM3  m3    TRIM0  m3    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1        as=0.051p ad=0.051p ps=0.98u pd=0.98u                   $ as XTAM0
XTBM3  m3    TRIM1  m3    VSS  sg13_lv_nmos w=0.15u l=0.2u ng=1        as=0.051p ad=0.051p ps=0.98u pd=0.98u                   $ as XTBM0
XSI4   IN    FINE4  i4    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1        as=0.051p ad=0.051p ps=0.98u pd=0.98u                   $ as XSI0
XCI4   i4    VDD    i4    VSS  sg13_lv_nmos w=0.205u l=0.28u ng=1        as=0.0697p ad=0.0697p ps=1.09u pd=1.09u                 $ as XCI0
XTAI4  i4    TRIM0  i4    VSS  sg13_lv_nmos w=0.205u l=0.21u ng=1       as=0.0697p ad=0.0697p ps=1.09u pd=1.09u                 $ as XTAI0
XTBI4  i4    TRIM1  i4    VSS  sg13_lv_nmos w=0.205u l=0.36u ng=1       as=0.0697p ad=0.0697p ps=1.09u pd=1.09u                 $ as XTBI0
XSM4   MID   FINE4  m4    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1        as=0.051p ad=0.051p ps=0.98u pd=0.98u                   $ as XSM0
XCM4   m4    VDD    m4    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1        as=0.051p ad=0.051p ps=0.98u pd=0.98u                   $ as XCM0
XTAM4  m4    TRIM0  m4    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1        as=0.051p ad=0.051p ps=0.98u pd=0.98u                   $ as XTAM0
XTBM4  m4    TRIM1  m4    VSS  sg13_lv_nmos w=0.15u l=0.2u ng=1        as=0.051p ad=0.051p ps=0.98u pd=0.98u                   $ as XTBM0
XSI5   IN    FINE5  i5    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1        as=0.051p ad=0.051p ps=0.98u pd=0.98u                   $ as XSI0
XCI5   i5    VDD    i5    VSS  sg13_lv_nmos w=0.205u l=0.28u ng=1        as=0.0697p ad=0.0697p ps=1.09u pd=1.09u                 $ as XCI0
XTAI5  i5    TRIM0  i5    VSS  sg13_lv_nmos w=0.205u l=0.21u ng=1       as=0.0697p ad=0.0697p ps=1.09u pd=1.09u                 $ as XTAI0
XTBI5  i5    TRIM1  i5    VSS  sg13_lv_nmos w=0.205u l=0.36u ng=1       as=0.0697p ad=0.0697p ps=1.09u pd=1.09u                 $ as XTBI0
XSM5   MID   FINE5  m5    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1        as=0.051p ad=0.051p ps=0.98u pd=0.98u                   $ as XSM0
XCM5   m5    VDD    m5    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1        as=0.051p ad=0.051p ps=0.98u pd=0.98u                   $ as XCM0
XTAM5  m5    TRIM0  m5    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1        as=0.051p ad=0.051p ps=0.98u pd=0.98u                   $ as XTAM0
XTBM5  m5    TRIM1  m5    VSS  sg13_lv_nmos w=0.15u l=0.2u ng=1        as=0.051p ad=0.051p ps=0.98u pd=0.98u                   $ as XTBM0
XSI6   IN    FINE6  i6    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1        as=0.051p ad=0.051p ps=0.98u pd=0.98u                   $ as XSI0
XCI6   i6    VDD    i6    VSS  sg13_lv_nmos w=0.205u l=0.28u ng=1        as=0.0697p ad=0.0697p ps=1.09u pd=1.09u                 $ as XCI0
XTAI6  i6    TRIM0  i6    VSS  sg13_lv_nmos w=0.205u l=0.21u ng=1       as=0.0697p ad=0.0697p ps=1.09u pd=1.09u                 $ as XTAI0
XTBI6  i6    TRIM1  i6    VSS  sg13_lv_nmos w=0.205u l=0.36u ng=1       as=0.0697p ad=0.0697p ps=1.09u pd=1.09u                 $ as XTBI0
XSM6   MID   FINE6  m6    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1        as=0.051p ad=0.051p ps=0.98u pd=0.98u                   $ as XSM0
XCM6   m6    VDD    m6    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1        as=0.051p ad=0.051p ps=0.98u pd=0.98u                   $ as XCM0
XTAM6  m6    TRIM0  m6    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1        as=0.051p ad=0.051p ps=0.98u pd=0.98u                   $ as XTAM0
XTBM6  m6    TRIM1  m6    VSS  sg13_lv_nmos w=0.15u l=0.2u ng=1        as=0.051p ad=0.051p ps=0.98u pd=0.98u                   $ as XTBM0
XSI7   IN    FINE7  i7    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1        as=0.051p ad=0.051p ps=0.98u pd=0.98u                   $ as XSI0
XCI7   i7    VDD    i7    VSS  sg13_lv_nmos w=0.205u l=0.28u ng=1        as=0.0697p ad=0.0697p ps=1.09u pd=1.09u                 $ as XCI0
XTAI7  i7    TRIM0  i7    VSS  sg13_lv_nmos w=0.205u l=0.21u ng=1       as=0.0697p ad=0.0697p ps=1.09u pd=1.09u                 $ as XTAI0
XTBI7  i7    TRIM1  i7    VSS  sg13_lv_nmos w=0.205u l=0.36u ng=1       as=0.0697p ad=0.0697p ps=1.09u pd=1.09u                 $ as XTBI0
XSM7   MID   FINE7  m7    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1        as=0.051p ad=0.051p ps=0.98u pd=0.98u                   $ as XSM0
XCM7   m7    VDD    m7    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1        as=0.051p ad=0.051p ps=0.98u pd=0.98u                   $ as XCM0
XTAM7  m7    TRIM0  m7    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1        as=0.051p ad=0.051p ps=0.98u pd=0.98u                   $ as XTAM0
XTBM7  m7    TRIM1  m7    VSS  sg13_lv_nmos w=0.15u l=0.2u ng=1        as=0.051p ad=0.051p ps=0.98u pd=0.98u                   $ as XTBM0
XSI8   IN    FINE8  i8    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1        as=0.051p ad=0.051p ps=0.98u pd=0.98u                   $ as XSI0
XCI8   i8    VDD    i8    VSS  sg13_lv_nmos w=0.205u l=0.28u ng=1        as=0.0697p ad=0.0697p ps=1.09u pd=1.09u                 $ as XCI0
XTAI8  i8    TRIM0  i8    VSS  sg13_lv_nmos w=0.205u l=0.21u ng=1       as=0.0697p ad=0.0697p ps=1.09u pd=1.09u                 $ as XTAI0
XTBI8  i8    TRIM1  i8    VSS  sg13_lv_nmos w=0.205u l=0.36u ng=1       as=0.0697p ad=0.0697p ps=1.09u pd=1.09u                 $ as XTBI0
XSM8   MID   FINE8  m8    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1        as=0.051p ad=0.051p ps=0.98u pd=0.98u                   $ as XSM0
XCM8   m8    VDD    m8    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1        as=0.051p ad=0.051p ps=0.98u pd=0.98u                   $ as XCM0
XTAM8  m8    TRIM0  m8    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1        as=0.051p ad=0.051p ps=0.98u pd=0.98u                   $ as XTAM0
XTBM8  m8    TRIM1  m8    VSS  sg13_lv_nmos w=0.15u l=0.2u ng=1        as=0.051p ad=0.051p ps=0.98u pd=0.98u                   $ as XTBM0
XSI9   IN    FINE9  i9    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1        as=0.051p ad=0.051p ps=0.98u pd=0.98u                   $ as XSI0
XCI9   i9    VDD    i9    VSS  sg13_lv_nmos w=0.205u l=0.28u ng=1        as=0.0697p ad=0.0697p ps=1.09u pd=1.09u                 $ as XCI0
XTAI9  i9    TRIM0  i9    VSS  sg13_lv_nmos w=0.205u l=0.21u ng=1       as=0.0697p ad=0.0697p ps=1.09u pd=1.09u                 $ as XTAI0
XTBI9  i9    TRIM1  i9    VSS  sg13_lv_nmos w=0.205u l=0.36u ng=1       as=0.0697p ad=0.0697p ps=1.09u pd=1.09u                 $ as XTBI0
XSM9   MID   FINE9  m9    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1        as=0.051p ad=0.051p ps=0.98u pd=0.98u                   $ as XSM0
XCM9   m9    VDD    m9    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1        as=0.051p ad=0.051p ps=0.98u pd=0.98u                   $ as XCM0
XTAM9  m9    TRIM0  m9    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1        as=0.051p ad=0.051p ps=0.98u pd=0.98u                   $ as XTAM0
XTBM9  m9    TRIM1  m9    VSS  sg13_lv_nmos w=0.15u l=0.2u ng=1        as=0.051p ad=0.051p ps=0.98u pd=0.98u                   $ as XTBM0
XSI10  IN    FINE10 i10   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1        as=0.051p ad=0.051p ps=0.98u pd=0.98u                   $ as XSI0
XCI10  i10   VDD    i10   VSS  sg13_lv_nmos w=0.205u l=0.28u ng=1        as=0.0697p ad=0.0697p ps=1.09u pd=1.09u                 $ as XCI0
XTAI10 i10   TRIM0  i10   VSS  sg13_lv_nmos w=0.205u l=0.21u ng=1       as=0.0697p ad=0.0697p ps=1.09u pd=1.09u                 $ as XTAI0
XTBI10 i10   TRIM1  i10   VSS  sg13_lv_nmos w=0.205u l=0.36u ng=1       as=0.0697p ad=0.0697p ps=1.09u pd=1.09u                 $ as XTBI0
XSM10  MID   FINE10 m10   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1        as=0.051p ad=0.051p ps=0.98u pd=0.98u                   $ as XSM0
XCM10  m10   VDD    m10   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1        as=0.051p ad=0.051p ps=0.98u pd=0.98u                   $ as XCM0
XTAM10 m10   TRIM0  m10   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1        as=0.051p ad=0.051p ps=0.98u pd=0.98u                   $ as XTAM0
XTBM10 m10   TRIM1  m10   VSS  sg13_lv_nmos w=0.15u l=0.2u ng=1        as=0.051p ad=0.051p ps=0.98u pd=0.98u                   $ as XTBM0
XSI11  IN    FINE11 i11   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1        as=0.051p ad=0.051p ps=0.98u pd=0.98u                   $ as XSI0
XCI11  i11   VDD    i11   VSS  sg13_lv_nmos w=0.205u l=0.28u ng=1        as=0.0697p ad=0.0697p ps=1.09u pd=1.09u                 $ as XCI0
XTAI11 i11   TRIM0  i11   VSS  sg13_lv_nmos w=0.205u l=0.21u ng=1       as=0.0697p ad=0.0697p ps=1.09u pd=1.09u                 $ as XTAI0
XTBI11 i11   TRIM1  i11   VSS  sg13_lv_nmos w=0.205u l=0.36u ng=1       as=0.0697p ad=0.0697p ps=1.09u pd=1.09u                 $ as XTBI0
XSM11  MID   FINE11 m11   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1        as=0.051p ad=0.051p ps=0.98u pd=0.98u                   $ as XSM0
XCM11  m11   VDD    m11   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1        as=0.051p ad=0.051p ps=0.98u pd=0.98u                   $ as XCM0
XTAM11 m11   TRIM0  m11   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1        as=0.051p ad=0.051p ps=0.98u pd=0.98u                   $ as XTAM0
XTBM11 m11   TRIM1  m11   VSS  sg13_lv_nmos w=0.15u l=0.2u ng=1        as=0.051p ad=0.051p ps=0.98u pd=0.98u                   $ as XTBM0
XSI12  IN    FINE12 i12   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1        as=0.051p ad=0.051p ps=0.98u pd=0.98u                   $ as XSI0
XCI12  i12   VDD    i12   VSS  sg13_lv_nmos w=0.205u l=0.28u ng=1        as=0.0697p ad=0.0697p ps=1.09u pd=1.09u                 $ as XCI0
XTAI12 i12   TRIM0  i12   VSS  sg13_lv_nmos w=0.205u l=0.21u ng=1       as=0.0697p ad=0.0697p ps=1.09u pd=1.09u                 $ as XTAI0
XTBI12 i12   TRIM1  i12   VSS  sg13_lv_nmos w=0.205u l=0.36u ng=1       as=0.0697p ad=0.0697p ps=1.09u pd=1.09u                 $ as XTBI0
XSM12  MID   FINE12 m12   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1        as=0.051p ad=0.051p ps=0.98u pd=0.98u                   $ as XSM0
XCM12  m12   VDD    m12   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1        as=0.051p ad=0.051p ps=0.98u pd=0.98u                   $ as XCM0
XTAM12 m12   TRIM0  m12   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1        as=0.051p ad=0.051p ps=0.98u pd=0.98u                   $ as XTAM0
XTBM12 m12   TRIM1  m12   VSS  sg13_lv_nmos w=0.15u l=0.2u ng=1        as=0.051p ad=0.051p ps=0.98u pd=0.98u                   $ as XTBM0
XSI13  IN    FINE13 i13   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1        as=0.051p ad=0.051p ps=0.98u pd=0.98u                   $ as XSI0
XCI13  i13   VDD    i13   VSS  sg13_lv_nmos w=0.205u l=0.28u ng=1        as=0.0697p ad=0.0697p ps=1.09u pd=1.09u                 $ as XCI0
XTAI13 i13   TRIM0  i13   VSS  sg13_lv_nmos w=0.205u l=0.21u ng=1       as=0.0697p ad=0.0697p ps=1.09u pd=1.09u                 $ as XTAI0
XTBI13 i13   TRIM1  i13   VSS  sg13_lv_nmos w=0.205u l=0.36u ng=1       as=0.0697p ad=0.0697p ps=1.09u pd=1.09u                 $ as XTBI0
XSM13  MID   FINE13 m13   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1        as=0.051p ad=0.051p ps=0.98u pd=0.98u                   $ as XSM0
XCM13  m13   VDD    m13   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1        as=0.051p ad=0.051p ps=0.98u pd=0.98u                   $ as XCM0
XTAM13 m13   TRIM0  m13   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1        as=0.051p ad=0.051p ps=0.98u pd=0.98u                   $ as XTAM0
XTBM13 m13   TRIM1  m13   VSS  sg13_lv_nmos w=0.15u l=0.2u ng=1        as=0.051p ad=0.051p ps=0.98u pd=0.98u                   $ as XTBM0
XSI14  IN    FINE14 i14   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1        as=0.051p ad=0.051p ps=0.98u pd=0.98u                   $ as XSI0
XCI14  i14   VDD    i14   VSS  sg13_lv_nmos w=0.205u l=0.28u ng=1        as=0.0697p ad=0.0697p ps=1.09u pd=1.09u                 $ as XCI0
XTAI14 i14   TRIM0  i14   VSS  sg13_lv_nmos w=0.205u l=0.21u ng=1       as=0.0697p ad=0.0697p ps=1.09u pd=1.09u                 $ as XTAI0
XTBI14 i14   TRIM1  i14   VSS  sg13_lv_nmos w=0.205u l=0.36u ng=1       as=0.0697p ad=0.0697p ps=1.09u pd=1.09u                 $ as XTBI0
XSM14  MID   FINE14 m14   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1        as=0.051p ad=0.051p ps=0.98u pd=0.98u                   $ as XSM0
XCM14  m14   VDD    m14   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1        as=0.051p ad=0.051p ps=0.98u pd=0.98u                   $ as XCM0
XTAM14 m14   TRIM0  m14   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1        as=0.051p ad=0.051p ps=0.98u pd=0.98u                   $ as XTAM0
XTBM14 m14   TRIM1  m14   VSS  sg13_lv_nmos w=0.15u l=0.2u ng=1        as=0.051p ad=0.051p ps=0.98u pd=0.98u                   $ as XTBM0
XSI15  IN    FINE15 i15   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1        as=0.051p ad=0.051p ps=0.98u pd=0.98u                   $ as XSI0
XCI15  i15   VDD    i15   VSS  sg13_lv_nmos w=0.205u l=0.28u ng=1        as=0.0697p ad=0.0697p ps=1.09u pd=1.09u                 $ as XCI0
XTAI15 i15   TRIM0  i15   VSS  sg13_lv_nmos w=0.205u l=0.21u ng=1       as=0.0697p ad=0.0697p ps=1.09u pd=1.09u                 $ as XTAI0
XTBI15 i15   TRIM1  i15   VSS  sg13_lv_nmos w=0.205u l=0.36u ng=1       as=0.0697p ad=0.0697p ps=1.09u pd=1.09u                 $ as XTBI0
XSM15  MID   FINE15 m15   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1        as=0.051p ad=0.051p ps=0.98u pd=0.98u                   $ as XSM0
XCM15  m15   VDD    m15   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1        as=0.051p ad=0.051p ps=0.98u pd=0.98u                   $ as XCM0
XTAM15 m15   TRIM0  m15   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1        as=0.051p ad=0.051p ps=0.98u pd=0.98u                   $ as XTAM0
XTBM15 m15   TRIM1  m15   VSS  sg13_lv_nmos w=0.15u l=0.2u ng=1        as=0.051p ad=0.051p ps=0.98u pd=0.98u                   $ as XTBM0
XSI16  IN    FINE16 i16   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1        as=0.051p ad=0.051p ps=0.98u pd=0.98u                   $ as XSI0
XCI16  i16   VDD    i16   VSS  sg13_lv_nmos w=0.205u l=0.28u ng=1        as=0.0697p ad=0.0697p ps=1.09u pd=1.09u                 $ as XCI0
XTAI16 i16   TRIM0  i16   VSS  sg13_lv_nmos w=0.205u l=0.21u ng=1       as=0.0697p ad=0.0697p ps=1.09u pd=1.09u                 $ as XTAI0
XTBI16 i16   TRIM1  i16   VSS  sg13_lv_nmos w=0.205u l=0.36u ng=1       as=0.0697p ad=0.0697p ps=1.09u pd=1.09u                 $ as XTBI0
XSM16  MID   FINE16 m16   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1        as=0.051p ad=0.051p ps=0.98u pd=0.98u                   $ as XSM0
XCM16  m16   VDD    m16   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1        as=0.051p ad=0.051p ps=0.98u pd=0.98u                   $ as XCM0
XTAM16 m16   TRIM0  m16   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1        as=0.051p ad=0.051p ps=0.98u pd=0.98u                   $ as XTAM0
XTBM16 m16   TRIM1  m16   VSS  sg13_lv_nmos w=0.15u l=0.2u ng=1        as=0.051p ad=0.051p ps=0.98u pd=0.98u                   $ as XTBM0
XSI17  IN    FINE17 i17   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1        as=0.051p ad=0.051p ps=0.98u pd=0.98u                   $ as XSI0
XCI17  i17   VDD    i17   VSS  sg13_lv_nmos w=0.205u l=0.28u ng=1        as=0.0697p ad=0.0697p ps=1.09u pd=1.09u                 $ as XCI0
XTAI17 i17   TRIM0  i17   VSS  sg13_lv_nmos w=0.205u l=0.21u ng=1       as=0.0697p ad=0.0697p ps=1.09u pd=1.09u                 $ as XTAI0
XTBI17 i17   TRIM1  i17   VSS  sg13_lv_nmos w=0.205u l=0.36u ng=1       as=0.0697p ad=0.0697p ps=1.09u pd=1.09u                 $ as XTBI0
XSM17  MID   FINE17 m17   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1        as=0.051p ad=0.051p ps=0.98u pd=0.98u                   $ as XSM0
XCM17  m17   VDD    m17   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1        as=0.051p ad=0.051p ps=0.98u pd=0.98u                   $ as XCM0
XTAM17 m17   TRIM0  m17   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1        as=0.051p ad=0.051p ps=0.98u pd=0.98u                   $ as XTAM0
XTBM17 m17   TRIM1  m17   VSS  sg13_lv_nmos w=0.15u l=0.2u ng=1        as=0.051p ad=0.051p ps=0.98u pd=0.98u                   $ as XTBM0
XSI18  IN    FINE18 i18   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1        as=0.051p ad=0.051p ps=0.98u pd=0.98u                   $ as XSI0
XCI18  i18   VDD    i18   VSS  sg13_lv_nmos w=0.205u l=0.28u ng=1        as=0.0697p ad=0.0697p ps=1.09u pd=1.09u                 $ as XCI0
XTAI18 i18   TRIM0  i18   VSS  sg13_lv_nmos w=0.205u l=0.21u ng=1       as=0.0697p ad=0.0697p ps=1.09u pd=1.09u                 $ as XTAI0
XTBI18 i18   TRIM1  i18   VSS  sg13_lv_nmos w=0.205u l=0.36u ng=1       as=0.0697p ad=0.0697p ps=1.09u pd=1.09u                 $ as XTBI0
XSM18  MID   FINE18 m18   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1        as=0.051p ad=0.051p ps=0.98u pd=0.98u                   $ as XSM0
XCM18  m18   VDD    m18   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1        as=0.051p ad=0.051p ps=0.98u pd=0.98u                   $ as XCM0
XTAM18 m18   TRIM0  m18   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1        as=0.051p ad=0.051p ps=0.98u pd=0.98u                   $ as XTAM0
XTBM18 m18   TRIM1  m18   VSS  sg13_lv_nmos w=0.15u l=0.2u ng=1        as=0.051p ad=0.051p ps=0.98u pd=0.98u                   $ as XTBM0
XSI19  IN    FINE19 i19   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1        as=0.051p ad=0.051p ps=0.98u pd=0.98u                   $ as XSI0
XCI19  i19   VDD    i19   VSS  sg13_lv_nmos w=0.205u l=0.28u ng=1        as=0.0697p ad=0.0697p ps=1.09u pd=1.09u                 $ as XCI0
XTAI19 i19   TRIM0  i19   VSS  sg13_lv_nmos w=0.205u l=0.21u ng=1       as=0.0697p ad=0.0697p ps=1.09u pd=1.09u                 $ as XTAI0
XTBI19 i19   TRIM1  i19   VSS  sg13_lv_nmos w=0.205u l=0.36u ng=1       as=0.0697p ad=0.0697p ps=1.09u pd=1.09u                 $ as XTBI0
XSM19  MID   FINE19 m19   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1        as=0.051p ad=0.051p ps=0.98u pd=0.98u                   $ as XSM0
XCM19  m19   VDD    m19   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1        as=0.051p ad=0.051p ps=0.98u pd=0.98u                   $ as XCM0
XTAM19 m19   TRIM0  m19   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1        as=0.051p ad=0.051p ps=0.98u pd=0.98u                   $ as XTAM0
XTBM19 m19   TRIM1  m19   VSS  sg13_lv_nmos w=0.15u l=0.2u ng=1        as=0.051p ad=0.051p ps=0.98u pd=0.98u                   $ as XTBM0

* The wiring load comes from the extracted layout, not from this deck.

.ends fine_line
