dll_ctrl d_cosim smoke deck
*-----------------------------------------------------------------------------
* cosim_smoke.sp    dll_ctrl in d_cosim, bridged to analog nodes
*-----------------------------------------------------------------------------
* Run from the repository root after make rtl: ngspice -b benches/cosim_smoke.sp

*-----------------------------------------------------------------------------
* Logic
*-----------------------------------------------------------------------------
* Vector ports map most significant bit first, ports in declared order.
adut [
+ d_clk_upd d_rst_n d_pd_late d_zero d_addr2 d_addr1 d_addr0 d_zero
+ d_zero d_zero d_zero d_zero d_wdata10 d_zero d_zero d_wdata7
+ d_zero d_wdata5 d_wdata4 d_wdata3 d_wdata2 d_zero d_wdata0 d_we
+ ] [
+ d_sel_a15 d_sel_a14 d_sel_a13 d_sel_a12 d_sel_a11 d_sel_a10 d_sel_a9 d_sel_a8
+ d_sel_a7 d_sel_a6 d_sel_a5 d_sel_a4 d_sel_a3 d_sel_a2 d_sel_a1 d_sel_a0
+ d_sel_b15 d_sel_b14 d_sel_b13 d_sel_b12 d_sel_b11 d_sel_b10 d_sel_b9 d_sel_b8
+ d_sel_b7 d_sel_b6 d_sel_b5 d_sel_b4 d_sel_b3 d_sel_b2 d_sel_b1 d_sel_b0
+ d_sel_s15 d_sel_s14 d_sel_s13 d_sel_s12 d_sel_s11 d_sel_s10 d_sel_s9 d_sel_s8
+ d_sel_s7 d_sel_s6 d_sel_s5 d_sel_s4 d_sel_s3 d_sel_s2 d_sel_s1 d_sel_s0
+ d_fine_a19 d_fine_a18 d_fine_a17 d_fine_a16 d_fine_a15 d_fine_a14 d_fine_a13 d_fine_a12
+ d_fine_a11 d_fine_a10 d_fine_a9 d_fine_a8 d_fine_a7 d_fine_a6 d_fine_a5 d_fine_a4
+ d_fine_a3 d_fine_a2 d_fine_a1 d_fine_a0 d_fine_b19 d_fine_b18 d_fine_b17 d_fine_b16
+ d_fine_b15 d_fine_b14 d_fine_b13 d_fine_b12 d_fine_b11 d_fine_b10 d_fine_b9 d_fine_b8
+ d_fine_b7 d_fine_b6 d_fine_b5 d_fine_b4 d_fine_b3 d_fine_b2 d_fine_b1 d_fine_b0
+ d_fine_s19 d_fine_s18 d_fine_s17 d_fine_s16 d_fine_s15 d_fine_s14 d_fine_s13 d_fine_s12
+ d_fine_s11 d_fine_s10 d_fine_s9 d_fine_s8 d_fine_s7 d_fine_s6 d_fine_s5 d_fine_s4
+ d_fine_s3 d_fine_s2 d_fine_s1 d_fine_s0 d_trim_m1 d_trim_m0 d_trim_s1 d_trim_s0
+ d_lock d_lol d_trim_fail d_rdata15 d_rdata14 d_rdata13 d_rdata12 d_rdata11
+ d_rdata10 d_rdata9 d_rdata8 d_rdata7 d_rdata6 d_rdata5 d_rdata4 d_rdata3
+ d_rdata2 d_rdata1 d_rdata0
+ ] dll_ctrl
* ngspice lowercases the deck, sim_args included, so the image is named
* relative to the run folder, where no capital of the clone's path reaches it.
.model dll_ctrl d_cosim simulation="ivlng" sim_args=["build/rtl/dll_ctrl.vvp"]
+ delay=200p queue_size=256

*-----------------------------------------------------------------------------
* Bridges
*-----------------------------------------------------------------------------
* The bridge edges replace the 1 ns XSPICE defaults with kit-like values.
ain [
+ clk_upd rst_n pd_late addr2 addr1 addr0 wdata10 wdata7
+ wdata5 wdata4 wdata3 wdata2 wdata0 we
+ ] [
+ d_clk_upd d_rst_n d_pd_late d_addr2 d_addr1 d_addr0 d_wdata10 d_wdata7
+ d_wdata5 d_wdata4 d_wdata3 d_wdata2 d_wdata0 d_we
+ ] to_logic
azero [vzero] [d_zero] to_logic
.model to_logic adc_bridge in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p

aout [
+ d_sel_a15 d_sel_a14 d_sel_a13 d_sel_a12 d_sel_a11 d_sel_a10 d_sel_a9 d_sel_a8
+ d_sel_a7 d_sel_a6 d_sel_a5 d_sel_a4 d_sel_a3 d_sel_a2 d_sel_a1 d_sel_a0
+ d_sel_s15 d_sel_s14 d_sel_s13 d_sel_s12 d_sel_s11 d_sel_s10 d_sel_s9 d_sel_s8
+ d_sel_s7 d_sel_s6 d_sel_s5 d_sel_s4 d_sel_s3 d_sel_s2 d_sel_s1 d_sel_s0
+ d_fine_a19 d_fine_a18 d_fine_a17 d_fine_a16 d_fine_a15 d_fine_a14 d_fine_a13 d_fine_a12
+ d_fine_a11 d_fine_a10 d_fine_a9 d_fine_a8 d_fine_a7 d_fine_a6 d_fine_a5 d_fine_a4
+ d_fine_a3 d_fine_a2 d_fine_a1 d_fine_a0 d_fine_s19 d_fine_s18 d_fine_s17 d_fine_s16
+ d_fine_s15 d_fine_s14 d_fine_s13 d_fine_s12 d_fine_s11 d_fine_s10 d_fine_s9 d_fine_s8
+ d_fine_s7 d_fine_s6 d_fine_s5 d_fine_s4 d_fine_s3 d_fine_s2 d_fine_s1 d_fine_s0
+ d_trim_m1 d_trim_m0
+ ] [
+ sel_a15 sel_a14 sel_a13 sel_a12 sel_a11 sel_a10 sel_a9 sel_a8
+ sel_a7 sel_a6 sel_a5 sel_a4 sel_a3 sel_a2 sel_a1 sel_a0
+ sel_s15 sel_s14 sel_s13 sel_s12 sel_s11 sel_s10 sel_s9 sel_s8
+ sel_s7 sel_s6 sel_s5 sel_s4 sel_s3 sel_s2 sel_s1 sel_s0
+ fine_a19 fine_a18 fine_a17 fine_a16 fine_a15 fine_a14 fine_a13 fine_a12
+ fine_a11 fine_a10 fine_a9 fine_a8 fine_a7 fine_a6 fine_a5 fine_a4
+ fine_a3 fine_a2 fine_a1 fine_a0 fine_s19 fine_s18 fine_s17 fine_s16
+ fine_s15 fine_s14 fine_s13 fine_s12 fine_s11 fine_s10 fine_s9 fine_s8
+ fine_s7 fine_s6 fine_s5 fine_s4 fine_s3 fine_s2 fine_s1 fine_s0
+ trim_m1 trim_m0
+ ] to_analog
.model to_analog dac_bridge out_low=0 out_high=1.2 t_rise=50p t_fall=50p

*-----------------------------------------------------------------------------
* Stimulus
*-----------------------------------------------------------------------------
* clk_upd at 533 MHz / 8. Writes: OVERRIDE = coarse 5, fine 11, trim 2 at
* the 75 ns edge, then CONTROL = skip acquisition and restart at 90 ns.
* pd_late alternates so the vote filter never finds a majority. It changes a
* quarter period after the rising edge, clear of the falling edge that samples it.
vclk     clk_upd 0 pulse(0 1.2 0 100p 100p 7.4n 15n)
vrst     rst_n   0 pwl(0 0 20n 0 20.1n 1.2)
vlate    pd_late 0 pulse(0 1.2 3.75n 100p 100p 14.9n 30n)
vzero    vzero   0 0
vwe      we      0 pwl(0 0 67.5n 0 67.6n 1.2 97.5n 1.2 97.6n 0)
vaddr2   addr2   0 pwl(0 0 67.5n 0 67.6n 1.2 82.5n 1.2 82.6n 0)
vaddr1   addr1   0 pwl(0 0 82.5n 0 82.6n 1.2 97.5n 1.2 97.6n 0)
vaddr0   addr0   0 pwl(0 0 82.5n 0 82.6n 1.2 97.5n 1.2 97.6n 0)
vdata0   wdata0  0 pwl(0 0 67.5n 0 67.6n 1.2 82.5n 1.2 82.6n 0)
vdata2   wdata2  0 pwl(0 0 67.5n 0 67.6n 1.2 82.5n 1.2 82.6n 0)
vdata3   wdata3  0 pwl(0 0 82.5n 0 82.6n 1.2 97.5n 1.2 97.6n 0)
vdata4   wdata4  0 pwl(0 0 67.5n 0 67.6n 1.2 97.5n 1.2 97.6n 0)
vdata5   wdata5  0 pwl(0 0 67.5n 0 67.6n 1.2 82.5n 1.2 82.6n 0)
vdata7   wdata7  0 pwl(0 0 67.5n 0 67.6n 1.2 82.5n 1.2 82.6n 0)
vdata10  wdata10 0 pwl(0 0 67.5n 0 67.6n 1.2 82.5n 1.2 82.6n 0)

.option method=trap
.control
set num_threads=1
tran 1p 200n 0 5p

*-----------------------------------------------------------------------------
* Checks
*-----------------------------------------------------------------------------
* Every result starts at -1 because a failed meas leaves no new value.
let failures = 0
let clock = -1
let select = -1
let rise = -1
let fall = -1
meas tran clock  when v(clk_upd)=0.6 rise=1 td=119n
meas tran select when v(sel_a5)=0.6 rise=1
meas tran rise   trig v(sel_a5) val=0.12 rise=1 targ v(sel_a5) val=1.08 rise=1
meas tran fall   trig v(sel_a0) val=1.08 fall=1 td=85n targ v(sel_a0) val=0.12 fall=1 td=85n
let clock_to_select = select - clock
print clock_to_select rise fall

if clock < 0 or select < 0 or rise < 0 or fall < 0
  echo FAIL a measurement found nothing
  let failures = failures + 1
end
if clock_to_select < 150p or clock_to_select > 300p
  echo FAIL clk_upd to sel_a5 outside 150 to 300 ps
  let failures = failures + 1
end
if rise < 30p or rise > 60p or fall < 30p or fall > 60p
  echo FAIL 10-90 edge outside 30 to 60 ps
  let failures = failures + 1
end

* Levels before and after the restart, reset code then override code
foreach name before_a0 before_a5 after_a0 after_a4 after_a5 after_a6 after_f0 after_f10 after_f11 after_f19 after_t0 after_t1 after_s5 after_fs10
  let $name = -1
end
meas tran before_a0  find v(sel_a0)   at=80n
meas tran before_a5  find v(sel_a5)   at=80n
meas tran after_a0   find v(sel_a0)   at=150n
meas tran after_a4   find v(sel_a4)   at=150n
meas tran after_a5   find v(sel_a5)   at=150n
meas tran after_a6   find v(sel_a6)   at=150n
meas tran after_f0   find v(fine_a0)  at=150n
meas tran after_f10  find v(fine_a10) at=150n
meas tran after_f11  find v(fine_a11) at=150n
meas tran after_f19  find v(fine_a19) at=150n
meas tran after_t0   find v(trim_m0)  at=150n
meas tran after_t1   find v(trim_m1)  at=150n
meas tran after_s5   find v(sel_s5)   at=150n
meas tran after_fs10 find v(fine_s10) at=150n
foreach name before_a0 after_a5 after_f0 after_f10 after_t1 after_s5 after_fs10
  if abs($name - 1.2) > 0.1
    echo FAIL $name should be high
    let failures = failures + 1
  end
end
foreach name before_a5 after_a0 after_a4 after_a6 after_f11 after_f19 after_t0
  if abs($name) > 0.1
    echo FAIL $name should be low
    let failures = failures + 1
  end
end

if failures > 0
  echo cosim_smoke failed
  quit 1
end
echo cosim_smoke passed
quit 0
.endc
.end
