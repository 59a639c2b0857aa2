.subckt comparator vdd_cmp vdd_dig vss pd ib clk inp inn dout qd qbd

* POWER-DOWN
xpdp pdb pd vdd_dig vdd_dig sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L=0.25 keeps the ff_hot leakage of the off pfet low
xpdn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum device
xoffp ib pdb vdd_cmp vdd_cmp sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the bias gate to the rail so every mirror is off
xoffn nbias pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the tail mirror gate low
xoffc ncas pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the cascode gate low

* BIAS
xbd ib ib vdd_cmp vdd_cmp sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ diode for the 10 uA sink, L=1 for mirror accuracy
xbm nbias ib vdd_cmp vdd_cmp sky130_fd_pr__pfet_01v8 w=3.5 l=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ gives 5 uA, below half of the diode width because of its larger Vds
xbn nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ diode for 5 uA
xbt tailc nbias vss vss sky130_fd_pr__nfet_01v8 w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ eight times xbn gives the 40 uA preamp tail

* TAIL CASCODE
* The cascode holds the tail current when a large input lifts the common source, so the vdd_cmp
* current no longer follows the input size. Its gate sits on a diode of a fifth of its density.
xbm2 ncas ib vdd_cmp vdd_cmp sky130_fd_pr__pfet_01v8 w=3.5 l=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ 5 uA, as xbm
xbc ncas ncas vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ W/L 2 at 5 uA puts ncas one overdrive above the cascode gate need
xbtc ptail ncas tailc vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ low overdrive leaves xbt 0.15 V at ss_cold

* PREAMP
xpa pre_n inp ptail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ LVT pair stays saturated with 0.9 V common mode at ss_cold
xpb pre_p inn ptail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matched to xpa
xra vdd_cmp pre_n vss sky130_fd_pr__res_high_po w=0.69 l=42 $ about 20 kOhm sets the output common mode near vdd - 0.4 V
xrb vdd_cmp pre_p vss sky130_fd_pr__res_high_po w=0.69 l=42 $ matched to xra

* STRONGARM LATCH
* On vdd_dig with the rest of the switching logic, so vdd_cmp carries only static bias current.
xlt ltail clk vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ tail switch, sized for a fast first integration phase
xli1 dp pre_p ltail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ input pair, pre_p high pulls lat_a low
xli2 dn pre_n ltail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to xli1
xln1 lat_a lat_b dp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cross-coupled nfet
xln2 lat_b lat_a dn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xln1
xlp1 lat_a lat_b vdd_dig vdd_dig sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cross-coupled pfet
xlp2 lat_b lat_a vdd_dig vdd_dig sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xlp1
xrs1 lat_a clk vdd_dig vdd_dig sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output reset
xrs2 lat_b clk vdd_dig vdd_dig sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output reset
xrs3 dp clk vdd_dig vdd_dig sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inner node reset, both sides every cycle
xrs4 dn clk vdd_dig vdd_dig sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inner node reset, both sides every cycle

* LATCH OUTPUT INVERTERS
* Each latch output sees one inverter gate, low at every decision whatever the
* stored bit, so the SR latch state never loads one side more than the other.
xia_p set_a lat_a vdd_dig vdd_dig sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small equal loads on both latch outputs
xia_n set_a lat_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small equal loads on both latch outputs
xib_p set_b lat_b vdd_dig vdd_dig sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to the lat_a inverter
xib_n set_b lat_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to the lat_a inverter

* SR LATCH
xsa1p sa set_b vdd_dig vdd_dig sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ NOR2 series pfet, set_b high clears q
xsa2p q_int qb_int sa vdd_dig sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ NOR2 series pfet
xsa1n q_int set_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NOR2 pull-down
xsa2n q_int qb_int vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NOR2 pull-down
xsb1p sb set_a vdd_dig vdd_dig sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to the q side
xsb2p qb_int q_int sb vdd_dig sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to the q side
xsb1n qb_int set_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to the q side
xsb2n qb_int q_int vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to the q side

* DAC DRIVE BUFFERS
* q_int and qb_int each drive one DAC predriver and one pin predriver (the qb side's is a dummy),
* so the NRZ edges into the DAC driver do not depend on the pin load.
xqa1p q_x q_int vdd_dig vdd_dig sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ predriver
xqa1n q_x q_int vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ predriver
xqa2p qd q_x vdd_dig vdd_dig sky130_fd_pr__pfet_01v8 w=16 l=0.25 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ drives the eight DAC switch gates with edges near 0.2 ns
xqa2n qd q_x vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ drives the eight DAC switch gates with edges near 0.2 ns
xqb1p qb_x qb_int vdd_dig vdd_dig sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matched to the qd buffer
xqb1n qb_x qb_int vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matched to the qd buffer
xqb2p qbd qb_x vdd_dig vdd_dig sky130_fd_pr__pfet_01v8 w=16 l=0.25 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matched to the qd buffer
xqb2n qbd qb_x vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to the qd buffer

* PIN BUFFER
xda1p dout_x q_int vdd_dig vdd_dig sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same input load as the DAC predriver
xda1n dout_x q_int vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same input load as the DAC predriver
xda2p dout dout_x vdd_dig vdd_dig sky130_fd_pr__pfet_01v8 w=32 l=0.25 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 5 pF of pin load in about 1 ns
xda2n dout dout_x vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 5 pF of pin load in about 1 ns
xdb1p dummy_x qb_int vdd_dig vdd_dig sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ dummy load, balances the pin predriver on q_int
xdb1n dummy_x qb_int vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ dummy load, balances the pin predriver on q_int

.ends comparator
