Giamix step check: the impedance stimulus with the time step made shorter from clock 100 on
.include circuits/giamix.spice
.include benches/common/supplies.spice
.include benches/common/excitation.spice

* PLAN
* As the impedance testbench, for 500 clocks.
.param f_low=40000 f_high=290170 f_down=10000
.param excitation=0.01 dc_offset=0.044

* CHIP
xchip we vcm vrefp vrefn clk lo pd test_en test_pol dout
+ vdd_tia vdd_int1 vdd_int2 vdd_cmp vdd_dig 0 giamix
cdout dout 0 0.5p

* EXCITATION
vce_dc ce_src ce_low {0.9+dc_offset}
vce_low ce_low ce_high pulse({-excitation} {excitation} 0 20n 20n {0.5/f_low-20n} {1/f_low})
vce_high ce_high 0 pulse({-excitation} {excitation} 0 20n 20n {0.5/f_high-20n} {1/f_high})
vlo lo_src 0 pulse(0 {vdd} 0 2n 2n {0.5/(f_high+f_down)-2n} {1/(f_high+f_down)})
rlo lo_src lo 50
vpd pd_src 0 0
rpd pd_src pd 50
vtest test_src 0 0
rtest test_src test_en 50
vpol pol_src 0 0
rpol pol_src test_pol 50

* STEP REFINEMENT
* With refine = 1, a breakpoint midway between each two corners of the clock up to 2.4 ns after
* the rising edge halves the step there from clock 100 on. The breakpoints sit on a zero-volt
* source that drives nothing else, so every run is the same up to clock 100. With refine = 0 the
* same source starts after the run ends.
.param refine=0 refine_from={refine > 0 ? 100/10.24e6 : 1}
vrefine refine 0 pwl(0 0 49.078125n 0 49.403125n 0 49.553125n 0 49.703125n 0 49.853125n 0 50.028125n 0 50.228125n 0 50.478125n 0 50.778125n 0 51.078125n 0
+ 97.65625n 0) r=0 td={refine_from}
rrefine refine 0 1k

.option klu bypass=1

.control
set num_threads=1
save dout xchip.dac1p xchip.dac1n xchip.vg1p xchip.vg1n xchip.x2p xchip.x2n
let period = 1/10.24e6
let t_stop = 500 * period
tran $&period $&t_stop
wrdata halfstep.txt dout xchip.dac1p xchip.dac1n xchip.vg1p xchip.vg1n xchip.x2p xchip.x2n
let points = length(time)
echo "time_points = $&points"
.endc
.end
