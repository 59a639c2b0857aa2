.subckt int1_network vt vcm mixa mixb dacp dacn vgp vgn outp outn vss

* INPUT RESISTORS
xr_inp vt vgp vss sky130_fd_pr__res_high_po w=2 l=60.27  $ Rin 10 kOhm, wide for matching with Rdac1
xr_inn vcm vgn vss sky130_fd_pr__res_high_po w=2 l=60.27  $ matches xr_inp
xr_mixa vt mixa vss sky130_fd_pr__res_high_po w=1 l=152.52  $ Rmix 50 kOhm, the mixer commutates its far end
xr_mixb vcm mixb vss sky130_fd_pr__res_high_po w=1 l=152.52  $ matches xr_mixa

* DAC RESISTORS
xr_dacp dacp vgp vss sky130_fd_pr__res_high_po w=2 l=78.73  $ Rdac1 13 kOhm sets full scale at 61.5 uA differential
xr_dacn dacn vgn vss sky130_fd_pr__res_high_po w=2 l=78.73  $ matches xr_dacp

* INTEGRATING CAPACITORS
* Each side is four 8 pF plates with the bottom plate (c1) on the op-amp output, away from the
* virtual ground.
xc_p1 vgp outn sky130_fd_pr__cap_mim_m3_1 w=63 l=63  $ C1 = 31.9 pF total keeps the state within 0.3 V per side
xc_p2 vgp outn sky130_fd_pr__cap_mim_m3_1 w=63 l=63  $ C1 part
xc_p3 vgp outn sky130_fd_pr__cap_mim_m3_1 w=63 l=63  $ C1 part
xc_p4 vgp outn sky130_fd_pr__cap_mim_m3_1 w=63 l=63  $ C1 part
xc_n1 vgn outp sky130_fd_pr__cap_mim_m3_1 w=63 l=63  $ matches xc_p1
xc_n2 vgn outp sky130_fd_pr__cap_mim_m3_1 w=63 l=63  $ C1 part
xc_n3 vgn outp sky130_fd_pr__cap_mim_m3_1 w=63 l=63  $ C1 part
xc_n4 vgn outp sky130_fd_pr__cap_mim_m3_1 w=63 l=63  $ C1 part

.ends int1_network
