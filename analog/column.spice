* ---------------------------------------------------------------------------
* column.spice   one ADC column, blocks and switch drivers
* ---------------------------------------------------------------------------
* Joins the leaf cells. The control inputs are logic levels on vddd; each
* goes through a kit buffer so the switches see real edges and drive.
.subckt column vdd vss vddd col ramp pd sample precharge az skew gate_main gate_rep
+ cmp_main cmp_rep

* ---------------------------------------------------------------------------
* Switch drivers on vddd
* ---------------------------------------------------------------------------
Xbpd   pd        vss vss vddd vddd pd_b        sky130_fd_sc_hd__buf_2
Xbsmp  sample    vss vss vddd vddd sample_b    sky130_fd_sc_hd__buf_2
Xbpre  pd        precharge vss vss vddd vddd precharge_b sky130_fd_sc_hd__and2b_2
* The gate precharge is a row control, so it also pulses in the rows where
* a low-resolution follower sits in power-down. Its own pd masks it, because
* the precharge followers draw about 6 uA from a column in power-down.
Xbaz   az        vss vss vddd vddd az_b        sky130_fd_sc_hd__buf_2
Xbskew skew      vss vss vddd vddd skew_b      sky130_fd_sc_hd__buf_2
Xbgm   gate_main vss vss vddd vddd gate_main_b sky130_fd_sc_hd__buf_2
Xbgr   gate_rep  vss vss vddd vddd gate_rep_b  sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------------------
* Column line load and bias
* ---------------------------------------------------------------------------
Xload  col vbn vbc vss col_load
Xbias  vdd vss pd_b sample_b gate_main_b gate_rep_b vtail_main vtail_rep
+      vbp_main vbp_rep vbn vbc vx vxs current_control

* ---------------------------------------------------------------------------
* Main and replica comparators
* ---------------------------------------------------------------------------
* The main preamp keeps its skew switch, tied off, so both carry the same
* devices and parasitic loads. Both precharge their gates over the first
* 35 clocks of tail sampling, so the kick of the precharge release has
* settled on vx and the load lines before sampling ends.
Xmain  vdd vss vx ramp col vtail_main az_b precharge_b vss    out_main preamp
Xrep   vdd vss vx ramp col vtail_rep  az_b precharge_b skew_b out_rep  preamp
Xsmain vdd vss vxs out_main vbp_main pd_b cmp_main second_stage
Xsrep  vdd vss vxs out_rep  vbp_rep  pd_b cmp_rep  second_stage

* ---------------------------------------------------------------------------
* Estimated wire loads
* ---------------------------------------------------------------------------
* ramp and col run the height of the column block, about 150 um of metal 2
Cramp  ramp       vss 15f
Ccol   col        vss 15f
Cvx    vx         vss 10f
Cvxs   vxs        vss 10f
Cvtm   vtail_main vss 5f
Cvtr   vtail_rep  vss 5f
Caz    az_b       vss 8f
Cskew  skew_b     vss 4f

.ends column
