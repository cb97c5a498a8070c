* ----------------------------------------------------------------------------
* ck_rx.spice    differential clock receiver with enable
* ----------------------------------------------------------------------------

.subckt ck_rx INP INN EN OUT EARLY VDD VSS replica_fingers=1 replica_width=1.5 replica_length=0.39u pair_width=0.75 restore_width=0.5

* The defaults are rx_dqs. rx_ck and rx_ckb never sleep and keep the sizes
* that the CK to CK# skew and the master path were closed with, so their
* instances pass replica_fingers=1 replica_width=1 replica_length=0.13u
* pair_width=1 restore_width=1.

* ----------------------------------------------------------------------------
* Amp hold
* ----------------------------------------------------------------------------
* EN low holds amp high and x low, so the enable gate opens on a clean low in
* the preamble, where the pair leaves amp high anyway. XPHB is held off and
* only loads ampb as XPH loads amp. Switched by EN, it fought XN1 through the
* preamble, and its release kicked the bias (design notes, section 1.25).
XPH   amp    EN     VDD    VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ holds x low while disabled
XPHB  ampb   VDD    VDD    VDD  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ off, equal load on ampb

* ----------------------------------------------------------------------------
* Bias replica
* ----------------------------------------------------------------------------
* The replica sees INP and INN on equal halves, so bias stays at the common-mode
* trip point through an edge. A Bazes bias taken from one branch swung from
* 0.36 V to 0.8 V each edge and added about 50 ps (ck_rx bench, tt).
*
* In a read one half of the replica conducts from rpt to rnt, so with three
* tail fingers the replica drew 76 of rx_dqs's 194 uA at tt, and it gave
* about 90 % of the noise at the rising strobe edge through bias (jitter
* bench, ss). rx_dqs therefore takes one tail finger and long replica
* inputs. Its replica draws 41 uA in a read (ck_rx bench, tt).
XRS   rsw    VDD    VSS    VSS  sg13_lv_nmos w={6u*replica_fingers} l=0.13u ng={2*replica_fingers} as={1.26p*replica_fingers} ad={1.26p*replica_fingers} ps={7.36u*replica_fingers} pd={7.36u*replica_fingers}    $ 1/8 of the full XNS a finger, always on
XRPT  rpt    bias   VDD    VDD  sg13_lv_pmos w={6u*replica_fingers} l=0.13u ng={2*replica_fingers} as={1.26p*replica_fingers} ad={1.26p*replica_fingers} ps={7.36u*replica_fingers} pd={7.36u*replica_fingers}    $ one finger on every receiver
XRNT  rnt    bias   rsw    VSS  sg13_lv_nmos w={3u*replica_fingers} l=0.13u ng={replica_fingers} as={1.02p*replica_fingers} ad={1.02p*replica_fingers} ps={6.68u*replica_fingers} pd={6.68u*replica_fingers}    $ 1/8 of the full XNT a finger
XRP1  bias   INP    rpt    VDD  sg13_lv_pmos w={1.5u*replica_width} l={replica_length} ng=1 as={0.51p*replica_width} ad={0.51p*replica_width} ps={3.68u*replica_width} pd={3.68u*replica_width}    $ eighth of the full XP2; 2.25 by 0.39 um on rx_dqs (design notes, section 1.23)
XRP2  bias   INN    rpt    VDD  sg13_lv_pmos w={1.5u*replica_width} l={replica_length} ng=1 as={0.51p*replica_width} ad={0.51p*replica_width} ps={3.68u*replica_width} pd={3.68u*replica_width}    $ matches XRP1
XRN1  bias   INP    rnt    VSS  sg13_lv_nmos w={0.75u*replica_width} l={replica_length} ng=1 as={0.255p*replica_width} ad={0.255p*replica_width} ps={2.18u*replica_width} pd={2.18u*replica_width} $ half of XRP1, as in the pair
XRN2  bias   INN    rnt    VSS  sg13_lv_nmos w={0.75u*replica_width} l={replica_length} ng=1 as={0.255p*replica_width} ad={0.255p*replica_width} ps={2.18u*replica_width} pd={2.18u*replica_width} $ matches XRN1

* ----------------------------------------------------------------------------
* Complementary input pair
* ----------------------------------------------------------------------------
* rx_dqs takes 0.75 of every width here (pair_width) to hold a lane's power.
* At 0.60 the jitter rose from 1.79 to 2.24 ps at ss.
*
* The tails are doubled because at ss_cold they sit near threshold and do not
* refill ptail and ntail within half a period, so the first edge after any
* gap started from the rails and came 9 ps late even with an ideal bias.
*
* The pair and the replica run whatever EN does, and XNS and XNS_2 stay on.
* Switched by EN, the tails and the bias took 1.4 to 1.7 ns to settle at
* ss_cold, so a gate opened inside a one-period preamble let the first strobe
* edge out late (design notes, section 1.25). The foot keeps the drop the
* tails were sized with.
XNS   nsw    VDD    VSS    VSS  sg13_lv_nmos w={24u*pair_width} l=0.13u ng=4 as={5.04p*pair_width} ad={5.04p*pair_width} ps={27.2u*pair_width} pd={27.2u*pair_width}     $ with XNS_2, 2x XNT, drops under 6 mV (ck_rx bench, tt)
XNS_2 nsw    VDD    VSS    VSS  sg13_lv_nmos w={24u*pair_width} l=0.13u ng=4 as={5.04p*pair_width} ad={5.04p*pair_width} ps={27.2u*pair_width} pd={27.2u*pair_width}     $ matches XNS
XPT   ptail  bias   VDD    VDD  sg13_lv_pmos w={24u*pair_width} l=0.13u ng=4 as={5.04p*pair_width} ad={5.04p*pair_width} ps={27.2u*pair_width} pd={27.2u*pair_width}     $ with XPT_2, 2x XNT, pmos id/um 0.7x nmos (gmid_pmos_tt.csv)
XPT_2 ptail  bias   VDD    VDD  sg13_lv_pmos w={24u*pair_width} l=0.13u ng=4 as={5.04p*pair_width} ad={5.04p*pair_width} ps={27.2u*pair_width} pd={27.2u*pair_width}     $ first edge 9.3 to 0.1 ps with a fixed bias (ck_rx bench, ss_cold)
XNT   ntail  bias   nsw    VSS  sg13_lv_nmos w={12u*pair_width} l=0.13u ng=4 as={2.52p*pair_width} ad={2.52p*pair_width} ps={14u*pair_width} pd={14u*pair_width}         $ with XNT_2, 4x XN2
XNT_2 ntail  bias   nsw    VSS  sg13_lv_nmos w={12u*pair_width} l=0.13u ng=4 as={2.52p*pair_width} ad={2.52p*pair_width} ps={14u*pair_width} pd={14u*pair_width}         $ matches XPT_2
XP1   ampb   INN    ptail  VDD  sg13_lv_pmos w={12u*pair_width} l=0.13u ng=4 as={2.52p*pair_width} ad={2.52p*pair_width} ps={14u*pair_width} pd={14u*pair_width}         $ 2x XN1 for a 0.6 V trip point
XN1   ampb   INN    ntail  VSS  sg13_lv_nmos w={6u*pair_width} l=0.13u ng=2 as={1.26p*pair_width} ad={1.26p*pair_width} ps={7.36u*pair_width} pd={7.36u*pair_width}      $ rx_dqs rise delay 175 ps at full width, 200 ps at 0.75 (ck_rx bench, tt)
XP2   amp    INP    ptail  VDD  sg13_lv_pmos w={12u*pair_width} l=0.13u ng=4 as={2.52p*pair_width} ad={2.52p*pair_width} ps={14u*pair_width} pd={14u*pair_width}         $ matches XP1
XN2   amp    INP    ntail  VSS  sg13_lv_nmos w={6u*pair_width} l=0.13u ng=2 as={1.26p*pair_width} ad={1.26p*pair_width} ps={7.36u*pair_width} pd={7.36u*pair_width}      $ matches XN1

* ----------------------------------------------------------------------------
* Restoring inverters
* ----------------------------------------------------------------------------
* rx_dqs takes half of these widths (restore_width). The lighter amp and
* ampb take less tail current and switch faster, which saves lane power and
* lowers the strobe's jitter (design notes, section 1.23).
XP3   x      amp    VDD    VDD  sg13_lv_pmos w={3u*restore_width} l=0.13u ng=1 as={1.02p*restore_width} ad={1.02p*restore_width} ps={6u*restore_width+0.68u} pd={6u*restore_width+0.68u}    $ 1.5x nmos, trip near 0.6 V
XN3   x      amp    VSS    VSS  sg13_lv_nmos w={2u*restore_width} l=0.13u ng=1 as={0.68p*restore_width} ad={0.68p*restore_width} ps={4u*restore_width+0.68u} pd={4u*restore_width+0.68u}    $ fanout 3 into the gate, 6 on rx_dqs
XPXB  xb     ampb   VDD    VDD  sg13_lv_pmos w={3u*restore_width} l=0.13u ng=1 as={1.02p*restore_width} ad={1.02p*restore_width} ps={6u*restore_width+0.68u} pd={6u*restore_width+0.68u}    $ dummy, equal load on ampb
XNXB  xb     ampb   VSS    VSS  sg13_lv_nmos w={2u*restore_width} l=0.13u ng=1 as={0.68p*restore_width} ad={0.68p*restore_width} ps={4u*restore_width+0.68u} pd={4u*restore_width+0.68u}    $ dummy, equal load on ampb

* ----------------------------------------------------------------------------
* Enable gate
* ----------------------------------------------------------------------------
XP4   EARLY  x      VDD    VDD  sg13_lv_pmos w=5u l=0.13u ng=2 as=1.05p ad=1.05p ps=6.26u pd=6.26u      $ as XP1 of fine_line, the driver of the copy output pair
XP5   EARLY  EN     VDD    VDD  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u      $ holds EARLY high, OUT low
XN4   EARLY  x      nst    VSS  sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u      $ 2x stack near XN1 of fine_line (1.34 um)
XN5   nst    EN     VSS    VSS  sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u      $ equal to XN4

* ----------------------------------------------------------------------------
* Output stage
* ----------------------------------------------------------------------------
XP6   OUT    EARLY  VDD    VDD  sg13_lv_pmos w=12u l=0.13u ng=8 as=2.51p ad=2.51p ps=16.8u pd=16.8u     $ as XP2 of fine_line, so every copy input sees the same driver
XN6   OUT    EARLY  VSS    VSS  sg13_lv_nmos w=3.9u l=0.13u ng=4 as=0.887p ad=0.887p ps=6.7u pd=6.7u     $ as XN2 of fine_line, entry bus 16 x 3.75 fF (cell_pins_tt.csv) plus wire

.ends ck_rx
