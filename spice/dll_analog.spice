* ----------------------------------------------------------------------------
* dll_analog.spice    analog top of the strobe DLL
* ----------------------------------------------------------------------------

.subckt dll_analog
+ CK_P CK_N DQS_P DQS_N DQS_EN RST_N SEL_A0 SEL_A1 SEL_A2 SEL_A3 SEL_A4 SEL_A5 SEL_A6
+ SEL_A7 SEL_A8 SEL_A9 SEL_A10 SEL_A11 SEL_A12 SEL_A13 SEL_A14 SEL_A15 FINE_A0 FINE_A1
+ FINE_A2 FINE_A3 FINE_A4 FINE_A5 FINE_A6 FINE_A7 FINE_A8 FINE_A9 FINE_A10 FINE_A11
+ FINE_A12 FINE_A13 FINE_A14 FINE_A15 FINE_A16 FINE_A17 FINE_A18 FINE_A19 SEL_B0 SEL_B1
+ SEL_B2 SEL_B3 SEL_B4 SEL_B5 SEL_B6 SEL_B7 SEL_B8 SEL_B9 SEL_B10 SEL_B11 SEL_B12
+ SEL_B13 SEL_B14 SEL_B15 FINE_B0 FINE_B1 FINE_B2 FINE_B3 FINE_B4 FINE_B5 FINE_B6
+ FINE_B7 FINE_B8 FINE_B9 FINE_B10 FINE_B11 FINE_B12 FINE_B13 FINE_B14 FINE_B15 FINE_B16
+ FINE_B17 FINE_B18 FINE_B19 SEL_S0 SEL_S1 SEL_S2 SEL_S3 SEL_S4 SEL_S5 SEL_S6 SEL_S7
+ SEL_S8 SEL_S9 SEL_S10 SEL_S11 SEL_S12 SEL_S13 SEL_S14 SEL_S15 FINE_S0 FINE_S1 FINE_S2
+ FINE_S3 FINE_S4 FINE_S5 FINE_S6 FINE_S7 FINE_S8 FINE_S9 FINE_S10 FINE_S11 FINE_S12
+ FINE_S13 FINE_S14 FINE_S15 FINE_S16 FINE_S17 FINE_S18 FINE_S19 TRIM_M0 TRIM_M1 TRIM_S0
+ TRIM_S1 PD_LATE CLK_UPD DQS_DLY VDD VSS

* ----------------------------------------------------------------------------
* Receivers
* ----------------------------------------------------------------------------
* rx_ckb has its inputs swapped. rx_ck and rx_ckb never sleep and keep the
* full pair, while rx_dqs takes the receiver's low-power defaults. Every
* EARLY node carries one inv_1 input (div8's clock, bbpd's matched branch, a
* dummy on rx_dqs), so the three output stages see the same input edge.
Xrx_ck   CK_P  CK_N  VDD    ck     ck_early   VDD VSS ck_rx replica_fingers=1 replica_width=1 replica_length=0.13u pair_width=1 restore_width=1
Xrx_ckb  CK_N  CK_P  VDD    ckb    ckb_early  VDD VSS ck_rx replica_fingers=1 replica_width=1 replica_length=0.13u pair_width=1 restore_width=1
Xrx_dqs  DQS_P DQS_N DQS_EN dqs_in dqs_early  VDD VSS ck_rx
Xdqs_early_load dqs_early_n dqs_early VDD VSS sg13g2_inv_1

* rx_ckb also carries bbpd's CK# pin, so rx_ck and rx_dqs carry the same pin
* as a dummy to hold CK to CK# skew and the copy A and S drives equal.
XCKP  ck_pin_n   ck     VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  $ copy of bbpd XCI1P
XCKN  ck_pin_n   ck     VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u      $ copy of bbpd XCI1N
XDQP  dqs_pin_n  dqs_in VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  $ copy of bbpd XCI1P
XDQN  dqs_pin_n  dqs_in VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u      $ copy of bbpd XCI1N

* ----------------------------------------------------------------------------
* Master copies A and B
* ----------------------------------------------------------------------------
* Every copy inverts, so MO keeps the polarity of CK, and each CK edge crosses
* one copy on its rising input and the other on its falling input.
Xcopy_a ck
+ SEL_A0 SEL_A1 SEL_A2 SEL_A3 SEL_A4 SEL_A5 SEL_A6 SEL_A7 SEL_A8 SEL_A9 SEL_A10 SEL_A11
+ SEL_A12 SEL_A13 SEL_A14 SEL_A15 FINE_A0 FINE_A1 FINE_A2 FINE_A3 FINE_A4 FINE_A5
+ FINE_A6 FINE_A7 FINE_A8 FINE_A9 FINE_A10 FINE_A11 FINE_A12 FINE_A13 FINE_A14 FINE_A15
+ FINE_A16 FINE_A17 FINE_A18 FINE_A19
+ TRIM_M0 TRIM_M1 ab VDD VSS delay_copy
Xcopy_b ab
+ SEL_B0 SEL_B1 SEL_B2 SEL_B3 SEL_B4 SEL_B5 SEL_B6 SEL_B7 SEL_B8 SEL_B9 SEL_B10 SEL_B11
+ SEL_B12 SEL_B13 SEL_B14 SEL_B15 FINE_B0 FINE_B1 FINE_B2 FINE_B3 FINE_B4 FINE_B5
+ FINE_B6 FINE_B7 FINE_B8 FINE_B9 FINE_B10 FINE_B11 FINE_B12 FINE_B13 FINE_B14 FINE_B15
+ FINE_B16 FINE_B17 FINE_B18 FINE_B19
+ TRIM_M0 TRIM_M1 mo VDD VSS delay_copy

* Copies B and S carry bbpd's MO pin and out_buf's equal input, so copy A
* carries a copy of that pin too and the three copies see the same load.
XABP  ab_pin_n   ab     VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  $ copy of bbpd XMI1P
XABN  ab_pin_n   ab     VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u      $ copy of bbpd XMI1N

* ----------------------------------------------------------------------------
* Slave copy S
* ----------------------------------------------------------------------------
* Copy S inverts and out_buf inverts again, so DQS_DLY follows DQS.
Xcopy_s dqs_in
+ SEL_S0 SEL_S1 SEL_S2 SEL_S3 SEL_S4 SEL_S5 SEL_S6 SEL_S7 SEL_S8 SEL_S9 SEL_S10 SEL_S11
+ SEL_S12 SEL_S13 SEL_S14 SEL_S15 FINE_S0 FINE_S1 FINE_S2 FINE_S3 FINE_S4 FINE_S5
+ FINE_S6 FINE_S7 FINE_S8 FINE_S9 FINE_S10 FINE_S11 FINE_S12 FINE_S13 FINE_S14 FINE_S15
+ FINE_S16 FINE_S17 FINE_S18 FINE_S19
+ TRIM_S0 TRIM_S1 dqs_delayed VDD VSS delay_copy

* ----------------------------------------------------------------------------
* Dummy entry buses
* ----------------------------------------------------------------------------
Xload_mo  mo          VDD VSS bus_load
Xload_s   dqs_delayed VDD VSS bus_load
Xload_ckb ckb         VDD VSS bus_load

* ----------------------------------------------------------------------------
* Detector, divider, output buffer
* ----------------------------------------------------------------------------
Xbbpd    mo ckb ckb_early PD_LATE VDD VSS bbpd
Xdiv8    ck_early RST_N CLK_UPD VDD VSS div8
Xout_buf dqs_delayed DQS_DLY VDD VSS out_buf

.ends dll_analog
