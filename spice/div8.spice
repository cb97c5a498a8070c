* ----------------------------------------------------------------------------
* div8.spice    CK divided by eight for clk_upd
* ----------------------------------------------------------------------------

.subckt div8 CK RST_N OUT VDD VSS

* ----------------------------------------------------------------------------
* Clock inverter
* ----------------------------------------------------------------------------
* CK is driven from EARLY of rx_ck, which falls as CK rises. The inv_1 gives
* every EARLY node the same load as bbpd's clock branch, and its output
* clocks the flops on the rising edge of CK.
XCI   ck_d   CK     VDD    VSS  sg13g2_inv_1                             $ same input load as bbpd's clock branch
CWCK  ck_d   VSS    {2f*wire}

* ----------------------------------------------------------------------------
* Johnson counter
* ----------------------------------------------------------------------------
* Four flops on one clock put clk_upd a single clock-to-Q after CK, half a
* cycle from the pd_late edges, which move on CK#. A ripple divider would draw
* less but would spend two more clock-to-Q delays of that margin. Reset gives
* 0000, a state of the count.
XF0   q0     q0_n   ck_d   q3_n   RST_N  VDD    VSS  sg13g2_dfrbp_1      $ smallest kit flop with reset
XF1   q1     q1_n   ck_d   q0     RST_N  VDD    VSS  sg13g2_dfrbp_1      $ as XF0
XF2   q2     q2_n   ck_d   q1     RST_N  VDD    VSS  sg13g2_dfrbp_1      $ as XF0
XF3   q3     q3_n   ck_d   q2     RST_N  VDD    VSS  sg13g2_dfrbp_1      $ as XF0

* ----------------------------------------------------------------------------
* Output
* ----------------------------------------------------------------------------
XOB   OUT    q3     VDD    VSS  sg13g2_buf_2                             $ drives a clock-tree root buffer (div8 bench)

.ends div8
