.subckt int2_network inp inn dacp dacn vgp vgn outp outn vss

* INPUT RESISTORS
xr_inp inp vgp vss sky130_fd_pr__res_high_po w=1 l=273.63  $ R2 89.4 kOhm, with C2 it sets the second state at 0.33 of the first state scale
xr_inn inn vgn vss sky130_fd_pr__res_high_po w=1 l=273.63  $ matches xr_inp

* DAC RESISTORS
xr_dacp dacp vgp vss sky130_fd_pr__res_high_po w=1 l=647.11  $ Rdac2 210.9 kOhm gives the DAC coefficient 1.5
xr_dacn dacn vgn vss sky130_fd_pr__res_high_po w=1 l=647.11  $ matches xr_dacp

* INTEGRATING CAPACITORS
xc_p vgp outn sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6  $ C2 = 4.0 pF, bottom plate (c1) on the op-amp output
xc_n vgn outp sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6  $ matches xc_p

.ends int2_network
