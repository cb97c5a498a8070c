* ----------------------------------------------------------------------------
* coarse_line.spice    entry-point coarse line, 16 NAND2-pair stages
* ----------------------------------------------------------------------------

.subckt coarse_line IN
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ OUT VDD VSS

* ----------------------------------------------------------------------------
* Entry NAND2s
* ----------------------------------------------------------------------------
* IN sits on pin A, the top of the NMOS stack, so only the selected entry
* switches while the idle ones present their plain gate load to the bus.
XE0   e0    IN     SEL0   VDD VSS sg13g2_nand2_1    $ smallest pin load on the shared bus
XE1   e1    IN     SEL1   VDD VSS sg13g2_nand2_1    $ as XE0
XE2   e2    IN     SEL2   VDD VSS sg13g2_nand2_1    $ as XE0
XE3   e3    IN     SEL3   VDD VSS sg13g2_nand2_1    $ as XE0
XE4   e4    IN     SEL4   VDD VSS sg13g2_nand2_1    $ as XE0
XE5   e5    IN     SEL5   VDD VSS sg13g2_nand2_1    $ as XE0
XE6   e6    IN     SEL6   VDD VSS sg13g2_nand2_1    $ as XE0
XE7   e7    IN     SEL7   VDD VSS sg13g2_nand2_1    $ as XE0
XE8   e8    IN     SEL8   VDD VSS sg13g2_nand2_1    $ as XE0
XE9   e9    IN     SEL9   VDD VSS sg13g2_nand2_1    $ as XE0
XE10  e10   IN     SEL10  VDD VSS sg13g2_nand2_1    $ as XE0
XE11  e11   IN     SEL11  VDD VSS sg13g2_nand2_1    $ as XE0
XE12  e12   IN     SEL12  VDD VSS sg13g2_nand2_1    $ as XE0
XE13  e13   IN     SEL13  VDD VSS sg13g2_nand2_1    $ as XE0
XE14  e14   IN     SEL14  VDD VSS sg13g2_nand2_1    $ as XE0
XE15  e15   IN     SEL15  VDD VSS sg13g2_nand2_1    $ as XE0

* ----------------------------------------------------------------------------
* Stages
* ----------------------------------------------------------------------------
* The return path takes pin A of both NAND2s of a stage. Pin B of XA carries
* the entry edge once per pass, and pin B of XB is tied high. XB0, which
* drives the fine line, is an inverter in place of that NAND2, because the
* fine line's IN units load both IN edges and the NAND2's NMOS stack made
* the falling one dear.
XA0   a0    r1     e0     VDD VSS sg13g2_nand2_2    $ FO1 on pin A, 110 ps step at ss against 132 ps for nand2_1 (cell_fit_ss.csv)
XB0   OUT   a0     VDD VSS        sg13g2_inv_4      $ one NMOS on the falling edge into fine_line IN, so the transmission-gate units cost both IN edges alike
XA1   a1    r2     e1     VDD VSS sg13g2_nand2_2    $ as XA0
XB1   r1    a1     VDD    VDD VSS sg13g2_nand2_2    $ as XA0
XA2   a2    r3     e2     VDD VSS sg13g2_nand2_2    $ as XA0
XB2   r2    a2     VDD    VDD VSS sg13g2_nand2_2    $ as XA0
XA3   a3    r4     e3     VDD VSS sg13g2_nand2_2    $ as XA0
XB3   r3    a3     VDD    VDD VSS sg13g2_nand2_2    $ as XA0
XA4   a4    r5     e4     VDD VSS sg13g2_nand2_2    $ as XA0
XB4   r4    a4     VDD    VDD VSS sg13g2_nand2_2    $ as XA0
XA5   a5    r6     e5     VDD VSS sg13g2_nand2_2    $ as XA0
XB5   r5    a5     VDD    VDD VSS sg13g2_nand2_2    $ as XA0
XA6   a6    r7     e6     VDD VSS sg13g2_nand2_2    $ as XA0
XB6   r6    a6     VDD    VDD VSS sg13g2_nand2_2    $ as XA0
XA7   a7    r8     e7     VDD VSS sg13g2_nand2_2    $ as XA0
XB7   r7    a7     VDD    VDD VSS sg13g2_nand2_2    $ as XA0
XA8   a8    r9     e8     VDD VSS sg13g2_nand2_2    $ as XA0
XB8   r8    a8     VDD    VDD VSS sg13g2_nand2_2    $ as XA0
XA9   a9    r10    e9     VDD VSS sg13g2_nand2_2    $ as XA0
XB9   r9    a9     VDD    VDD VSS sg13g2_nand2_2    $ as XA0
XA10  a10   r11    e10    VDD VSS sg13g2_nand2_2    $ as XA0
XB10  r10   a10    VDD    VDD VSS sg13g2_nand2_2    $ as XA0
XA11  a11   r12    e11    VDD VSS sg13g2_nand2_2    $ as XA0
XB11  r11   a11    VDD    VDD VSS sg13g2_nand2_2    $ as XA0
XA12  a12   r13    e12    VDD VSS sg13g2_nand2_2    $ as XA0
XB12  r12   a12    VDD    VDD VSS sg13g2_nand2_2    $ as XA0
XA13  a13   r14    e13    VDD VSS sg13g2_nand2_2    $ as XA0
XB13  r13   a13    VDD    VDD VSS sg13g2_nand2_2    $ as XA0
XA14  a14   r15    e14    VDD VSS sg13g2_nand2_2    $ as XA0
XB14  r14   a14    VDD    VDD VSS sg13g2_nand2_2    $ as XA0
XA15  a15   VDD    e15    VDD VSS sg13g2_nand2_2    $ as XA0, return pin tied high at the top
XB15  r15   a15    VDD    VDD VSS sg13g2_nand2_2    $ as XA0

* ----------------------------------------------------------------------------
* Wire
* ----------------------------------------------------------------------------
* One stage per row, stacked, so the bus runs about 30 um each way from its
* driver at the middle of the column.
Cbus_low  IN   VSS {6f*wire}
Cbus_high IN   VSS {6f*wire}
Cwe0      e0   VSS {0.5f*wire}
Cwe1      e1   VSS {0.5f*wire}
Cwe2      e2   VSS {0.5f*wire}
Cwe3      e3   VSS {0.5f*wire}
Cwe4      e4   VSS {0.5f*wire}
Cwe5      e5   VSS {0.5f*wire}
Cwe6      e6   VSS {0.5f*wire}
Cwe7      e7   VSS {0.5f*wire}
Cwe8      e8   VSS {0.5f*wire}
Cwe9      e9   VSS {0.5f*wire}
Cwe10     e10  VSS {0.5f*wire}
Cwe11     e11  VSS {0.5f*wire}
Cwe12     e12  VSS {0.5f*wire}
Cwe13     e13  VSS {0.5f*wire}
Cwe14     e14  VSS {0.5f*wire}
Cwe15     e15  VSS {0.5f*wire}
Cwa0      a0   VSS {0.5f*wire}
Cwa1      a1   VSS {0.5f*wire}
Cwa2      a2   VSS {0.5f*wire}
Cwa3      a3   VSS {0.5f*wire}
Cwa4      a4   VSS {0.5f*wire}
Cwa5      a5   VSS {0.5f*wire}
Cwa6      a6   VSS {0.5f*wire}
Cwa7      a7   VSS {0.5f*wire}
Cwa8      a8   VSS {0.5f*wire}
Cwa9      a9   VSS {0.5f*wire}
Cwa10     a10  VSS {0.5f*wire}
Cwa11     a11  VSS {0.5f*wire}
Cwa12     a12  VSS {0.5f*wire}
Cwa13     a13  VSS {0.5f*wire}
Cwa14     a14  VSS {0.5f*wire}
Cwa15     a15  VSS {0.5f*wire}
Cwout     OUT  VSS {0.5f*wire}
Cwr1      r1   VSS {0.5f*wire}
Cwr2      r2   VSS {0.5f*wire}
Cwr3      r3   VSS {0.5f*wire}
Cwr4      r4   VSS {0.5f*wire}
Cwr5      r5   VSS {0.5f*wire}
Cwr6      r6   VSS {0.5f*wire}
Cwr7      r7   VSS {0.5f*wire}
Cwr8      r8   VSS {0.5f*wire}
Cwr9      r9   VSS {0.5f*wire}
Cwr10     r10  VSS {0.5f*wire}
Cwr11     r11  VSS {0.5f*wire}
Cwr12     r12  VSS {0.5f*wire}
Cwr13     r13  VSS {0.5f*wire}
Cwr14     r14  VSS {0.5f*wire}
Cwr15     r15  VSS {0.5f*wire}

.ends coarse_line
