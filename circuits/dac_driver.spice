.subckt dac_driver vdd vss pd q qb vrefp vrefn dac1p dac1n dac2p dac2n

* POWER-DOWN INVERTER
xpdp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L=0.25 cuts its ff_hot leakage in power-down
xpdn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives only four gate pairs

* DAC1P SWITCH
xpa1p pg1p q vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ NAND2 pull-up, L=0.25 because an L=0.15 pfet leaks about 50 nA/um at ff_hot
xpb1p pg1p pdb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as the other NAND2 pfet
xna1p pg1p q sn1p vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ stacked pair turns the output pfet on quickly
xnb1p sn1p pdb vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as the other stacked nfet
xpc1p sp1p pd vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ NOR2 stacked pfets sized for the output nfet gate
xpd1p ng1p q sp1p vdd sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as the other stacked pfet
xnc1p ng1p q vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ NOR2 pull-down turns the output nfet off
xnd1p ng1p pd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds the output nfet off in power-down
xpo1p dac1p pg1p vrefp vdd sky130_fd_pr__pfet_01v8 w=240 l=0.15 ad=69.6 as=69.6 pd=480.58 ps=480.58 $ Ron to vrefp under 40 ohm at ss_cold
xno1p dac1p ng1p vrefn vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ Ron to vrefn under 40 ohm at ss_cold

* DAC1N SWITCH
xpa1n pg1n qb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same as the dac1p switch
xpb1n pg1n pdb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same as the dac1p switch
xna1n pg1n qb sn1n vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ same as the dac1p switch
xnb1n sn1n pdb vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ same as the dac1p switch
xpc1n sp1n pd vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ same as the dac1p switch
xpd1n ng1n qb sp1n vdd sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ same as the dac1p switch
xnc1n ng1n qb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as the dac1p switch
xnd1n ng1n pd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as the dac1p switch
xpo1n dac1n pg1n vrefp vdd sky130_fd_pr__pfet_01v8 w=240 l=0.15 ad=69.6 as=69.6 pd=480.58 ps=480.58 $ same as the dac1p switch
xno1n dac1n ng1n vrefn vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ same as the dac1p switch

* DAC2P SWITCH
xpa2p pg2p q vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same as the dac1p switch
xpb2p pg2p pdb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same as the dac1p switch
xna2p pg2p q sn2p vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ same as the dac1p switch
xnb2p sn2p pdb vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ same as the dac1p switch
xpc2p sp2p pd vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ same as the dac1p switch
xpd2p ng2p q sp2p vdd sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ same as the dac1p switch
xnc2p ng2p q vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as the dac1p switch
xnd2p ng2p pd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as the dac1p switch
xpo2p dac2p pg2p vrefp vdd sky130_fd_pr__pfet_01v8 w=240 l=0.15 ad=69.6 as=69.6 pd=480.58 ps=480.58 $ same as the dac1p switch
xno2p dac2p ng2p vrefn vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ same as the dac1p switch

* DAC2N SWITCH
xpa2n pg2n qb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same as the dac1p switch
xpb2n pg2n pdb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same as the dac1p switch
xna2n pg2n qb sn2n vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ same as the dac1p switch
xnb2n sn2n pdb vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ same as the dac1p switch
xpc2n sp2n pd vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ same as the dac1p switch
xpd2n ng2n qb sp2n vdd sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ same as the dac1p switch
xnc2n ng2n qb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as the dac1p switch
xnd2n ng2n pd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as the dac1p switch
xpo2n dac2n pg2n vrefp vdd sky130_fd_pr__pfet_01v8 w=240 l=0.15 ad=69.6 as=69.6 pd=480.58 ps=480.58 $ same as the dac1p switch
xno2n dac2n ng2n vrefn vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ same as the dac1p switch

.ends dac_driver
