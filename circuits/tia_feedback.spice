.subckt tia_feedback we vt tsta tstb vss

* ROW ORDER: dummy B A B B A B dummy (A = Rf unit, B = Rtest unit)

* RESISTOR ROW
* every unit is 20 kOhm on res_high_po, l=85.65 trims the head resistance out at tt
* The model is named by its drawn width, as Magic's generator draws and extracts it.
xr_dummy1 vss vss vss sky130_fd_pr__res_high_po_1p41 l=85.65  $ end dummy, keeps etch equal on B1
xr_b1 tsta rtest_1 vss sky130_fd_pr__res_high_po_1p41 l=85.65  $ 1.41 um width for unit matching
xr_a1 we rf_mid vss sky130_fd_pr__res_high_po_1p41 l=85.65  $ 1.41 um width for unit matching
xr_b2 rtest_1 rtest_2 vss sky130_fd_pr__res_high_po_1p41 l=85.65  $ 1.41 um width for unit matching
xr_b3 rtest_2 rtest_3 vss sky130_fd_pr__res_high_po_1p41 l=85.65  $ 1.41 um width for unit matching
xr_a2 rf_mid vt vss sky130_fd_pr__res_high_po_1p41 l=85.65  $ 1.41 um width for unit matching
xr_b4 rtest_3 tstb vss sky130_fd_pr__res_high_po_1p41 l=85.65  $ 1.41 um width for unit matching
xr_dummy2 vss vss vss sky130_fd_pr__res_high_po_1p41 l=85.65  $ end dummy, keeps etch equal on B4

* FEEDBACK CAPACITOR
* Two equal plates in parallel, because the generator draws no MIM side over 30 um.
xc_f1 we vt sky130_fd_pr__cap_mim_m3_1 w=22.23 l=22.23  $ 1.00 pF at tt including perimeter, 2.00 pF with its twin
xc_f2 we vt sky130_fd_pr__cap_mim_m3_1 w=22.23 l=22.23  $ 1.00 pF at tt including perimeter, 2.00 pF with its twin

.ends tia_feedback
