* mextalk review study: an inv_2 victim falling against four buf_8 aggressors rising on 150 um met2
.lib "${models}" ${process}

* the kit's own netlist of the cells
${netlist}

.temp ${temp}
.param vdd=${vdd}

* Both inputs start their straight ramp at t_edge; ramp is the full swing of a ramp
* whose 20-80 % time is the slew.
.param t_edge=100p slew=${slew} ramp={slew*${ramp_factor}}

* 1 while the aggressors rise, 0 to hold them quiet at 0
.param aggressor_swing=1

* met2 at minimum width. Sheet resistance 125 milliohm per square, from the nominal
* extract style of the kit's Magic technology file (resist allm2/metal2), over 0.14 um.
.param sheet_met2=0.125 width_met2=0.14
.param r_per_um={sheet_met2/width_met2} cg_per_um=40e-18 cm_per_um=115e-18
.param length_um=150 sections=20

.option reltol=1e-4

vpwr vpwr 0 {vdd}

* victim and aggressor inputs
vv vin 0 pwl(0 0 {t_edge} 0 {t_edge + ramp} {vdd})
va ain 0 pwl(0 0 {t_edge} 0 {t_edge + ramp} {vdd*aggressor_swing})

* drivers
xdv vin 0 0 vpwr vpwr v0 sky130_fd_sc_hd__inv_2
xda1 ain 0 0 vpwr vpwr a1_0 sky130_fd_sc_hd__buf_8
xda2 ain 0 0 vpwr vpwr a2_0 sky130_fd_sc_hd__buf_8
xda3 ain 0 0 vpwr vpwr a3_0 sky130_fd_sc_hd__buf_8
xda4 ain 0 0 vpwr vpwr a4_0 sky130_fd_sc_hd__buf_8

* One right-L section of all five lines: resistance first, then the capacitance to
* ground and from each aggressor to the victim at the far side.
.subckt section v a1 a2 a3 a4 vo a1o a2o a3o a4o
.param rs={r_per_um*length_um/sections} cgs={cg_per_um*length_um/sections} cms={cm_per_um*length_um/sections}
rv v vo {rs}
r1 a1 a1o {rs}
r2 a2 a2o {rs}
r3 a3 a3o {rs}
r4 a4 a4o {rs}
cgv vo 0 {cgs}
cg1 a1o 0 {cgs}
cg2 a2o 0 {cgs}
cg3 a3o 0 {cgs}
cg4 a4o 0 {cgs}
cm1 a1o vo {cms}
cm2 a2o vo {cms}
cm3 a3o vo {cms}
cm4 a4o vo {cms}
.ends section

* the lines, 20 sections
xs1 v0 a1_0 a2_0 a3_0 a4_0 v1 a1_1 a2_1 a3_1 a4_1 section
xs2 v1 a1_1 a2_1 a3_1 a4_1 v2 a1_2 a2_2 a3_2 a4_2 section
xs3 v2 a1_2 a2_2 a3_2 a4_2 v3 a1_3 a2_3 a3_3 a4_3 section
xs4 v3 a1_3 a2_3 a3_3 a4_3 v4 a1_4 a2_4 a3_4 a4_4 section
xs5 v4 a1_4 a2_4 a3_4 a4_4 v5 a1_5 a2_5 a3_5 a4_5 section
xs6 v5 a1_5 a2_5 a3_5 a4_5 v6 a1_6 a2_6 a3_6 a4_6 section
xs7 v6 a1_6 a2_6 a3_6 a4_6 v7 a1_7 a2_7 a3_7 a4_7 section
xs8 v7 a1_7 a2_7 a3_7 a4_7 v8 a1_8 a2_8 a3_8 a4_8 section
xs9 v8 a1_8 a2_8 a3_8 a4_8 v9 a1_9 a2_9 a3_9 a4_9 section
xs10 v9 a1_9 a2_9 a3_9 a4_9 v10 a1_10 a2_10 a3_10 a4_10 section
xs11 v10 a1_10 a2_10 a3_10 a4_10 v11 a1_11 a2_11 a3_11 a4_11 section
xs12 v11 a1_11 a2_11 a3_11 a4_11 v12 a1_12 a2_12 a3_12 a4_12 section
xs13 v12 a1_12 a2_12 a3_12 a4_12 v13 a1_13 a2_13 a3_13 a4_13 section
xs14 v13 a1_13 a2_13 a3_13 a4_13 v14 a1_14 a2_14 a3_14 a4_14 section
xs15 v14 a1_14 a2_14 a3_14 a4_14 v15 a1_15 a2_15 a3_15 a4_15 section
xs16 v15 a1_15 a2_15 a3_15 a4_15 v16 a1_16 a2_16 a3_16 a4_16 section
xs17 v16 a1_16 a2_16 a3_16 a4_16 v17 a1_17 a2_17 a3_17 a4_17 section
xs18 v17 a1_17 a2_17 a3_17 a4_17 v18 a1_18 a2_18 a3_18 a4_18 section
xs19 v18 a1_18 a2_18 a3_18 a4_18 v19 a1_19 a2_19 a3_19 a4_19 section
xs20 v19 a1_19 a2_19 a3_19 a4_19 v20 a1_20 a2_20 a3_20 a4_20 section

* receivers
xrv v20 0 0 vpwr vpwr vy sky130_fd_sc_hd__inv_2
xr1 a1_20 0 0 vpwr vpwr a1y sky130_fd_sc_hd__inv_2
xr2 a2_20 0 0 vpwr vpwr a2y sky130_fd_sc_hd__inv_2
xr3 a3_20 0 0 vpwr vpwr a3y sky130_fd_sc_hd__inv_2
xr4 a4_20 0 0 vpwr vpwr a4y sky130_fd_sc_hd__inv_2

.tran 1p 1.1n 0 1p
.end
