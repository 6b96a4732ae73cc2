* armox input network and preamp1

.subckt armox_front vdd vss vsens vref ramp ph_sens ph_gnd az1 d7 d6 d5 d4 d3 d2 d1 d0 vcm ib out1

* sample the sensor on C_S
xcs_0 vx plate sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66  $ 50 DAC units, 13.9 pF, sized for kT/C
xcs_1 vx plate sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xcs_2 vx plate sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xcs_3 vx plate sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xcs_4 vx plate sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xcs_5 vx plate sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xcs_6 vx plate sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xcs_7 vx plate sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xcs_8 vx plate sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xcs_9 vx plate sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xcs_10 vx plate sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xcs_11 vx plate sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xcs_12 vx plate sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xcs_13 vx plate sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xcs_14 vx plate sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xcs_15 vx plate sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xcs_16 vx plate sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xcs_17 vx plate sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xcs_18 vx plate sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xcs_19 vx plate sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xcs_20 vx plate sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xcs_21 vx plate sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xcs_22 vx plate sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xcs_23 vx plate sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xcs_24 vx plate sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xcs_25 vx plate sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xcs_26 vx plate sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xcs_27 vx plate sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xcs_28 vx plate sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xcs_29 vx plate sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xcs_30 vx plate sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xcs_31 vx plate sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xcs_32 vx plate sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xcs_33 vx plate sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xcs_34 vx plate sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xcs_35 vx plate sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xcs_36 vx plate sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xcs_37 vx plate sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xcs_38 vx plate sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xcs_39 vx plate sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xcs_40 vx plate sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xcs_41 vx plate sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xcs_42 vx plate sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xcs_43 vx plate sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xcs_44 vx plate sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xcs_45 vx plate sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xcs_46 vx plate sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xcs_47 vx plate sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xcs_48 vx plate sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xcs_49 vx plate sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66

* couple the ramp through C_R
xcr_0 vx ramp sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66  $ 65 units, 1.3 x C_S
xcr_1 vx ramp sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xcr_2 vx ramp sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xcr_3 vx ramp sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xcr_4 vx ramp sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xcr_5 vx ramp sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xcr_6 vx ramp sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xcr_7 vx ramp sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xcr_8 vx ramp sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xcr_9 vx ramp sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xcr_10 vx ramp sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xcr_11 vx ramp sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xcr_12 vx ramp sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xcr_13 vx ramp sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xcr_14 vx ramp sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xcr_15 vx ramp sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xcr_16 vx ramp sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xcr_17 vx ramp sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xcr_18 vx ramp sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xcr_19 vx ramp sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xcr_20 vx ramp sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xcr_21 vx ramp sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xcr_22 vx ramp sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xcr_23 vx ramp sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xcr_24 vx ramp sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xcr_25 vx ramp sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xcr_26 vx ramp sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xcr_27 vx ramp sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xcr_28 vx ramp sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xcr_29 vx ramp sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xcr_30 vx ramp sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xcr_31 vx ramp sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xcr_32 vx ramp sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xcr_33 vx ramp sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xcr_34 vx ramp sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xcr_35 vx ramp sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xcr_36 vx ramp sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xcr_37 vx ramp sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xcr_38 vx ramp sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xcr_39 vx ramp sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xcr_40 vx ramp sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xcr_41 vx ramp sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xcr_42 vx ramp sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xcr_43 vx ramp sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xcr_44 vx ramp sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xcr_45 vx ramp sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xcr_46 vx ramp sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xcr_47 vx ramp sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xcr_48 vx ramp sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xcr_49 vx ramp sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xcr_50 vx ramp sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xcr_51 vx ramp sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xcr_52 vx ramp sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xcr_53 vx ramp sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xcr_54 vx ramp sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xcr_55 vx ramp sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xcr_56 vx ramp sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xcr_57 vx ramp sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xcr_58 vx ramp sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xcr_59 vx ramp sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xcr_60 vx ramp sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xcr_61 vx ramp sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xcr_62 vx ramp sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xcr_63 vx ramp sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66
xcr_64 vx ramp sky130_fd_pr__cap_mim_m3_1 w=11.66 l=11.66

* switch the plate to the sensor
xsi_n ph_sens_b ph_sens vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xsi_p ph_sens_b ph_sens vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xs_n plate ph_sens vsens vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ carries the low half of the range
xs_p plate ph_sens_b vsens vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 as=4.64 ad=4.64 ps=32.58 pd=32.58  $ 3.2 kohm worst near 0.76 V at ss_cold

* switch the plate to ground
xg_n plate ph_gnd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ tau 3 ns on C_S

* subtract the baseline
xdac vdd vss vref d7 d6 d5 d4 d3 d2 d1 d0 vx armox_dac

* amplify VX, auto-zeroed inside preamp1
xpre vdd vss vx vcm out1 az1 ib armox_preamp

.ends armox_front
