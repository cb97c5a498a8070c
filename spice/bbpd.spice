* ----------------------------------------------------------------------------
* bbpd.spice    bang-bang detector of MO against CK#
* ----------------------------------------------------------------------------

.subckt bbpd MO CKB CKS OUT VDD VSS

* ----------------------------------------------------------------------------
* Input sharpeners
* ----------------------------------------------------------------------------
* MO leaves a fine line with a slower edge than CK# leaves rx_ckb (49 against
* 36 ps from 20 to 80 % at tt). Fed straight to the comparator, which weighs
* the top of the swing, such edges cost 7 to 8 ps of offset (bbpd bench, tt).
* Each input passes two equal inverters first, so the comparator sees two
* edges of one shape, timed where each input crosses the first stage's trip
* point.
XCI1P ckb_n  CKB    VDD    VDD  sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u     $ trip 0.51 V at tt, so the slower MO edge is taken lower
XCI1N ckb_n  CKB    VSS    VSS  sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u      $ pin near out_buf input (out_buf bench)
XMI1P mo_n   MO     VDD    VDD  sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u     $ matches XCI1P
XMI1N mo_n   MO     VSS    VSS  sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u      $ matches XCI1N
XCI2P ckb_d  ckb_n  VDD    VDD  sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u   $ light load keeps the first stage fast past its trip
XCI2N ckb_d  ckb_n  VSS    VSS  sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u   $ drives XI2 alone
XMI2P mo_d   mo_n   VDD    VDD  sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u   $ matches XCI2P
XMI2N mo_d   mo_n   VSS    VSS  sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u   $ matches XCI2N

* ----------------------------------------------------------------------------
* Comparator clock branch
* ----------------------------------------------------------------------------
* CKS is rx_ckb's EARLY. The branch is rx_ckb's output stage at one eighth of
* its width and two eighths of its load, so clk rises one output-stage delay
* after CK#, about when the sharpened edges cross mid-swing, at every corner.
XBRP  clk    CKS    VDD    VDD  sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u     $ XP6 of ck_rx / 8, input as an inv_1
XBRN  clk    CKS    VSS    VSS  sg13_lv_nmos w=0.35u l=0.13u ng=1 as=0.119p ad=0.119p ps=1.38u pd=1.38u   $ XN6 of ck_rx / 8
CWCK  clk    VSS    {1f*wire}

* ----------------------------------------------------------------------------
* StrongARM comparator
* ----------------------------------------------------------------------------
XT    tail   clk    VSS    VSS  sg13_lv_nmos w=6u l=0.13u ng=2 as=1.26p ad=1.26p ps=7.36u pd=7.36u      $ clk near 20 fF with XR1-4, XCK1, XF2 (gmid tables, cgg)
XI1   p1     mo_d   tail   VSS  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u      $ gm/id 10 at mid-swing (gmid_nmos_tt.csv)
XI2   p2     ckb_d  tail   VSS  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u      $ matches XI1
XN1   o1     o2     p1     VSS  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u      $ half XI1, fast regeneration
XN2   o2     o1     p2     VSS  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u      $ matches XN1
XP1   o1     o2     VDD    VDD  sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u    $ 1.5x XN1 for a mid-rail latch trip
XP2   o2     o1     VDD    VDD  sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u    $ matches XP1
XR1   o1     clk    VDD    VDD  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u      $ restores o1 in the CK# low phase
XR2   o2     clk    VDD    VDD  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u      $ matches XR1
XR3   p1     clk    VDD    VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ clears p1 memory between decisions
XR4   p2     clk    VDD    VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ matches XR3
CWO1  o1     VSS    {0.5f*wire}
CWO2  o2     VSS    {0.5f*wire}

* ----------------------------------------------------------------------------
* SR latch
* ----------------------------------------------------------------------------
* The comparator outputs drive equal inverters. A latch gate loaded directly
* presents a pin load that depends on the stored decision, and that favoured a
* repeat of the last decision by about 2 ps (bbpd bench, tt). s1 rises when MO
* is ahead of CK#, s2 when it is behind.
XSI1  s1     o1     VDD    VSS  sg13g2_inv_1                             $ smallest kit inverter, state-free load on o1
XSI2  s2     o2     VDD    VSS  sg13g2_inv_1                             $ as XSI1
XSL   late   s1     early  VDD  VSS  sg13g2_nor2_1                       $ smallest kit NOR2
XSE   early  s2     late   VDD  VSS  sg13g2_nor2_1                       $ as XSL

* ----------------------------------------------------------------------------
* Retiming
* ----------------------------------------------------------------------------
* The first flop takes the latch on the falling edge of CK#, half a cycle after
* the decision, so it never races the comparator. The second moves pd_late to
* the rising edge of CK#, half a cycle away from the clk_upd edges. Both run
* from the branch, which keeps their clock pins off MO and CKB.
XCK1  clk_n  clk    VDD    VSS  sg13g2_inv_1                             $ smallest kit inverter
XF1   held   held_n clk_n  late   VDD    VDD  VSS  sg13g2_dfrbp_1        $ smallest kit flop with reset
XF2   OUT    out_n  clk    held   VDD    VDD  VSS  sg13g2_dfrbp_1        $ as XF1

.ends bbpd
