.subckt mixer vt vcm mixp mixn lon lop lobn lobp vss vdd

* LO PHASE GATES
xn1 vt lon mixp vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ 50/0.15 with xp1 keeps Ron near 200 ohm at mid-rail, ss_cold
xp1 vt lop mixp vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 ad=29 as=29 pd=200.58 ps=200.58 $ twice the nfet width for the weaker hole mobility
xn2 vcm lon mixn vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ equal to xn1 so both outputs see the same Ron
xp2 vcm lop mixn vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 ad=29 as=29 pd=200.58 ps=200.58 $ equal to xp1

* LOB PHASE GATES
xn3 vt lobn mixn vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ equal to xn1
xp3 vt lobp mixn vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 ad=29 as=29 pd=200.58 ps=200.58 $ equal to xp1
xn4 vcm lobn mixp vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ equal to xn1
xp4 vcm lobp mixp vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 ad=29 as=29 pd=200.58 ps=200.58 $ equal to xp1

.ends mixer
