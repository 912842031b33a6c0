* DIPSHA top level

.subckt dipsha vinp vinn voutp voutn vcm iref ck rst_n trim_x trim_y chy ready vdd vss
xsha vinp vinn voutp voutn vcm iref ck rst_sync_n trim_x_q trim_y_q chy vdd vss dipsha_sha
xctl ck rst_n trim_x trim_y rst_sync_n trim_x_q trim_y_q ready vdd vss dipsha_ctl

* estimated wire loads of the control logic's outputs
cw_rst_sync_n rst_sync_n vss 10f
cw_trim_x_q trim_x_q vss 10f
cw_trim_y_q trim_y_q vss 10f
cw_ready ready vss 10f
.ends

* control logic as its synthesised netlist of the kit's cells, written by make netlist
.include ../build/dipsha_ctl.spice
