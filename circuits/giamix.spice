* Giamix front end, top level
.subckt giamix we vcm vrefp vrefn clk lo pd test_en test_pol dout
+ vdd_tia vdd_int1 vdd_int2 vdd_cmp vdd_dig vss

* BIAS
xbias vdd_tia vss pd ib_tia ib_int1 ib_int2 ib_cmp bias

* TIA
xtia vdd_tia vss pd ib_tia vcm we vt tia_opamp
xfeedback we vt tsta tstb vss tia_feedback
xselftest vdd_dig vss pd test_en test_pol we tsta tstb vrefp vrefn vcm selftest_switch

* CLOCKS AND MIXER
xclocks vdd_dig vss pd clk lo clk_int lon lop lobn lobp clock_buffer
xmixer mixa mixb vg1p vg1n lon lop lobn lobp vss vdd_dig mixer

* FIRST INTEGRATOR
xnet1 vt vcm mixa mixb dac1p dac1n vg1p vg1n x1p x1n vss int1_network
xint1 vdd_int1 vss pd ib_int1 vg1p vg1n x1p x1n vcm int_opamp

* SECOND INTEGRATOR
xnet2 x1p x1n dac2p dac2n vg2p vg2n x2p x2n vss int2_network
xint2 vdd_int2 vss pd ib_int2 vg2p vg2n x2p x2n vcm int_opamp

* QUANTIZER AND DAC
* The inputs are crossed so that dout is 1 for current into WE and the loop feedback is negative.
xcomparator vdd_cmp vdd_dig vss pd ib_cmp clk_int x2n x2p dout qd qbd comparator
xdac vdd_dig vss pd qd qbd vrefp vrefn dac1p dac1n dac2p dac2n dac_driver

* WIRE LOAD ESTIMATES
cw_we we vss 150f
cw_vt vt vss 120f
cw_tst tsta vss 20f
cw_mixa mixa vss 40f
cw_mixb mixb vss 40f
cw_vg1p vg1p vss 30f
cw_vg1n vg1n vss 30f
cw_x1p x1p vss 60f
cw_x1n x1n vss 60f
cw_vg2p vg2p vss 30f
cw_vg2n vg2n vss 30f
cw_x2p x2p vss 40f
cw_x2n x2n vss 40f
cw_dac1p dac1p vss 40f
cw_dac1n dac1n vss 40f
cw_dac2p dac2p vss 40f
cw_dac2n dac2n vss 40f
cw_clk clk_int vss 60f
cw_lon lon vss 30f
cw_lop lop vss 30f
cw_lobn lobn vss 30f
cw_lobp lobp vss 30f
cw_dout dout vss 30f
cw_qd qd vss 30f
cw_qbd qbd vss 30f
.ends giamix
