* ----------------------------------------------------------------------------
* bus_load.spice    dummy entry bus, 16 idle entry NAND2s
* ----------------------------------------------------------------------------

.subckt bus_load IN VDD VSS

* ----------------------------------------------------------------------------
* Idle entry gates
* ----------------------------------------------------------------------------
* Each device stands for the pin-A device of the 16 entry sg13g2_nand2_1 cells
* with SEL low: PMOS drain held at VDD, NMOS over an off NMOS stack. The kit
* multiplier keeps the single-finger geometry of the cell, since one device
* with ng=16 gave a bus edge up to 4 ps early (line bench bus check, tt).
XP    VDD   IN     VDD   VDD  sg13_lv_pmos w=1.12u l=0.13u ng=1 m=16  as=0.381p ad=0.381p ps=2.92u pd=2.92u    $ XP0 of sg13g2_nand2_1
XN    VDD   IN     stack VSS  sg13_lv_nmos w=0.74u l=0.13u ng=1 m=16  as=0.252p ad=0.252p ps=2.16u pd=2.16u    $ XN0 of sg13g2_nand2_1
XNS   stack VSS    VSS   VSS  sg13_lv_nmos w=0.74u l=0.13u ng=1 m=16  as=0.252p ad=0.252p ps=2.16u pd=2.16u    $ XN1, off as with SEL low

* ----------------------------------------------------------------------------
* Wire
* ----------------------------------------------------------------------------
Cbus_low  IN  VSS {6f*wire}
Cbus_high IN  VSS {6f*wire}

.ends bus_load
