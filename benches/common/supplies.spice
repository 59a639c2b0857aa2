* Board supplies, references and clock for the whole-chip testbenches

* SUPPLIES
* Each pin has its own 0 V ammeter so the block currents can be read apart.
vsupply supply 0 {vdd}
rboard supply board 0.2
vm_tia board vdd_tia 0
vm_int1 board vdd_int1 0
vm_int2 board vdd_int2 0
vm_cmp board vdd_cmp 0
vm_dig board vdd_dig 0
cboard board 0 1u

* REFERENCES
vvcm vcm_src 0 0.9
rvcm vcm_src vcm 10
cvcm vcm 0 100n
vvrefp vrefp_src 0 1.3
rvrefp vrefp_src vrefp 10
cvrefp vrefp 0 100n
vvrefn vrefn_src 0 0.5
rvrefn vrefn_src vrefn 10
cvrefn vrefn 0 100n

* CLOCK
* Rising edges sit half a period after each multiple of T, and dout is read just before the next
* one. The corners after each rising edge are breakpoints that keep the steps short while the
* StrongARM regenerates and the DAC ends switch, up to 2.4 ns after the edge starts, past the
* slowest DAC edge at ss_cold. Without them the step control steps over the regeneration and
* about one decision in 25 goes against a comparator input of a few mV (note Time step of
* the whole-chip testbenches).
vclk clk_src 0 pwl(0n 0 48.828125n 0 49.328125n {vdd} 49.478125n {vdd} 49.628125n {vdd}
+ 49.778125n {vdd} 49.928125n {vdd} 50.128125n {vdd} 50.328125n {vdd} 50.628125n {vdd}
+ 50.928125n {vdd} 51.228125n {vdd} 97.15625n {vdd} 97.65625n 0) r=0
rclk clk_src clk 50
