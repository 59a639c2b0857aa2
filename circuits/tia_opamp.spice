.subckt tia_opamp vdd vss pd ib inp inn out

* POWER-DOWN INVERTER
xm_pdinv_p pd_b pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum logic size, L=0.5 cuts ff_hot leakage
xm_pdinv_n pd_b pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum logic size

* BIAS RECEIVER
xm_ref ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ sits near vdd - 0.7 V so the bias sink stays saturated
xm_pmir_a nb ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ unit copy of xm_ref
xm_pmir_b nb ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ second unit, 20 uA in all
xm_nb nb nb vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ low overdrive keeps the tail saturated at ss_cold

* INPUT STAGE
xm_tail tail nb vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58  $ 3x xm_nb, 60 uA
xm_in_n nd inn tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ W/L of 4 keeps the pair in strong inversion at ss_cold
xm_in_p n1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ matches xm_in_n
xm_load_d nd nd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ mirror diode, L=2 for gain and matching
xm_load_o n1 nd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ matches xm_load_d

* OUTPUT STAGE
xm_out_p out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=26.7 l=1 ad=7.74 as=7.74 pd=53.98 ps=53.98  $ 6.67x xm_load_o cancels the systematic offset at 200 uA
xm_out_n out nb vss vss sky130_fd_pr__nfet_01v8 w=160 l=0.5 ad=46.4 as=46.4 pd=320.58 ps=320.58  $ 10x xm_nb, sinks the 60 uA load at ss_cold with margin

* COMPENSATION
xr_z n1 nz vss sky130_fd_pr__res_high_po w=1.41 l=3  $ about 1/gm of xm_out_p, moves the zero into the left half plane
xc_c nz out sky130_fd_pr__cap_mim_m3_1 w=23 l=23  $ 1.1 pF sets the GBW

* POWER-DOWN CLAMPS
xm_off_ib ib pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ switch only, L=0.5 cuts ff_hot leakage
xm_off_nd nd pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ switch only, L=0.5 cuts ff_hot leakage
xm_off_n1 n1 pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ switch only, L=0.5 cuts ff_hot leakage
xm_off_nb nb pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ switch only

.ends tia_opamp
