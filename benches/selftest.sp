Giamix self-test with the sequencer RTL in d_cosim, one run with lo held high, held low or running
.include circuits/giamix.spice
.include benches/common/supplies.spice
.include benches/common/pin_driver.spice

* LO CASE
* lo_case 0 holds lo high, 1 holds it low and 2 runs it at 260 kHz. The selftest command runs the
* three cases side by side.
.param lo_case=0

* CHIP
* No electrode: WE sees only the TIA and the test switch.
xchip we vcm vrefp vrefn clk lo pd test_en test_pol dout
+ vdd_tia vdd_int1 vdd_int2 vdd_cmp vdd_dig 0 giamix
cdout dout 0 0.5p

* CONTROL
* pd falls at 1 us and rst_n follows it. start rises one clock later, inside WAKE, and is held
* past the end of WAKE, so the test begins when WAKE ends.
.param tclk={1/10.24e6}
.param trel=1u
* decisions are checked from the end of WAKE, 128 clocks after rst_n rises
.param decisions_from=13.5e-6
vpd pd_src 0 pwl(0 {vdd} {trel} {vdd} {trel+2n} 0)
rpd pd_src pd 50
vrst rst_n 0 pwl(0 0 {trel} 0 {trel+2n} {vdd})
vstart start 0 pwl(0 0 {trel+tclk} 0 {trel+tclk+2n} {vdd} 15u {vdd} 15.002u 0)

* LO
.param tlo={1/260e3}
.param lo_static={lo_case == 0 ? vdd : 0}
vlo lo_src 0 pulse({lo_static} {lo_case == 2 ? vdd : lo_static} 0 2n 2n {tlo/2-2n} {tlo})
rlo lo_src lo 50
vlohigh lo_high 0 {lo_case == 0 ? vdd : 0}

* SEQUENCER
aadc [clk rst_n start dout lo_high] [d_clk d_rst d_start d_bit d_lohigh] to_digital
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
aseq [d_clk d_rst d_start d_bit d_lohigh] [d_ten d_tpol d_busy d_done d_pass d8 d7 d6 d5 d4 d3 d2 d1 d0] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/sim/selftest_cosim.vvp"]
adac [d_ten d_tpol d_done d8 d7 d6 d5 d4 d3 d2 d1 d0] [seq_en seq_pol done a8 a7 a6 a5 a4 a3 a2 a1 a0] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=0.3n t_fall=0.3n
xen seq_en test_en vdd_dig 0 pin_driver
xpol seq_pol test_pol vdd_dig 0 pin_driver

* COUNT READOUT
bcount count 0 v=(v(a0)+2*v(a1)+4*v(a2)+8*v(a3)+16*v(a4)+32*v(a5)+64*v(a6)+128*v(a7)-256*v(a8))/{vdd}

* KLU solves this netlist faster than the default sparse solver. Device bypass skips devices
* whose terminals did not move and saves about a sixth of the run time.
.option klu bypass=1

.control
set num_threads=1
save done count dout
let period = 1/10.24e6
tran $&period 44u

* The test ends about 42 us after pd is released; the count is read 200 ns after done rises.
meas tran done_at when v(done)=0.9 rise=1
let read_at = done_at + 200n
meas tran count_value find v(count) at=$&read_at
echo "count = $&count_value"
wrdata dout.txt dout
.endc
.end
