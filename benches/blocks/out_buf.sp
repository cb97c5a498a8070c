* out_buf block bench: copy output pair into out_buf and 200 fF at 533 MHz
* ----------------------------------------------------------------------------
* out_buf.sp    buffer delay, edges, current and input load
* ----------------------------------------------------------------------------
.include sg13g2_stdcell.spice

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
VBUF  vdd_buf  0 {vdd}
VDRV  vdd_drv  0 {vdd}
VSS   vss      0 0
VMID  mid      0 {vdd/2}

* ----------------------------------------------------------------------------
* Drivers
* ----------------------------------------------------------------------------
* Two copies of the output pair that ends every delay copy: one drives out_buf
* as copy S does, the other drives the MO pin of a bbpd as copy B does. The
* zero-volt sources read the charge taken by each pin.
VSRC  src      0 pulse(0 {vdd} 0.5n 100p 100p 838p 1876p)
XRSA  src      in_a vss rppd w=2.7u l=0.5u
XRSB  src      in_b vss rppd w=2.7u l=0.5u

XPA1  mid_a    in_a   vdd_drv vdd_drv sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XNA1  mid_a    in_a   vss     vss     sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XPA2  drv_a    mid_a  vdd_drv vdd_drv sg13_lv_pmos w=9u l=0.13u ng=4 as=1.89p ad=1.89p ps=10.7u pd=10.7u
XNA2  drv_a    mid_a  vss     vss     sg13_lv_nmos w=6u l=0.13u ng=4 as=1.26p ad=1.26p ps=7.36u pd=7.36u
XPB1  mid_b    in_b   vdd_drv vdd_drv sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XNB1  mid_b    in_b   vss     vss     sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XPB2  drv_b    mid_b  vdd_drv vdd_drv sg13_lv_pmos w=9u l=0.13u ng=4 as=1.89p ad=1.89p ps=10.7u pd=10.7u
XNB2  drv_b    mid_b  vss     vss     sg13_lv_nmos w=6u l=0.13u ng=4 as=1.26p ad=1.26p ps=7.36u pd=7.36u

VPINA drv_a    buf_in 0
VPINB drv_b    mo     0

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
XDUT  buf_in   dqs_dly vdd_buf vss out_buf
XCL   dqs_dly  vss     cap_cmim w=11.5u l=11.5u

* bbpd held in precharge (CKS high, CK# low)
XPD   mo       vss     vdd_drv pd_late vdd_drv vss bbpd

.option method=trap
.tran 1p 8.5n 0 5p

.control
set num_threads=1
run

* ----------------------------------------------------------------------------
* Edges of the third cycle
* ----------------------------------------------------------------------------
meas tran t_in_rise   when v(buf_in)=v(mid)  rise=3
meas tran t_in_fall   when v(buf_in)=v(mid)  fall=3
meas tran t_out_fall  when v(dqs_dly)=v(mid) fall=3
meas tran t_out_rise  when v(dqs_dly)=v(mid) rise=3
meas tran t_r20       when v(dqs_dly)=0.2*v(vdd_buf) rise=3
meas tran t_r80       when v(dqs_dly)=0.8*v(vdd_buf) rise=3
meas tran t_f80       when v(dqs_dly)=0.8*v(vdd_buf) fall=3
meas tran t_f20       when v(dqs_dly)=0.2*v(vdd_buf) fall=3

* ----------------------------------------------------------------------------
* Current and pin charge over one rising input edge
* ----------------------------------------------------------------------------
meas tran i_buf   avg   i(VBUF)  from=4.252n to=8.004n
meas tran q_buf   integ i(VPINA) from=4.152n to=4.852n
meas tran q_mo    integ i(VPINB) from=4.152n to=4.852n
meas tran v_sup   avg   v(vdd_buf) from=4n to=5n

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
* out_buf inverts, so each delay is keyed by the input edge and ends on the
* opposite output edge, which the third input edge of its kind produces.
let delay_rise_ps = (t_out_fall - t_in_rise)*1e12
let delay_fall_ps = (t_out_rise - t_in_fall)*1e12
let slew_rise_ps  = (t_r80 - t_r20)*1e12
let slew_fall_ps  = (t_f20 - t_f80)*1e12
let current_ua    = -i_buf*1e6
let cin_ff        = q_buf/v_sup*1e15
let cin_mo_ff     = q_mo/v_sup*1e15
let cin_diff_ff   = cin_ff - cin_mo_ff
echo delay_rise_ps = $&delay_rise_ps
echo delay_fall_ps = $&delay_fall_ps
echo slew_rise_ps  = $&slew_rise_ps
echo slew_fall_ps  = $&slew_fall_ps
echo current_ua    = $&current_ua
echo cin_ff        = $&cin_ff
echo cin_mo_ff     = $&cin_mo_ff
echo cin_diff_ff   = $&cin_diff_ff

* CPU of this run
shell sh "$ROOT/benches/blocks/cpu_minutes.sh"
.endc

.end
