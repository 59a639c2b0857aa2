.subckt selftest_switch vdd vss pd test_en test_pol we tsta tstb vrefp vrefn vcm

* INPUT INVERTERS
xm_en_inv_p test_en_b test_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum logic size, L=0.5 cuts ff_hot leakage
xm_en_inv_n test_en_b test_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum logic size
xm_pol_inv_p test_pol_b test_pol vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum logic size, L=0.5 cuts ff_hot leakage
xm_pol_inv_n test_pol_b test_pol vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum logic size

* WE SWITCH ENABLE (NOR of test_en_b and pd)
xm_we_nor_p1 we_nor_mid test_en_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2x for the series stack, L=0.5 cuts ff_hot leakage
xm_we_nor_p2 sel_we pd we_nor_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2x for the series stack, L=0.5 cuts ff_hot leakage
xm_we_nor_n1 sel_we test_en_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum logic size
xm_we_nor_n2 sel_we pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum logic size
xm_we_inv_p sel_we_b sel_we vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum logic size, L=0.5 cuts ff_hot leakage
xm_we_inv_n sel_we_b sel_we vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum logic size

* VREFP SELECT (NOR of test_en_b, test_pol_b and pd)
xm_p_nor_p1 p_nor_mid1 test_en_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 3x for the series stack, L=0.5 cuts ff_hot leakage
xm_p_nor_p2 p_nor_mid2 test_pol_b p_nor_mid1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 3x for the series stack, L=0.5 cuts ff_hot leakage
xm_p_nor_p3 sel_p pd p_nor_mid2 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 3x for the series stack, L=0.5 cuts ff_hot leakage
xm_p_nor_n1 sel_p test_en_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum logic size
xm_p_nor_n2 sel_p test_pol_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum logic size
xm_p_nor_n3 sel_p pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum logic size
xm_p_inv_p sel_p_b sel_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum logic size, L=0.5 cuts ff_hot leakage
xm_p_inv_n sel_p_b sel_p vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum logic size

* VREFN SELECT (NOR of test_en_b, test_pol and pd)
xm_n_nor_p1 n_nor_mid1 test_en_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 3x for the series stack, L=0.5 cuts ff_hot leakage
xm_n_nor_p2 n_nor_mid2 test_pol n_nor_mid1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 3x for the series stack, L=0.5 cuts ff_hot leakage
xm_n_nor_p3 sel_n pd n_nor_mid2 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 3x for the series stack, L=0.5 cuts ff_hot leakage
xm_n_nor_n1 sel_n test_en_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum logic size
xm_n_nor_n2 sel_n test_pol vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum logic size
xm_n_nor_n3 sel_n pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum logic size
xm_n_inv_p sel_n_b sel_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum logic size, L=0.5 cuts ff_hot leakage
xm_n_inv_n sel_n_b sel_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum logic size

* VCM SELECT (NOR of test_en and pd)
xm_cm_nor_p1 cm_nor_mid test_en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2x for the series stack, L=0.5 cuts ff_hot leakage
xm_cm_nor_p2 sel_cm pd cm_nor_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2x for the series stack, L=0.5 cuts ff_hot leakage
xm_cm_nor_n1 sel_cm test_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum logic size
xm_cm_nor_n2 sel_cm pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum logic size
xm_cm_inv_p sel_cm_b sel_cm vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum logic size, L=0.5 cuts ff_hot leakage
xm_cm_inv_n sel_cm_b sel_cm vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum logic size

* WE SWITCH
xm_we_n we sel_we tsta vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ body effect leaves it little drive at 0.9 V, kept small for leakage
xm_we_p we sel_we_b tsta vdd sky130_fd_pr__pfet_01v8_lvt w=72 l=0.35 ad=20.88 as=20.88 pd=144.58 ps=144.58  $ carries most of the current, 72 um gives about 300 ohm at ss_cold

* FAR-END SWITCHES
xm_vrefp_p tstb sel_p_b vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ carries 1.3 V alone, an nfet has no overdrive there
xm_vrefn_n tstb sel_n vrefn vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ regular Vt has 1.1 V of gate drive at 0.5 V
xm_vcm_n tstb sel_cm vcm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ only parks tstb, no current in normal mode
xm_vcm_p tstb sel_cm_b vcm vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ only parks tstb

.ends selftest_switch
