* armox compensation DAC

.subckt armox_dac vdd vss vref d7 d6 d5 d4 d3 d2 d1 d0 top

* weight the MSB side in steps of three units
xc7_0 top plate7 sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66  $ unit 279 fF, 16 x 3 units give C_D,eff = 0.96 x 50-unit C_S
xc7_1 top plate7 sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xc7_2 top plate7 sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xc7_3 top plate7 sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xc7_4 top plate7 sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xc7_5 top plate7 sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xc7_6 top plate7 sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xc7_7 top plate7 sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xc7_8 top plate7 sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xc7_9 top plate7 sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xc7_10 top plate7 sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xc7_11 top plate7 sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xc7_12 top plate7 sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xc7_13 top plate7 sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xc7_14 top plate7 sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xc7_15 top plate7 sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xc7_16 top plate7 sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xc7_17 top plate7 sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xc7_18 top plate7 sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xc7_19 top plate7 sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xc7_20 top plate7 sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xc7_21 top plate7 sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xc7_22 top plate7 sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xc7_23 top plate7 sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xc6_0 top plate6 sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xc6_1 top plate6 sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xc6_2 top plate6 sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xc6_3 top plate6 sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xc6_4 top plate6 sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xc6_5 top plate6 sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xc6_6 top plate6 sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xc6_7 top plate6 sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xc6_8 top plate6 sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xc6_9 top plate6 sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xc6_10 top plate6 sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xc6_11 top plate6 sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xc5_0 top plate5 sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xc5_1 top plate5 sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xc5_2 top plate5 sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xc5_3 top plate5 sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xc5_4 top plate5 sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xc5_5 top plate5 sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xc4_0 top plate4 sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xc4_1 top plate4 sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xc4_2 top plate4 sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66

* weight the LSB side in steps of one unit
xc3_0 bridge plate3 sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xc3_1 bridge plate3 sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xc3_2 bridge plate3 sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xc3_3 bridge plate3 sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xc3_4 bridge plate3 sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xc3_5 bridge plate3 sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xc3_6 bridge plate3 sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xc3_7 bridge plate3 sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xc2_0 bridge plate2 sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xc2_1 bridge plate2 sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xc2_2 bridge plate2 sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xc2_3 bridge plate2 sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xc1_0 bridge plate1 sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xc1_1 bridge plate1 sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xc0_0 bridge plate0 sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66

* couple the LSB side through the bridge
* The bridge is four units whose met3 plates go to top, so the bridge node sees capm plates
* only. The termination alone is off-unit: with the bridge node's own 15 fF of wiring it brings
* the bridge node to 64/3 units, and each LSB-side unit then injects 3/16 of a unit into top.
xcb_0 bridge top sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xcb_1 bridge top sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xcb_2 bridge top sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xcb_3 bridge top sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xct bridge vss sky130_fd_pr__cap_mim_m3_1 w=17.68 l=17.68  $ 636 fF = 7/3 unit less 15 fF of wiring

* bleed the bridge node
* An off NMOS gives the bridge node a DC level and an operating point. Its 2 pA at ff_hot
* moves VX by about a microvolt over a 64 us conversion.
xbleed bridge vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* drive plate 7
xi7n gate7 d7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xi7p gate7 d7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xd7p plate7 gate7 vref vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 as=1.45 ad=1.45 ps=10.58 pd=10.58  $ 2.6 kohm at ss_cold with the body on vdd
xd7t plate7 d7 vref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ NMOS half of the gate, weak near 1 V at ss_cold
xd7n plate7 gate7 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ 0.9 kohm at ss_cold

* drive plate 6
xi6n gate6 d6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xi6p gate6 d6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xd6p plate6 gate6 vref vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 as=1.45 ad=1.45 ps=10.58 pd=10.58
xd6t plate6 d6 vref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xd6n plate6 gate6 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* drive plate 5
xi5n gate5 d5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xi5p gate5 d5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xd5p plate5 gate5 vref vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 as=1.45 ad=1.45 ps=10.58 pd=10.58
xd5t plate5 d5 vref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xd5n plate5 gate5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* drive plate 4
xi4n gate4 d4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xi4p gate4 d4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xd4p plate4 gate4 vref vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 as=1.45 ad=1.45 ps=10.58 pd=10.58
xd4t plate4 d4 vref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xd4n plate4 gate4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* drive plate 3
xi3n gate3 d3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xi3p gate3 d3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xd3p plate3 gate3 vref vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 as=1.45 ad=1.45 ps=10.58 pd=10.58
xd3t plate3 d3 vref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xd3n plate3 gate3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* drive plate 2
xi2n gate2 d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xi2p gate2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xd2p plate2 gate2 vref vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 as=1.45 ad=1.45 ps=10.58 pd=10.58
xd2t plate2 d2 vref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xd2n plate2 gate2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* drive plate 1
xi1n gate1 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xi1p gate1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xd1p plate1 gate1 vref vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 as=1.45 ad=1.45 ps=10.58 pd=10.58
xd1t plate1 d1 vref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xd1n plate1 gate1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* drive plate 0
xi0n gate0 d0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xi0p gate0 d0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xd0p plate0 gate0 vref vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 as=1.45 ad=1.45 ps=10.58 pd=10.58
xd0t plate0 d0 vref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xd0n plate0 gate0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

.ends armox_dac
