* ----------------------------------------------------------------------------
* delay_copy.spice    one delay copy, coarse line and fine line
* ----------------------------------------------------------------------------

* The coarse line inverts and the fine pair does not, so a copy inverts and
* OUT idles high while IN is low.

.subckt delay_copy IN
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7 FINE8 FINE9
+ FINE10 FINE11 FINE12 FINE13 FINE14 FINE15 FINE16 FINE17 FINE18 FINE19
+ TRIM0 TRIM1 OUT VDD VSS

Xcoarse IN
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ tap VDD VSS coarse_line

Xfine tap
+ FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7 FINE8 FINE9
+ FINE10 FINE11 FINE12 FINE13 FINE14 FINE15 FINE16 FINE17 FINE18 FINE19
+ TRIM0 TRIM1 OUT VDD VSS fine_line

.ends delay_copy
