.subckt tia_opamp vdd vss pd ib inp inn out

* Finger counts follow the drawn rows, and each resistor model is named by its drawn width.

* POWER-DOWN INVERTER
xm_pdinv_p pd_b pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum logic size, L=0.5 cuts ff_hot leakage
xm_pdinv_n pd_b pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum logic size

* BIAS RECEIVER
xm_ref ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ sits near vdd - 0.7 V so the bias sink stays saturated
xm_pmir_a nb ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ unit copy of xm_ref
xm_pmir_b nb ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ second unit, 20 uA in all
xm_nb nb nb vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ low overdrive keeps the tail saturated at ss_cold, L=1 like the mirrors it feeds

* INPUT STAGE
xm_tail tail nb vss vss sky130_fd_pr__nfet_01v8 w=128 l=1 nf=8 ad=18.56 as=18.56 pd=130.32 ps=130.32  $ 4x xm_nb, 80 uA, of which 10 uA is the cascode bias branch
xm_in_n xd inn tail vss sky130_fd_pr__nfet_01v8_lvt w=48 l=4 nf=4 ad=6.96 as=6.96 pd=49.16 ps=49.16  $ W/L 12 in moderate inversion doubles gm per current, L=4 for matching
xm_in_p xo inp tail vss sky130_fd_pr__nfet_01v8_lvt w=48 l=4 nf=4 ad=6.96 as=6.96 pd=49.16 ps=49.16  $ matches xm_in_n
xm_load_d nd nd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=3 nf=8 ad=17.4 as=17.4 pd=125 ps=125  $ mirror diode at the current density of xm_out_p, L=3 for first-stage gain
xm_load_o n1 nd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=3 nf=8 ad=17.4 as=17.4 pd=125 ps=125  $ matches xm_load_d

* CASCODES
* The cascode gates sit a resistor drop above a replica diode on the tail, so the input pair keeps
* about 0.25 V across it at every corner while n1 keeps room for the output pfet's gate at 1.62 V.
xm_cas_d nd vbn xd vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 3x the replica density at 30 uA
xm_cas_o n1 vbn xo vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ matches xm_cas_d
xm_pmir_c vbn ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ unit copy of xm_ref, 10 uA into the cascode bias
xr_shift vbn vbr vss sky130_fd_pr__res_high_po_0p35 l=26  $ about 25 kOhm, 0.25 V at 10 uA
xm_cas_rep vbr vbr tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ replica of the cascodes at a third of their current

* OUTPUT STAGE
* The LVT output pfet leaks about 1.2 nA/um at ff_hot with its gate at vdd, which would drive
* 0.3 uA through Rf into the electrode in power-down, so a standard-threshold header cuts it off.
xm_header out_src pd vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=0.25 nf=80 ad=58 as=58 pd=423.2 ps=423.2  $ about 20 ohm at ss_cold, L=0.25 because L=0.15 leaks 44 nA/um at ff_hot
xm_out_p out n1 out_src vdd sky130_fd_pr__pfet_01v8_lvt w=300 l=1 nf=30 ad=43.5 as=43.5 pd=315 ps=315  $ W/L 300 stays saturated at vt = 1.36 V on 1.62 V, L=1 halves its gds against the 7.4 kOhm load
xm_out_n out nb vss vss sky130_fd_pr__nfet_01v8 w=480 l=1 nf=24 ad=69.6 as=69.6 pd=504 ps=504  $ 15x xm_nb, 300 uA keeps gm in xm_out_p when it sources 65 uA less at vt = 0.44 V

* COMPENSATION
xr_z n1 nz vss sky130_fd_pr__res_high_po_1p41 l=3  $ about 1/gm of xm_out_p, moves the zero into the left half plane
xc_c1 nz out sky130_fd_pr__cap_mim_m3_1 w=22.23 l=22.23  $ two 1 pF plates, 2 pF sets the GBW with the moderate-inversion pair
xc_c2 nz out sky130_fd_pr__cap_mim_m3_1 w=22.23 l=22.23  $ second plate, the kit draws at most 30 um a side

* POWER-DOWN CLAMPS
xm_off_ib ib pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ switch only, L=0.5 cuts ff_hot leakage
xm_off_nd nd pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ switch only, L=0.5 cuts ff_hot leakage
xm_off_n1 n1 pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ switch only, L=0.5 cuts ff_hot leakage
xm_off_nb nb pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ switch only

.ends tia_opamp
