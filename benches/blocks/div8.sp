* div8 block bench: rx_ck EARLY into div8 at 533 MHz
* ----------------------------------------------------------------------------
* div8.sp    division ratio, duty, CK to clk_upd, current, reset
* ----------------------------------------------------------------------------
.include sg13g2_stdcell.spice

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
VDIV  vdd_div  0 {vdd}
VRX   vdd_rx   0 {vdd}
VSS   vss      0 0
VMID  mid      0 {vdd/2}

* ----------------------------------------------------------------------------
* CK through rx_ck, reset released at 3 ns
* ----------------------------------------------------------------------------
VCKP  ck_src_p 0 pulse(0.3 0.9 0.5n 100p 100p 838p 1876p)
VCKN  ck_src_n 0 pulse(0.9 0.3 0.5n 100p 100p 838p 1876p)
XRCKP ck_src_p ck_p vss rppd w=2.7u l=0.5u
XRCKN ck_src_n ck_n vss rppd w=2.7u l=0.5u
XRX   ck_p ck_n vdd_rx ck early_ck vdd_rx vss ck_rx replica_fingers=1 replica_width=1 replica_length=0.13u pair_width=1 restore_width=1

VRST  rst_src  0 pwl(0 0 3.0n 0 3.1n {vdd})
XRST  rst_n    rst_src vdd_rx vss sg13g2_buf_1

XDUT  early_ck rst_n clk_upd vdd_div vss div8

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
* Copy A entry bus on CK, a clock-tree root buffer and its wire on clk_upd
XBA0  na0  ck vss vdd_rx vss sg13g2_nand2_1
XBA1  na1  ck vss vdd_rx vss sg13g2_nand2_1
XBA2  na2  ck vss vdd_rx vss sg13g2_nand2_1
XBA3  na3  ck vss vdd_rx vss sg13g2_nand2_1
XBA4  na4  ck vss vdd_rx vss sg13g2_nand2_1
XBA5  na5  ck vss vdd_rx vss sg13g2_nand2_1
XBA6  na6  ck vss vdd_rx vss sg13g2_nand2_1
XBA7  na7  ck vss vdd_rx vss sg13g2_nand2_1
XBA8  na8  ck vss vdd_rx vss sg13g2_nand2_1
XBA9  na9  ck vss vdd_rx vss sg13g2_nand2_1
XBA10 na10 ck vss vdd_rx vss sg13g2_nand2_1
XBA11 na11 ck vss vdd_rx vss sg13g2_nand2_1
XBA12 na12 ck vss vdd_rx vss sg13g2_nand2_1
XBA13 na13 ck vss vdd_rx vss sg13g2_nand2_1
XBA14 na14 ck vss vdd_rx vss sg13g2_nand2_1
XBA15 na15 ck vss vdd_rx vss sg13g2_nand2_1
CWA   ck   vss {12f*wire}

XROOT tree clk_upd vdd_rx vss sg13g2_buf_8
CWU   clk_upd vss {10f*wire}

.option method=trap
.tran 1p 27n 0 5p

.control
set num_threads=1
run

* ----------------------------------------------------------------------------
* Edges
* ----------------------------------------------------------------------------
meas tran v_reset  max v(clk_upd) from=0.5n to=3.0n
meas tran t_up_1   when v(clk_upd)=v(mid) rise=1
meas tran t_up_2   when v(clk_upd)=v(mid) rise=2
meas tran t_dn_1   when v(clk_upd)=v(mid) fall=1
meas tran t_ck_1   when v(ck)=v(mid) rise=1 td=3.1n
meas tran t_ck_up  when v(ck)=v(mid) rise=1 td=t_up_2-800p

* ----------------------------------------------------------------------------
* Current and CK pin charge
* ----------------------------------------------------------------------------
meas tran i_div    avg i(VDIV) from=t_up_1 to=t_up_2
meas tran v_sup    avg v(vdd_div) from=4n to=5n

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
let ratio          = (t_up_2 - t_up_1)/1.876e-9
let duty_pct       = (t_dn_1 - t_up_1)/(t_up_2 - t_up_1)*100
let ck_to_out_ps   = (t_up_2 - t_ck_up)*1e12
let first_edge_ck  = floor((t_up_1 - t_ck_1)/1.876e-9) + 1
let current_ua     = -i_div*1e6
let reset_out_mv   = v_reset*1e3
echo ratio         = $&ratio
echo duty_pct      = $&duty_pct
echo ck_to_out_ps  = $&ck_to_out_ps
echo first_edge_ck = $&first_edge_ck
echo current_ua    = $&current_ua
echo reset_out_mv  = $&reset_out_mv

* CPU of this run
shell sh "$ROOT/benches/blocks/cpu_minutes.sh"
.endc

.end
