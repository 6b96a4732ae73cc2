* armox ramp generator

.subckt armox_ramp vdd vss iin vstart rst wide ramp

* invert wide
xi1 wide_n wide vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xi2 wide_n wide vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* input diode
* The cascode gates share the unit's gate line. The short, wide cascode has a lower |Vgs|,
* so the unit keeps about 0.3 V across it with no second bias line.
xin1 in1 iin vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=20 as=0.348 ad=0.348 ps=2.98 pd=2.98  $ four in series, 96 um2 a unit, Vov near 0.4 V at 86 nA
xin2 in2 iin in1 vdd sky130_fd_pr__pfet_01v8 w=1.2 l=20 as=0.348 ad=0.348 ps=2.98 pd=2.98
xin3 in3 iin in2 vdd sky130_fd_pr__pfet_01v8 w=1.2 l=20 as=0.348 ad=0.348 ps=2.98 pd=2.98
xin4 ins iin in3 vdd sky130_fd_pr__pfet_01v8 w=1.2 l=20 as=0.348 ad=0.348 ps=2.98 pd=2.98
xinc iin iin ins vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

* fine unit, always on
xu01 u01 iin vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=20 as=0.348 ad=0.348 ps=2.98 pd=2.98
xu02 u02 iin u01 vdd sky130_fd_pr__pfet_01v8 w=1.2 l=20 as=0.348 ad=0.348 ps=2.98 pd=2.98
xu03 u03 iin u02 vdd sky130_fd_pr__pfet_01v8 w=1.2 l=20 as=0.348 ad=0.348 ps=2.98 pd=2.98
xu04 u0s iin u03 vdd sky130_fd_pr__pfet_01v8 w=1.2 l=20 as=0.348 ad=0.348 ps=2.98 pd=2.98
xu0c ramp iin u0s vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

* wide units, steered to the ramp or dumped to vss
* The ramp side is a transmission gate, since an NMOS alone cannot pass the top of a wide
* ramp at ff_cold.
xu11 u11 iin vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=20 as=0.348 ad=0.348 ps=2.98 pd=2.98
xu12 u12 iin u11 vdd sky130_fd_pr__pfet_01v8 w=1.2 l=20 as=0.348 ad=0.348 ps=2.98 pd=2.98
xu13 u13 iin u12 vdd sky130_fd_pr__pfet_01v8 w=1.2 l=20 as=0.348 ad=0.348 ps=2.98 pd=2.98
xu14 u1s iin u13 vdd sky130_fd_pr__pfet_01v8 w=1.2 l=20 as=0.348 ad=0.348 ps=2.98 pd=2.98
xu1c u1o iin u1s vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
x1on ramp wide u1o vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
x1onp ramp wide_n u1o vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
x1off vss wide_n u1o vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 as=0.145 ad=0.145 ps=1.58 pd=1.58

xu21 u21 iin vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=20 as=0.348 ad=0.348 ps=2.98 pd=2.98
xu22 u22 iin u21 vdd sky130_fd_pr__pfet_01v8 w=1.2 l=20 as=0.348 ad=0.348 ps=2.98 pd=2.98
xu23 u23 iin u22 vdd sky130_fd_pr__pfet_01v8 w=1.2 l=20 as=0.348 ad=0.348 ps=2.98 pd=2.98
xu24 u2s iin u23 vdd sky130_fd_pr__pfet_01v8 w=1.2 l=20 as=0.348 ad=0.348 ps=2.98 pd=2.98
xu2c u2o iin u2s vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
x2on ramp wide u2o vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
x2onp ramp wide_n u2o vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
x2off vss wide_n u2o vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 as=0.145 ad=0.145 ps=1.58 pd=1.58

xu31 u31 iin vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=20 as=0.348 ad=0.348 ps=2.98 pd=2.98
xu32 u32 iin u31 vdd sky130_fd_pr__pfet_01v8 w=1.2 l=20 as=0.348 ad=0.348 ps=2.98 pd=2.98
xu33 u33 iin u32 vdd sky130_fd_pr__pfet_01v8 w=1.2 l=20 as=0.348 ad=0.348 ps=2.98 pd=2.98
xu34 u3s iin u33 vdd sky130_fd_pr__pfet_01v8 w=1.2 l=20 as=0.348 ad=0.348 ps=2.98 pd=2.98
xu3c u3o iin u3s vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
x3on ramp wide u3o vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
x3onp ramp wide_n u3o vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
x3off vss wide_n u3o vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 as=0.145 ad=0.145 ps=1.58 pd=1.58

* reset to vstart
xrs ramp rst vstart vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ 1.1 kohm at ss_cold, a few pA off at ff_hot

* C_RAMP, 10 pF
* C_R in series with VX adds about 11 pF while the ramp runs. Keeping C_RAMP the larger
* part holds VX's nonlinear load (preamp1's gate) off the range ratio.
xc1 ramp vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xc2 ramp vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xc3 ramp vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xc4 ramp vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xc5 ramp vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xc6 ramp vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7

Cw_iin iin vss 20f
Cw_ramp ramp vss 30f

.ends armox_ramp
