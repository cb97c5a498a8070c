* ----------------------------------------------------------------------------
* lane.spice    one byte lane of the slave path
* ----------------------------------------------------------------------------

* out_buf has its own supply pair, so the 200 fF edges of a lane can be kept
* off the supply of the copies. Tie VDD_OUT and VSS_OUT to VDD and VSS where
* the lane has one supply.

.subckt lane DQS_P DQS_N DQS_EN
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7 FINE8 FINE9
+ FINE10 FINE11 FINE12 FINE13 FINE14 FINE15 FINE16 FINE17 FINE18 FINE19
+ TRIM0 TRIM1 DQS_DLY VDD VSS VDD_OUT VSS_OUT

* ----------------------------------------------------------------------------
* Strobe receiver
* ----------------------------------------------------------------------------
* rx_dqs keeps the receiver's own setting. Its EARLY node and output carry
* the same dummy loads as rx_ck's in dll_analog, so copy S and copy A see
* the same driver.
Xrx_dqs  DQS_P DQS_N DQS_EN dqs_in dqs_early VDD VSS ck_rx
Xearly_load dqs_early_n dqs_early VDD VSS sg13g2_inv_1
XDQP  dqs_pin_n  dqs_in VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  $ copy of bbpd XCI1P
XDQN  dqs_pin_n  dqs_in VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u      $ copy of bbpd XCI1N

* ----------------------------------------------------------------------------
* Copy S
* ----------------------------------------------------------------------------
Xcopy_s dqs_in
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7 FINE8 FINE9
+ FINE10 FINE11 FINE12 FINE13 FINE14 FINE15 FINE16 FINE17 FINE18 FINE19
+ TRIM0 TRIM1 dqs_delayed VDD VSS delay_copy

* Dummy entry bus, as on the master's copy B
Xload_s dqs_delayed VDD VSS bus_load

* ----------------------------------------------------------------------------
* Output buffer
* ----------------------------------------------------------------------------
Xout_buf dqs_delayed DQS_DLY VDD_OUT VSS_OUT out_buf

.ends lane
