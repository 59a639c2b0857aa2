.subckt bias vdd vss pd ib_tia ib_int1 ib_int2 ib_cmp

* POWER-DOWN INVERTER
xm_pdinv_p pd_b pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum logic size, L=0.5 cuts ff_hot leakage
xm_pdinv_n pd_b pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum logic size

* CONSTANT-GM CORE
xm_p1 vn vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ LVT leaves headroom at 1.62 V, long L for supply rejection
xm_p2 vp vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matches xm_p1
xm_n1 vn vn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ unit device, moderate inversion at 5 uA
xm_n2a vp vn nr vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ K = 4 with the three below
xm_n2b vp vn nr vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ K = 4 unit
xm_n2c vp vn nr vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ K = 4 unit
xm_n2d vp vn nr vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ K = 4 unit
xr_s nr vss vss sky130_fd_pr__res_high_po w=1.41 l=60  $ sets 5 uA per branch at tt

* START-UP
xm_st_pu st pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak pull-up, under 1 uA, L=20 trips a BSIM4 parameter check at ss_cold
xm_st_sense st vn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ overpowers the pull-up once the core runs
xm_st_kick vp st vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ pulls vp down only from the zero state
xm_st_off st pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ holds the kick off in power-down

* POWER-DOWN CLAMPS
xm_clamp_vn vn pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ switch only
xm_clamp_vp vp pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ switch only, L=0.5 cuts ff_hot leakage

* OUTPUT SINKS
xm_o_tia_a ib_tia vn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ two units give 10 uA
xm_o_tia_b ib_tia vn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ second unit
xm_o_int1_a ib_int1 vn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ two units give 10 uA
xm_o_int1_b ib_int1 vn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ second unit
xm_o_int2_a ib_int2 vn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ two units give 10 uA
xm_o_int2_b ib_int2 vn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ second unit
xm_o_cmp_a ib_cmp vn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ two units give 10 uA
xm_o_cmp_b ib_cmp vn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ second unit

.ends bias
