* armox V-to-I converter

.subckt armox_vi vdd vss vref ib iout

* mirror ib into the tail
xb1 ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xb2 nt ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xb3 nt nt vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58
xb4 tail nt vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 as=4.64 ad=4.64 ps=32.58 pd=32.58  $ 2 uA, wide so it stays saturated at ss_cold

* first stage
xa1 d1 fb tail vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ NMOS pair for the 1.024 V input, gm 14 uS against 38 uS in the pass device
xa2 out1 vref tail vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xa3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ lvt keeps out1 above the pair's drains at ss_cold
xa4 out1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58

* second stage, the pass device in five units
xp1 fb out1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=6 as=1.74 ad=1.74 ps=12.58 pd=12.58
xp2 fb out1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=6 as=1.74 ad=1.74 ps=12.58 pd=12.58
xp3 fb out1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=6 as=1.74 ad=1.74 ps=12.58 pd=12.58
xp4 fb out1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=6 as=1.74 ad=1.74 ps=12.58 pd=12.58
xp5 fb out1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=6 as=1.74 ad=1.74 ps=12.58 pd=12.58

* compensate
xcc cc out1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF, crossover near 1 MHz
xrz fb cc vss sky130_fd_pr__res_high_po w=0.69 l=52  $ 25 kohm, near 1/gm of the pass device, cancels the zero

* set I_R
xr1 fb r1 vss sky130_fd_pr__res_high_po w=0.69 l=131.6  $ R = 250 kohm in four pieces
xr2 r1 r2 vss sky130_fd_pr__res_high_po w=0.69 l=131.6
xr3 r2 r3 vss sky130_fd_pr__res_high_po w=0.69 l=131.6
xr4 r3 vss vss sky130_fd_pr__res_high_po w=0.69 l=131.6

* scale down 1:5
xm1 nm out1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=6 as=1.74 ad=1.74 ps=12.58 pd=12.58  $ one unit of the pass device

* scale down 19:2
* M = 47.5 sets R*M*C_RN near 2.6e-4 s with the 21 pF ramp node and the drawn front.
* Both sides are built from one unit device, so M can be retuned by a unit.
xd1 nm nm vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 as=1.16 ad=1.16 ps=8.58 pd=8.58
xd2 nm nm vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 as=1.16 ad=1.16 ps=8.58 pd=8.58
xd3 nm nm vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 as=1.16 ad=1.16 ps=8.58 pd=8.58
xd4 nm nm vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 as=1.16 ad=1.16 ps=8.58 pd=8.58
xd5 nm nm vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 as=1.16 ad=1.16 ps=8.58 pd=8.58
xd6 nm nm vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 as=1.16 ad=1.16 ps=8.58 pd=8.58
xd7 nm nm vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 as=1.16 ad=1.16 ps=8.58 pd=8.58
xd8 nm nm vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 as=1.16 ad=1.16 ps=8.58 pd=8.58
xd9 nm nm vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 as=1.16 ad=1.16 ps=8.58 pd=8.58
xd10 nm nm vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 as=1.16 ad=1.16 ps=8.58 pd=8.58
xd11 nm nm vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 as=1.16 ad=1.16 ps=8.58 pd=8.58
xd12 nm nm vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 as=1.16 ad=1.16 ps=8.58 pd=8.58
xd13 nm nm vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 as=1.16 ad=1.16 ps=8.58 pd=8.58
xd14 nm nm vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 as=1.16 ad=1.16 ps=8.58 pd=8.58
xd15 nm nm vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 as=1.16 ad=1.16 ps=8.58 pd=8.58
xd16 nm nm vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 as=1.16 ad=1.16 ps=8.58 pd=8.58
xd17 nm nm vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 as=1.16 ad=1.16 ps=8.58 pd=8.58
xd18 nm nm vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 as=1.16 ad=1.16 ps=8.58 pd=8.58
xd19 nm nm vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 as=1.16 ad=1.16 ps=8.58 pd=8.58
xo1 iout nm vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ 64 um2 units, output near 86 nA
xo2 iout nm vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 as=1.16 ad=1.16 ps=8.58 pd=8.58

Cw_out1 out1 vss 10f
Cw_fb fb vss 20f
Cw_nm nm vss 10f

.ends armox_vi
