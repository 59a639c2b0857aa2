Giamix tone run: -6 dBFS sine through the whole chip for SNDR and harmonics
.include circuits/giamix.spice
.include benches/common/supplies.spice
.include benches/common/excitation.spice

* PLAN
* 5 uA on the 22 kOhm sample (0.11 V) on bin 9 of the 8192-clock record (11.25 kHz), with
* lo running at 300.17 kHz as in the impedance testbench.
.param tone_bin=9 lead_in=256 record=8192 band=40000
.param amplitude=0.11 f_tone={tone_bin*10.24e6/record} f_lo=300170

* CHIP
xchip we vcm vrefp vrefn clk lo pd test_en test_pol dout
+ vdd_tia vdd_int1 vdd_int2 vdd_cmp vdd_dig 0 giamix
cdout dout 0 0.5p

* EXCITATION
vce ce_src 0 sin(0.9 {amplitude} {f_tone})
vlo lo_src 0 pulse(0 {vdd} 0 2n 2n {0.5/f_lo-2n} {1/f_lo})
rlo lo_src lo 50
vpd pd_src 0 0
rpd pd_src pd 50
vtest test_src 0 0
rtest test_src test_en 50
vpol pol_src 0 0
rpol pol_src test_pol 50

.option klu bypass=1

.control
set num_threads=1
save dout
let period = 1/10.24e6
let t_stop = (256 + 8192 + 1) * period
tran $&period $&t_stop
wrdata dout.txt dout
.endc
.end
