* ----------------------------------------------------------------------------
* out_buf.spice    strobe buffer into the predriver load
* ----------------------------------------------------------------------------

.subckt out_buf IN OUT VDD VSS

* ----------------------------------------------------------------------------
* Three-stage taper
* ----------------------------------------------------------------------------
* Copy S inverts, so an odd count here gives DQS_DLY the polarity of DQS.
XP1   n1     IN     VDD    VDD  sg13_lv_pmos w=2.8u l=0.13u ng=2 as=0.588p ad=0.588p ps=3.84u pd=3.84u     $ 2.5x inv_1, input equals bbpd MO pin (out_buf bench)
XN1   n1     IN     VSS    VSS  sg13_lv_nmos w=1.85u l=0.13u ng=2 as=0.389p ad=0.389p ps=2.8u pd=2.8u       $ same ratio as the later stages
XP2   n2     n1     VDD    VDD  sg13_lv_pmos w=4.48u l=0.13u ng=4 as=0.941p ad=0.941p ps=5.69u pd=5.69u     $ 4x inv_1
XN2   n2     n1     VSS    VSS  sg13_lv_nmos w=2.96u l=0.13u ng=4 as=0.622p ad=0.622p ps=4.02u pd=4.02u     $ same ratio
XP3   OUT    n2     VDD    VDD  sg13_lv_pmos w=17.92u l=0.13u ng=16 as=3.76p ad=3.76p ps=20.5u pd=20.5u    $ 16x inv_1, fanout 4 of XP2 and about 4.5 into 200 fF
XN3   OUT    n2     VSS    VSS  sg13_lv_nmos w=11.84u l=0.13u ng=16 as=2.49p ad=2.49p ps=13.8u pd=13.8u    $ same ratio

* ----------------------------------------------------------------------------
* Stage wires
* ----------------------------------------------------------------------------
CW1   n1     VSS    {0.5f*wire}
CW2   n2     VSS    {2f*wire}

.ends out_buf
