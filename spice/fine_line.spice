* ----------------------------------------------------------------------------
* fine_line.spice    output inverter pair with 20 switched load units
* ----------------------------------------------------------------------------

.subckt fine_line IN
+ FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7 FINE8 FINE9
+ FINE10 FINE11 FINE12 FINE13 FINE14 FINE15 FINE16 FINE17 FINE18 FINE19
+ TRIM0 TRIM1 OUT VDD VSS

* ----------------------------------------------------------------------------
* Inverter pair
* ----------------------------------------------------------------------------
* XP1 and XP2 are wide to set trip points near 0.55 V on IN and MID, where a
* unit loads the rising node harder than the falling one.
XN1   MID   IN     VSS   VSS  sg13_lv_nmos w=1.5u l=0.13u ng=2     as=0.398p ad=0.398p ps=3.31u pd=3.31u       $ FO3 into XN2/XP2 with the MID units
XP1   MID   IN     VDD   VDD  sg13_lv_pmos w=5u l=0.13u ng=2       as=1.33p ad=1.33p ps=8.56u pd=8.56u         $ 3.3x XN1, trip point of the IN units
XN2   OUT   MID    VSS   VSS  sg13_lv_nmos w=3.9u l=0.13u ng=4     as=0.887p ad=0.887p ps=6.7u pd=6.7u         $ one entry bus, code-0 rise and fall within 4 ps (line bench, tt, ss, ff)
XP2   OUT   MID    VDD   VDD  sg13_lv_pmos w=12u l=0.13u ng=8      as=2.51p ad=2.51p ps=16.8u pd=16.8u         $ about 70 fF entry bus, 3x XN2 for a trip point near 0.55 V

* ----------------------------------------------------------------------------
* Load units
* ----------------------------------------------------------------------------
* Even units sit on IN and odd units on MID, so every pair loads one rising
* and one falling node. A MID unit is 0.73 of an IN unit so that a pair adds
* the same delay to both copy edges. OUT carries no unit, because a load there
* would slow the edge into the next copy's entry bus but not the slave's, and
* skew the master against the slave.
*
* XC has its gate at VDD and its channel on the unit node, so it stays
* inverted over the whole range the NMOS switch can pass. The trim capacitors
* are the same device with the gate on TRIM0 or TRIM1, off with it low.
XS0   IN    FINE0  x0    VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1     as=0.102p ad=0.102p ps=1.28u pd=1.28u       $ small drain on the node at fine 0
XC0   x0    VDD    x0    VSS  sg13_lv_nmos w=0.5u l=0.4u ng=1      as=0.17p ad=0.17p ps=1.68u pd=1.68u         $ 16 units one coarse step at trim 10, ratio 1.01 to 1.06 (line bench)
XTA0  x0    TRIM0  x0    VSS  sg13_lv_nmos w=0.3u l=0.35u ng=1     as=0.102p ad=0.102p ps=1.28u pd=1.28u       $ 12 % of a unit per trim step (line bench, trim 01 against 00)
XTB0  x0    TRIM1  x0    VSS  sg13_lv_nmos w=0.6u l=0.35u ng=1     as=0.204p ad=0.204p ps=1.88u pd=1.88u       $ twice XTA0
XS1   MID   FINE1  x1    VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1     as=0.102p ad=0.102p ps=1.28u pd=1.28u       $ as XS0
XC1   x1    VDD    x1    VSS  sg13_lv_nmos w=0.365u l=0.4u ng=1    as=0.124p ad=0.124p ps=1.41u pd=1.41u       $ 0.73 of XC0, rise less fall within 8 ps at every fine code (line bench)
XTA1  x1    TRIM0  x1    VSS  sg13_lv_nmos w=0.219u l=0.35u ng=1   as=0.0745p ad=0.0745p ps=1.12u pd=1.12u     $ as XTA0, scaled as XC1
XTB1  x1    TRIM1  x1    VSS  sg13_lv_nmos w=0.438u l=0.35u ng=1   as=0.149p ad=0.149p ps=1.56u pd=1.56u       $ twice XTA1
XS2   IN    FINE2  x2    VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1     as=0.102p ad=0.102p ps=1.28u pd=1.28u       $ as XS0
XC2   x2    VDD    x2    VSS  sg13_lv_nmos w=0.5u l=0.4u ng=1      as=0.17p ad=0.17p ps=1.68u pd=1.68u         $ as XC0
XTA2  x2    TRIM0  x2    VSS  sg13_lv_nmos w=0.3u l=0.35u ng=1     as=0.102p ad=0.102p ps=1.28u pd=1.28u       $ as XTA0
XTB2  x2    TRIM1  x2    VSS  sg13_lv_nmos w=0.6u l=0.35u ng=1     as=0.204p ad=0.204p ps=1.88u pd=1.88u       $ as XTB0
XS3   MID   FINE3  x3    VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1     as=0.102p ad=0.102p ps=1.28u pd=1.28u       $ as XS0
XC3   x3    VDD    x3    VSS  sg13_lv_nmos w=0.365u l=0.4u ng=1    as=0.124p ad=0.124p ps=1.41u pd=1.41u       $ as XC1
XTA3  x3    TRIM0  x3    VSS  sg13_lv_nmos w=0.219u l=0.35u ng=1   as=0.0745p ad=0.0745p ps=1.12u pd=1.12u     $ as XTA1
XTB3  x3    TRIM1  x3    VSS  sg13_lv_nmos w=0.438u l=0.35u ng=1   as=0.149p ad=0.149p ps=1.56u pd=1.56u       $ as XTB1
XS4   IN    FINE4  x4    VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1     as=0.102p ad=0.102p ps=1.28u pd=1.28u       $ as XS0
XC4   x4    VDD    x4    VSS  sg13_lv_nmos w=0.5u l=0.4u ng=1      as=0.17p ad=0.17p ps=1.68u pd=1.68u         $ as XC0
XTA4  x4    TRIM0  x4    VSS  sg13_lv_nmos w=0.3u l=0.35u ng=1     as=0.102p ad=0.102p ps=1.28u pd=1.28u       $ as XTA0
XTB4  x4    TRIM1  x4    VSS  sg13_lv_nmos w=0.6u l=0.35u ng=1     as=0.204p ad=0.204p ps=1.88u pd=1.88u       $ as XTB0
XS5   MID   FINE5  x5    VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1     as=0.102p ad=0.102p ps=1.28u pd=1.28u       $ as XS0
XC5   x5    VDD    x5    VSS  sg13_lv_nmos w=0.365u l=0.4u ng=1    as=0.124p ad=0.124p ps=1.41u pd=1.41u       $ as XC1
XTA5  x5    TRIM0  x5    VSS  sg13_lv_nmos w=0.219u l=0.35u ng=1   as=0.0745p ad=0.0745p ps=1.12u pd=1.12u     $ as XTA1
XTB5  x5    TRIM1  x5    VSS  sg13_lv_nmos w=0.438u l=0.35u ng=1   as=0.149p ad=0.149p ps=1.56u pd=1.56u       $ as XTB1
XS6   IN    FINE6  x6    VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1     as=0.102p ad=0.102p ps=1.28u pd=1.28u       $ as XS0
XC6   x6    VDD    x6    VSS  sg13_lv_nmos w=0.5u l=0.4u ng=1      as=0.17p ad=0.17p ps=1.68u pd=1.68u         $ as XC0
XTA6  x6    TRIM0  x6    VSS  sg13_lv_nmos w=0.3u l=0.35u ng=1     as=0.102p ad=0.102p ps=1.28u pd=1.28u       $ as XTA0
XTB6  x6    TRIM1  x6    VSS  sg13_lv_nmos w=0.6u l=0.35u ng=1     as=0.204p ad=0.204p ps=1.88u pd=1.88u       $ as XTB0
XS7   MID   FINE7  x7    VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1     as=0.102p ad=0.102p ps=1.28u pd=1.28u       $ as XS0
XC7   x7    VDD    x7    VSS  sg13_lv_nmos w=0.365u l=0.4u ng=1    as=0.124p ad=0.124p ps=1.41u pd=1.41u       $ as XC1
XTA7  x7    TRIM0  x7    VSS  sg13_lv_nmos w=0.219u l=0.35u ng=1   as=0.0745p ad=0.0745p ps=1.12u pd=1.12u     $ as XTA1
XTB7  x7    TRIM1  x7    VSS  sg13_lv_nmos w=0.438u l=0.35u ng=1   as=0.149p ad=0.149p ps=1.56u pd=1.56u       $ as XTB1
XS8   IN    FINE8  x8    VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1     as=0.102p ad=0.102p ps=1.28u pd=1.28u       $ as XS0
XC8   x8    VDD    x8    VSS  sg13_lv_nmos w=0.5u l=0.4u ng=1      as=0.17p ad=0.17p ps=1.68u pd=1.68u         $ as XC0
XTA8  x8    TRIM0  x8    VSS  sg13_lv_nmos w=0.3u l=0.35u ng=1     as=0.102p ad=0.102p ps=1.28u pd=1.28u       $ as XTA0
XTB8  x8    TRIM1  x8    VSS  sg13_lv_nmos w=0.6u l=0.35u ng=1     as=0.204p ad=0.204p ps=1.88u pd=1.88u       $ as XTB0
XS9   MID   FINE9  x9    VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1     as=0.102p ad=0.102p ps=1.28u pd=1.28u       $ as XS0
XC9   x9    VDD    x9    VSS  sg13_lv_nmos w=0.365u l=0.4u ng=1    as=0.124p ad=0.124p ps=1.41u pd=1.41u       $ as XC1
XTA9  x9    TRIM0  x9    VSS  sg13_lv_nmos w=0.219u l=0.35u ng=1   as=0.0745p ad=0.0745p ps=1.12u pd=1.12u     $ as XTA1
XTB9  x9    TRIM1  x9    VSS  sg13_lv_nmos w=0.438u l=0.35u ng=1   as=0.149p ad=0.149p ps=1.56u pd=1.56u       $ as XTB1
XS10  IN    FINE10 x10   VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1     as=0.102p ad=0.102p ps=1.28u pd=1.28u       $ as XS0
XC10  x10   VDD    x10   VSS  sg13_lv_nmos w=0.5u l=0.4u ng=1      as=0.17p ad=0.17p ps=1.68u pd=1.68u         $ as XC0
XTA10 x10   TRIM0  x10   VSS  sg13_lv_nmos w=0.3u l=0.35u ng=1     as=0.102p ad=0.102p ps=1.28u pd=1.28u       $ as XTA0
XTB10 x10   TRIM1  x10   VSS  sg13_lv_nmos w=0.6u l=0.35u ng=1     as=0.204p ad=0.204p ps=1.88u pd=1.88u       $ as XTB0
XS11  MID   FINE11 x11   VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1     as=0.102p ad=0.102p ps=1.28u pd=1.28u       $ as XS0
XC11  x11   VDD    x11   VSS  sg13_lv_nmos w=0.365u l=0.4u ng=1    as=0.124p ad=0.124p ps=1.41u pd=1.41u       $ as XC1
XTA11 x11   TRIM0  x11   VSS  sg13_lv_nmos w=0.219u l=0.35u ng=1   as=0.0745p ad=0.0745p ps=1.12u pd=1.12u     $ as XTA1
XTB11 x11   TRIM1  x11   VSS  sg13_lv_nmos w=0.438u l=0.35u ng=1   as=0.149p ad=0.149p ps=1.56u pd=1.56u       $ as XTB1
XS12  IN    FINE12 x12   VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1     as=0.102p ad=0.102p ps=1.28u pd=1.28u       $ as XS0
XC12  x12   VDD    x12   VSS  sg13_lv_nmos w=0.5u l=0.4u ng=1      as=0.17p ad=0.17p ps=1.68u pd=1.68u         $ as XC0
XTA12 x12   TRIM0  x12   VSS  sg13_lv_nmos w=0.3u l=0.35u ng=1     as=0.102p ad=0.102p ps=1.28u pd=1.28u       $ as XTA0
XTB12 x12   TRIM1  x12   VSS  sg13_lv_nmos w=0.6u l=0.35u ng=1     as=0.204p ad=0.204p ps=1.88u pd=1.88u       $ as XTB0
XS13  MID   FINE13 x13   VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1     as=0.102p ad=0.102p ps=1.28u pd=1.28u       $ as XS0
XC13  x13   VDD    x13   VSS  sg13_lv_nmos w=0.365u l=0.4u ng=1    as=0.124p ad=0.124p ps=1.41u pd=1.41u       $ as XC1
XTA13 x13   TRIM0  x13   VSS  sg13_lv_nmos w=0.219u l=0.35u ng=1   as=0.0745p ad=0.0745p ps=1.12u pd=1.12u     $ as XTA1
XTB13 x13   TRIM1  x13   VSS  sg13_lv_nmos w=0.438u l=0.35u ng=1   as=0.149p ad=0.149p ps=1.56u pd=1.56u       $ as XTB1
XS14  IN    FINE14 x14   VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1     as=0.102p ad=0.102p ps=1.28u pd=1.28u       $ as XS0
XC14  x14   VDD    x14   VSS  sg13_lv_nmos w=0.5u l=0.4u ng=1      as=0.17p ad=0.17p ps=1.68u pd=1.68u         $ as XC0
XTA14 x14   TRIM0  x14   VSS  sg13_lv_nmos w=0.3u l=0.35u ng=1     as=0.102p ad=0.102p ps=1.28u pd=1.28u       $ as XTA0
XTB14 x14   TRIM1  x14   VSS  sg13_lv_nmos w=0.6u l=0.35u ng=1     as=0.204p ad=0.204p ps=1.88u pd=1.88u       $ as XTB0
XS15  MID   FINE15 x15   VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1     as=0.102p ad=0.102p ps=1.28u pd=1.28u       $ as XS0
XC15  x15   VDD    x15   VSS  sg13_lv_nmos w=0.365u l=0.4u ng=1    as=0.124p ad=0.124p ps=1.41u pd=1.41u       $ as XC1
XTA15 x15   TRIM0  x15   VSS  sg13_lv_nmos w=0.219u l=0.35u ng=1   as=0.0745p ad=0.0745p ps=1.12u pd=1.12u     $ as XTA1
XTB15 x15   TRIM1  x15   VSS  sg13_lv_nmos w=0.438u l=0.35u ng=1   as=0.149p ad=0.149p ps=1.56u pd=1.56u       $ as XTB1
XS16  IN    FINE16 x16   VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1     as=0.102p ad=0.102p ps=1.28u pd=1.28u       $ as XS0
XC16  x16   VDD    x16   VSS  sg13_lv_nmos w=0.5u l=0.4u ng=1      as=0.17p ad=0.17p ps=1.68u pd=1.68u         $ as XC0
XTA16 x16   TRIM0  x16   VSS  sg13_lv_nmos w=0.3u l=0.35u ng=1     as=0.102p ad=0.102p ps=1.28u pd=1.28u       $ as XTA0
XTB16 x16   TRIM1  x16   VSS  sg13_lv_nmos w=0.6u l=0.35u ng=1     as=0.204p ad=0.204p ps=1.88u pd=1.88u       $ as XTB0
XS17  MID   FINE17 x17   VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1     as=0.102p ad=0.102p ps=1.28u pd=1.28u       $ as XS0
XC17  x17   VDD    x17   VSS  sg13_lv_nmos w=0.365u l=0.4u ng=1    as=0.124p ad=0.124p ps=1.41u pd=1.41u       $ as XC1
XTA17 x17   TRIM0  x17   VSS  sg13_lv_nmos w=0.219u l=0.35u ng=1   as=0.0745p ad=0.0745p ps=1.12u pd=1.12u     $ as XTA1
XTB17 x17   TRIM1  x17   VSS  sg13_lv_nmos w=0.438u l=0.35u ng=1   as=0.149p ad=0.149p ps=1.56u pd=1.56u       $ as XTB1
XS18  IN    FINE18 x18   VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1     as=0.102p ad=0.102p ps=1.28u pd=1.28u       $ as XS0
XC18  x18   VDD    x18   VSS  sg13_lv_nmos w=0.5u l=0.4u ng=1      as=0.17p ad=0.17p ps=1.68u pd=1.68u         $ as XC0
XTA18 x18   TRIM0  x18   VSS  sg13_lv_nmos w=0.3u l=0.35u ng=1     as=0.102p ad=0.102p ps=1.28u pd=1.28u       $ as XTA0
XTB18 x18   TRIM1  x18   VSS  sg13_lv_nmos w=0.6u l=0.35u ng=1     as=0.204p ad=0.204p ps=1.88u pd=1.88u       $ as XTB0
XS19  MID   FINE19 x19   VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1     as=0.102p ad=0.102p ps=1.28u pd=1.28u       $ as XS0
XC19  x19   VDD    x19   VSS  sg13_lv_nmos w=0.365u l=0.4u ng=1    as=0.124p ad=0.124p ps=1.41u pd=1.41u       $ as XC1
XTA19 x19   TRIM0  x19   VSS  sg13_lv_nmos w=0.219u l=0.35u ng=1   as=0.0745p ad=0.0745p ps=1.12u pd=1.12u     $ as XTA1
XTB19 x19   TRIM1  x19   VSS  sg13_lv_nmos w=0.438u l=0.35u ng=1   as=0.149p ad=0.149p ps=1.56u pd=1.56u       $ as XTB1

* ----------------------------------------------------------------------------
* Wire
* ----------------------------------------------------------------------------
* Ten units of about 1.5 um pitch hang on each of IN and MID.
Cw_in   IN   VSS {2f*wire}
Cw_mid  MID  VSS {2f*wire}
Cw_out  OUT  VSS {0.5f*wire}

.ends fine_line
