.subckt mixer ina inb outp outn lon lop lobn lobp vss vdd

* The gates sit at the far ends of the two Rmix resistors and commutate their currents into the
* first integrator's virtual grounds, so every switch stays near 0.76 to 1.04 V with a few mV across it.

* LO PHASE GATES
xn1 ina lon outp vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=5.8 as=5.8 pd=51.6 ps=51.6 $ 40/0.15 with xp1 keeps Ron under 300 ohm (0.6 % of Rmix) at ss_cold
xp1 ina lop outp vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=16 ad=11.6 as=11.6 pd=103.2 ps=103.2 $ twice the nfet width for hole mobility, L=0.35 is the LVT minimum
xn2 inb lon outn vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=5.8 as=5.8 pd=51.6 ps=51.6 $ equal to xn1 so both paths see the same Ron
xp2 inb lop outn vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=16 ad=11.6 as=11.6 pd=103.2 ps=103.2 $ equal to xp1

* LOB PHASE GATES
xn3 ina lobn outn vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=5.8 as=5.8 pd=51.6 ps=51.6 $ equal to xn1
xp3 ina lobp outn vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=16 ad=11.6 as=11.6 pd=103.2 ps=103.2 $ equal to xp1
xn4 inb lobn outp vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=5.8 as=5.8 pd=51.6 ps=51.6 $ equal to xn1
xp4 inb lobp outp vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=16 ad=11.6 as=11.6 pd=103.2 ps=103.2 $ equal to xp1

.ends mixer
