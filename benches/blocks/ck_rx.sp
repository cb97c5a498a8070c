* ck_rx block bench: rx_ck, rx_ckb and rx_dqs into their loads at 533 MHz
* ----------------------------------------------------------------------------
* ck_rx.sp    receiver delay, CK to CK# skew, current, enable
* ----------------------------------------------------------------------------
.include sg13g2_stdcell.spice

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* Each receiver has its own supply so that its current can be read alone.
VCK   vdd_ck   0 {vdd}
VCKB  vdd_ckb  0 {vdd}
VDQS  vdd_dqs  0 {vdd}
VLOAD vdd_load 0 {vdd}
VSS   vss      0 0
VMID  mid      0 {vdd/2}

* ----------------------------------------------------------------------------
* Clock and strobe sources, 75 ohm each side
* ----------------------------------------------------------------------------
VCKP  ck_src_p  0 pulse(0.3 0.9 0.5n 100p 100p 838p 1876p)
VCKN  ck_src_n  0 pulse(0.9 0.3 0.5n 100p 100p 838p 1876p)
XRCKP ck_src_p  ck_p  vss rppd w=2.7u l=0.5u
XRCKN ck_src_n  ck_n  vss rppd w=2.7u l=0.5u

* The strobe idles at the termination level, is driven low for a one-cycle
* preamble and then toggles from 6.128 ns, in phase with CK.
VDQP  dqs_src_p dqs_idle_p pulse(0  0.6 6.128n 100p 100p 838p 1876p)
VDQIP dqs_idle_p 0 pwl(0 0.6 3.5n 0.6 3.6n 0.3)
VDQN  dqs_src_n dqs_idle_n pulse(0 -0.6 6.128n 100p 100p 838p 1876p)
VDQIN dqs_idle_n 0 pwl(0 0.6 3.5n 0.6 3.6n 0.9)
XRDQP dqs_src_p dqs_p vss rppd w=2.7u l=0.5u
XRDQN dqs_src_n dqs_n vss rppd w=2.7u l=0.5u

* dqs_en opens in the preamble, one cycle before the first strobe edge
VGATE gate_src 0 pwl(0 0 4.25n 0 4.35n {vdd})
XGATE dqs_en gate_src vdd_load vss sg13g2_buf_1

* ----------------------------------------------------------------------------
* Receivers and their next stages
* ----------------------------------------------------------------------------
* As in the analog top: div8 on EARLY of rx_ck, bbpd on rx_ckb, and an inv_1
* dummy on EARLY of rx_dqs. MO is held low, so bbpd decides late every cycle.
XCK   ck_p  ck_n  vdd_ck  ck  early_ck  vdd_ck  vss ck_rx replica_fingers=1 replica_width=1 replica_length=0.13u pair_width=1 restore_width=1
XCKB  ck_n  ck_p  vdd_ckb ckb early_ckb vdd_ckb vss ck_rx replica_fingers=1 replica_width=1 replica_length=0.13u pair_width=1 restore_width=1
XDQS  dqs_p dqs_n dqs_en  dqs early_dqs vdd_dqs vss ck_rx

XDIV  early_ck  vdd_load clk_upd vdd_load vss div8
XPD   vss ckb   early_ckb pd_late vdd_load vss bbpd
XDUM  early_dqs_n early_dqs vdd_load vss sg13g2_inv_1

* ----------------------------------------------------------------------------
* Entry-bus loads
* ----------------------------------------------------------------------------
XBUSA ck   vdd_load vss bus_load
XBUSB ckb  vdd_load vss bus_load
XBUSQ dqs  vdd_load vss bus_load

.option method=trap
.tran 1p 13.8n 0 5p

.control
set num_threads=1
run

* ----------------------------------------------------------------------------
* Edges of the fourth cycle
* ----------------------------------------------------------------------------
meas tran t_in_rise  when v(ck_p)=v(ck_n) rise=4
meas tran t_in_fall  when v(ck_p)=v(ck_n) fall=4
meas tran t_ck_rise  when v(ck)=v(mid)    rise=4
meas tran t_ck_fall  when v(ck)=v(mid)    fall=4
meas tran t_ckb_rise when v(ckb)=v(mid)   rise=4
meas tran t_ck_20    when v(ck)=0.2*v(vdd_ck) rise=4
meas tran t_ck_80    when v(ck)=0.8*v(vdd_ck) rise=4

* ----------------------------------------------------------------------------
* Currents and the closed gate
* ----------------------------------------------------------------------------
meas tran i_ck   avg i(VCK)  from=6.128n to=13.632n
meas tran i_ckb  avg i(VCKB) from=6.128n to=13.632n
meas tran v_foot      max v(xck.nsw) from=6.128n to=13.632n
meas tran i_off       avg i(VDQS) from=1n to=3.4n
meas tran v_off       max v(dqs)  from=1n to=4.3n
meas tran t_dqsin_1   when v(dqs_p)=v(dqs_n) rise=1 td=5n
meas tran t_dqsin_3   when v(dqs_p)=v(dqs_n) rise=3 td=5n
meas tran t_dqs_1     when v(dqs)=v(mid) rise=1
meas tran t_dqs_3     when v(dqs)=v(mid) rise=3

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
let delay_rise_ps  = (t_ck_rise - t_in_rise)*1e12
let delay_fall_ps  = (t_ck_fall - t_in_fall)*1e12
let skew_ps        = ((t_ckb_rise - t_in_fall) - (t_ck_rise - t_in_rise))*1e12
let slew_ps        = (t_ck_80 - t_ck_20)*1e12
let current_ua     = -i_ck*1e6
let current_ckb_ua = -i_ckb*1e6
let off_current_ua = -i_off*1e6
let off_out_mv     = v_off*1e3
let foot_drop_mv   = v_foot*1e3
let wake_error_ps  = ((t_dqs_1 - t_dqsin_1) - (t_dqs_3 - t_dqsin_3))*1e12
echo delay_rise_ps  = $&delay_rise_ps
echo delay_fall_ps  = $&delay_fall_ps
echo skew_ps        = $&skew_ps
echo slew_ps        = $&slew_ps
echo current_ua     = $&current_ua
echo current_ckb_ua = $&current_ckb_ua
echo off_current_ua = $&off_current_ua
echo off_out_mv     = $&off_out_mv
echo foot_drop_mv   = $&foot_drop_mv
echo wake_error_ps  = $&wake_error_ps

* CPU of this run
shell sh "$ROOT/benches/blocks/cpu_minutes.sh"
.endc

.end
