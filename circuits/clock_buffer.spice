.subckt clock_buffer vdd vss pd clk_in lo_in clk lon lop lobn lobp

* POWER-DOWN INVERTER
xpdp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ every logic pfet is L=0.25, because L=0.15 leaks about 50 nA/um at ff_hot
xpdn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum device

* MODULATOR CLOCK
xcap nclk clk_in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND2 first stage of the clock gate
xcbp nclk pdb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NAND2 enable input
xcan nclk clk_in cs vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pair matches the pfet pull-up
xcbn cs pdb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked enable device
xcop clk nclk vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ drives the latch clock gates with edges near 0.2 ns
xcon clk nclk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pulls clk low, also in power-down

* LO INPUT INVERTER
xinp lo_b lo_in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one NOR input only
xinn lo_b lo_in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one NOR input only

* LO PHASE NOR3
xa1p a1 pd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ NOR3 stack, slow edges are fine at 220 kHz
xa2p a2 lo_b a1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ NOR3 stack
xa3p phi_lo lob_done a2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ NOR3 stack
xa1n phi_lo pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NOR3 pull-down
xa2n phi_lo lo_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NOR3 pull-down
xa3n phi_lo lob_done vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NOR3 pull-down

* LOB PHASE NOR3
xb1p b1 pd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as the lo phase NOR3
xb2p b2 lo_in b1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as the lo phase NOR3
xb3p phi_lob lo_done b2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as the lo phase NOR3
xb1n phi_lob pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the lo phase NOR3
xb2n phi_lob lo_in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the lo phase NOR3
xb3n phi_lob lo_done vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the lo phase NOR3

* LO PHASE DRIVERS
xl1p lo_x phi_lo vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ predriver for both lo outputs
xl1n lo_x phi_lo vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ predriver for both lo outputs
xl2p lon lo_x vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lon drives two 40 um nfet gates
xl2n lon lo_x vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lon drives two 40 um nfet gates
xl3p lo_y lo_x vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ predriver for lop
xl3n lo_y lo_x vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ predriver for lop
xl4p lop lo_y vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.25 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ lop drives two 80 um pfet gates, edge matched to lon
xl4n lop lo_y vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ lop drives two 80 um pfet gates, edge matched to lon
xl5p lo_done lop vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ senses lop so the lob phase waits until both lo drives are off
xl5n lo_done lop vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ feedback sense inverter

* LOB PHASE DRIVERS
xm1p lob_x phi_lob vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as the lo phase drivers
xm1n lob_x phi_lob vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the lo phase drivers
xm2p lobn lob_x vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as the lo phase drivers
xm2n lobn lob_x vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as the lo phase drivers
xm3p lob_y lob_x vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as the lo phase drivers
xm3n lob_y lob_x vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as the lo phase drivers
xm4p lobp lob_y vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.25 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ same as the lo phase drivers
xm4n lobp lob_y vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ same as the lo phase drivers
xm5p lob_done lobp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the lo phase drivers
xm5n lob_done lobp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the lo phase drivers

.ends clock_buffer
