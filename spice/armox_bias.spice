* armox bias

.subckt armox_bias vdd vss vref ib1 ib2 ib3 vcm

* beta multiplier, 1 uA a branch
xp1 bp bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58  $ lvt keeps the two stacked diodes under 1.62 V at ss_cold
xp2 nb bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58
xn1 nb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xn2 bp nb rs vss sky130_fd_pr__nfet_01v8 w=32 l=4 as=9.28 ad=9.28 ps=64.58 pd=64.58  $ K = 8 in weak inversion
xr1 rs vss vss sky130_fd_pr__res_high_po w=0.69 l=200  $ 95 kohm, I near n*Vt*ln(8)/R

* start the loop
xs1 s1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ three in series keep the pull-up near 0.1 uA
xs2 s2 vss s1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xs3 st vss s2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xs4 st nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ pulls st low once the loop runs
xs5 bp st nb vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ pulls bp down and nb up while st is high

* sink into the consumers' diodes
xo1 ib1 nb vss vss sky130_fd_pr__nfet_01v8 w=9.2 l=4 as=2.668 ad=2.668 ps=18.98 pd=18.98  $ 2.5 uA for preamp1
xo2 ib2 nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ 1.0 uA for preamp2
xo3 ib3 nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ 1.0 uA for the V-to-I op-amp

* decouple the bias lines to the rail
* The consumers' PMOS diodes hang these lines from vdd, and their routing loads them
* to vss, so without these the PMOS tails' gates lag the rail at 1 MHz.
xcb1a ib1 vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 3.6 pF on preamp1's line
xcb1b ib1 vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcb2 ib2 vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcb3 ib3 vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* divide vref by 2/5 for vcm
xd1 vref d1 vss sky130_fd_pr__res_high_po w=0.69 l=55.6  $ 26.7 kohm units, 32 kohm Thevenin
xd2 d1 d2 vss sky130_fd_pr__res_high_po w=0.69 l=55.6
xd3 d2 vcm vss sky130_fd_pr__res_high_po w=0.69 l=55.6
xd4 vcm d4 vss sky130_fd_pr__res_high_po w=0.69 l=55.6
xd5 d4 vss vss sky130_fd_pr__res_high_po w=0.69 l=55.6

* decouple vcm
* Keep at least 40 pF here: the divider's noise is sampled twice, over 10 us apart.
xc1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 23 of them, 42 pF, RC 1.8 us at ss_hot
xc2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc3 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc4 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc5 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc6 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc7 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc8 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc9 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc10 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc11 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc12 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc13 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc14 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc15 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc16 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc17 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc18 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc19 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc20 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc21 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc22 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc23 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

Cw_nb nb vss 10f
Cw_bp bp vss 10f
Cw_st st vss 5f

.ends armox_bias
