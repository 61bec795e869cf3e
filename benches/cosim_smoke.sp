cosim_smoke: harvest_sequencer under ngspice d_cosim
* ------------------------------------------------------------------------------
* cosim_smoke.sp : sequencer alone under d_cosim and Icarus
* ------------------------------------------------------------------------------
* compile (from the repository root):
*   mkdir -p build/seq && iverilog -g2012 -s harvest_cosim -o build/seq/harvest_cosim.vvp rtl/harvest_cosim.sv rtl/harvest_sequencer.sv
* run (from the repository root):
*   ngspice -b benches/cosim_smoke.sp
*
* The 100 MHz clock is generated inside harvest_cosim.sv (always #5), as ivlng
* lets the Verilog side advance its own time.

.param vdd=1.2

vdd   vdd 0 {vdd}
* rst_n low until 50 ns; req rises at 400 ns (after the reset erase), falls at 600 ns
vrst  rst_a 0 pwl(0 0 50n 0 50.1n {vdd})
vreq  req_a 0 pwl(0 0 400n 0 400.1n {vdd} 600n {vdd} 600.1n 0)

* logic levels for q: hi from vdd, lo from ground
abin  [rst_a req_a vdd 0] [rst_n req hi lo] adc_in
.model adc_in adc_bridge(in_low=0.3 in_high=0.9 rise_delay=10p fall_delay=10p)

* d_in  = { test_clocked_sae, q[15:0], req, rst_n }, self-timed mode, q = 16'hA5C3,
*         MSB first
* d_out = { dout[15:0], dvalid, done, sae_clocked, sleep, hold, preset, stack_full,
*           erase, blclamp, pre_n, addr[3:0], wl_en, sae }, MSB first
aseq  [lo hi lo hi lo lo hi lo hi hi hi lo lo lo lo hi hi req rst_n]
+     [d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+      dvalid done sae_clocked sleep hold preset stack_full erase blclamp pre_n a3 a2 a1 a0 wl_en sae]
+     seq
.model seq d_cosim simulation="ivlng" sim_args=["build/seq/harvest_cosim.vvp"] delay=10p

aout  [sleep stack_full wl_en done sae_clocked] [sleep_a stack_full_a wl_en_a done_a sae_clocked_a] dac_out
.model dac_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
rl1 sleep_a 0 1meg
rl2 stack_full_a 0 1meg
rl3 wl_en_a 0 1meg
rl4 done_a 0 1meg
rl5 sae_clocked_a 0 1meg

.control
tran 0.1n 2.5u
meas tran sleep_fall      when v(sleep_a)=0.6 fall=1 td=400n
meas tran stack_full_rise when v(stack_full_a)=0.6 rise=1
meas tran wl_en_rise      when v(wl_en_a)=0.6 rise=1
meas tran done_rise       when v(done_a)=0.6 rise=1
meas tran sae_clocked_max max v(sae_clocked_a) from=100n to=2.5u
echo "sleep_fall = $&sleep_fall"
echo "stack_full_rise = $&stack_full_rise"
echo "wl_en_rise = $&wl_en_rise"
echo "done_rise = $&done_rise"
echo "sae_clocked_max = $&sae_clocked_max"
.endc
.end
