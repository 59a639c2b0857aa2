.subckt int_opamp vdd vss pd ib inp inn outp outn vcm

* POWER-DOWN INVERTER
xm_pdinv_p enable pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum logic size
xm_pdinv_n enable pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum logic size

* BIAS
xm_ref ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ LVT and wide, so ib stays above 0.6 V for the bias sink at 1.62 V
xm_mirror nbias ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 1:1 copy into the NMOS reference
xm_nref nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ unit for the tail and sink mirrors, about 0.15 V overdrive

* INPUT STAGE
xm_tail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 40 uA, stays saturated with the input common mode at 0.78 V
xm_inp stage1n inp tail vss sky130_fd_pr__nfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ near weak inversion for gm, L = 1 for first-stage gain
xm_inn stage1p inn tail vss sky130_fd_pr__nfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ matches xm_inp
xm_loadp stage1n cmgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 2x the CMFB diode, L = 2 for first-stage gain
xm_loadn stage1p cmgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ matches xm_loadp

* OUTPUT STAGE
* The LVT drivers leak over 100 nA each at ff_hot with their gates at vdd, so a standard-threshold
* header cuts them off in power-down. Both drivers share it, so it degenerates only common mode.
xm_header drvsrc pd vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ about 25 mV drop at 320 uA
xm_drvp outp stage1n drvsrc vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=1 ad=37.12 as=37.12 pd=256.58 ps=256.58  $ LVT, 160 uA at small overdrive keeps the first stage near 0.85 V at 1.62 V, L = 1 for gain
xm_drvn outn stage1p drvsrc vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=1 ad=37.12 as=37.12 pd=256.58 ps=256.58  $ matches xm_drvp
xm_sinkp outp nbias vss vss sky130_fd_pr__nfet_01v8 w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58  $ 16x the reference, 160 uA
xm_sinkn outn nbias vss vss sky130_fd_pr__nfet_01v8 w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58  $ matches xm_sinkp

* MILLER COMPENSATION
xr_zp stage1n zerop vss sky130_fd_pr__res_high_po w=1 l=3.44  $ 1.5 kOhm, above 1/gm of the driver so the zero is in the left half plane
xr_zn stage1p zeron vss sky130_fd_pr__res_high_po w=1 l=3.44  $ matches xr_zp
xc_cp zerop outp sky130_fd_pr__cap_mim_m3_1 w=31 l=31  $ 1.94 pF sets GBW near 30 MHz
xc_cn zeron outn sky130_fd_pr__cap_mim_m3_1 w=31 l=31  $ matches xc_cp

* COMMON-MODE FEEDBACK
xr_cmp outp cmsense vss sky130_fd_pr__res_high_po w=0.35 l=199.74  $ 200 kOhm, light next to the output stage
xr_cmn outn cmsense vss sky130_fd_pr__res_high_po w=0.35 l=199.74  $ matches xr_cmp
xc_cmp outp cmsense sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ 0.2 pF bypass cancels the sense pole
xc_cmn outn cmsense sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ matches xc_cmp
xm_cmtail cmtail nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 20 uA
xm_cmsense cmgate cmsense cmtail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ LVT keeps the tail saturated at 0.9 V input
xm_cmref cmref vcm cmtail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matches xm_cmsense
xm_cmdiode cmgate cmgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ half of a first-stage load
xm_cmdummy cmref cmref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ balances xm_cmdiode

* POWER-DOWN CLAMPS
xm_clamp_ib ib enable vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ switch only
xm_clamp_nbias nbias pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ switch only
xm_clamp_cmgate cmgate enable vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ switch only
xm_clamp_cmref cmref enable vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ switch only
xm_clamp_stage1p stage1p enable vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ turns the output driver off
xm_clamp_stage1n stage1n enable vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ turns the output driver off

.ends int_opamp
