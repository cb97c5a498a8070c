* ----------------------------------------------------------------------------
* out_buf.spice    strobe buffer into the predriver load
* ----------------------------------------------------------------------------

.subckt out_buf IN OUT VDD VSS

* ----------------------------------------------------------------------------
* Three-stage taper
* ----------------------------------------------------------------------------
* Copy S inverts, so an odd count here gives DQS_DLY the polarity of DQS.
* The last two stages are sized for the lane's power, not for the fastest
* edge. Most of the current charges the 200 fF load, and each finger of the
* last stage added about 1.5 uA at tt.
XP1   n1     IN     VDD    VDD  sg13_lv_pmos w=2.8u l=0.13u ng=2 as=0.588p ad=0.588p ps=3.84u pd=3.84u     $ 2.5x inv_1, input equals bbpd MO pin (out_buf bench)
XN1   n1     IN     VSS    VSS  sg13_lv_nmos w=1.85u l=0.13u ng=2 as=0.389p ad=0.389p ps=2.8u pd=2.8u       $ same ratio as XP2 and XN2
XP2   n2     n1     VDD    VDD  sg13_lv_pmos w=3.36u l=0.13u ng=3 as=0.706p ad=0.706p ps=4.27u pd=4.27u     $ 3x inv_1, 16 fingers behind 4 drew 23 uA more (out_buf bench, tt)
XN2   n2     n1     VSS    VSS  sg13_lv_nmos w=2.22u l=0.13u ng=3 as=0.466p ad=0.466p ps=3.02u pd=3.02u     $ same ratio
XP3   OUT    n2     VDD    VDD  sg13_lv_pmos w=11.2u l=0.13u ng=10 as=2.35p ad=2.35p ps=12.8u pd=12.8u      $ 10x inv_1, 88 ps rising edge into 200 fF (out_buf bench, tt)
XN3   OUT    n2     VSS    VSS  sg13_lv_nmos w=5.92u l=0.13u ng=8 as=1.24p ad=1.24p ps=6.9u pd=6.9u        $ 8 fingers, 86 ps falling edge, within 1 ps of the rise at ss (out_buf bench)

* ----------------------------------------------------------------------------
* Stage wires
* ----------------------------------------------------------------------------
CW1   n1     VSS    {0.5f*wire}
CW2   n2     VSS    {2f*wire}

.ends out_buf
