* armox preamplifier
.subckt armox_preamp vdd vss inn inp out az ib

* bias diode, a self-cascode pair
xm_bias bias_mid ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ long top device stays saturated
xm_bias_cas ib ib bias_mid vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 as=4.64 ad=4.64 ps=32.58 pd=32.58  $ W/L 32x the top one, so it runs below threshold

* tail, seven times the bias
xm_tail tail_mid ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=4 nf=7 as=2.32 ad=2.32 ps=4.32 pd=4.32
xm_tail_cas tail ib tail_mid vdd sky130_fd_pr__pfet_01v8_lvt w=112 l=1 nf=7 as=18.56 ad=18.56 ps=18.32 pd=18.32  $ cascode for rail rejection

* input pair, bodies on the common source
xm_inp drain_p inp tail tail sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=4 as=17.4 ad=11.6 ps=41.74 pd=1.16  $ 80 um2 for 1/f noise, gm/Id near 15
xm_inn drain_n inn tail tail sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=4 as=17.4 ad=11.6 ps=41.74 pd=1.16  $ 80 um2 for 1/f noise, gm/Id near 15

* cascodes, gates on vss
* Their sources sit one Vsg above ground, near 0.6 V, between the pair and the AZ
* point of out near vcm. Gating them from vcm instead couples out into the shared vcm.
xm_inp_cas mirror vss drain_p tail sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=2 as=6.96 ad=3.48 ps=25.16 pd=0.58  $ Vsg near 0.6 V leaves about 0.2 V to the pair and to itself
xm_inn_cas out vss drain_n tail sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=2 as=6.96 ad=3.48 ps=25.16 pd=0.58  $ Vsg near 0.6 V leaves about 0.2 V to the pair and to itself

* mirror load
xm_mirror mirror mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=5 nf=2 as=11.6 ad=5.8 ps=41.16 pd=0.58  $ lvt keeps the diode near 0.5 V, long for gain
xm_load out mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=5 nf=2 as=11.6 ad=5.8 ps=41.16 pd=0.58

* auto-zero switch
xm_az out az inn vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ long channel for leakage, NMOS alone keeps inn off the n-well

Cw_tail tail vss 10f
Cw_mirror mirror vss 5f
.ends armox_preamp
