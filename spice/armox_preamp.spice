* armox preamplifier
.subckt armox_preamp vdd vss inn inp out az ib

* bias diode, a self-cascode pair
xm_bias bias_mid ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ long top device stays saturated
xm_bias_cas ib ib bias_mid vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 as=4.64 ad=4.64 ps=32.58 pd=32.58  $ W/L 32x the top one, so it runs below threshold

* tail, seven times the bias
xm_tail tail_mid ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=4 nf=7 as=2.32 ad=2.32 ps=4.32 pd=4.32
xm_tail_cas tail ib tail_mid vdd sky130_fd_pr__pfet_01v8_lvt w=112 l=1 nf=7 as=18.56 ad=18.56 ps=18.32 pd=18.32  $ cascode for rail rejection

* input pair, bodies on the common source
xm_inp mirror inp tail tail sky130_fd_pr__pfet_01v8_lvt w=160 l=2 nf=8 as=23.2 ad=23.2 ps=87.16 pd=87.16  $ L = 2 keeps the gain without cascodes
xm_inn out inn tail tail sky130_fd_pr__pfet_01v8_lvt w=160 l=2 nf=8 as=23.2 ad=23.2 ps=87.16 pd=87.16

* mirror load, degenerated
* gm*R near 3 at 8.75 uA takes the load's noise power to about 0.44 of the bare mirror's.
xm_mirror mirror mirror src_m vss sky130_fd_pr__nfet_01v8_lvt w=40 l=5 nf=2 as=11.6 ad=5.8 ps=41.16 pd=0.58  $ lvt keeps the diode near 0.6 V with the drop
xm_load out mirror src_l vss sky130_fd_pr__nfet_01v8_lvt w=40 l=5 nf=2 as=11.6 ad=5.8 ps=41.16 pd=0.58
xr_m src_m vss vss sky130_fd_pr__res_high_po w=0.69 l=30  $ about 15 kohm, 0.13 V drop
xr_l src_l vss vss sky130_fd_pr__res_high_po w=0.69 l=30

* auto-zero switch
xm_az out az inn vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ long channel for leakage, NMOS alone keeps inn off the n-well

.ends armox_preamp
