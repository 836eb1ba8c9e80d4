* written by: tclsh blocks/arcpf/netlists.tcl from blocks/arcpf/sections.csv
.subckt arcpf_s1 i_p q_p i_n q_n oi_p oq_p oi_n oq_n vcm vdd vss
Xres i_p q_p i_n q_n vi_p vq_p vi_n vq_n oi_p oq_p oi_n oq_n vss arcpf_res_s1
Xcap i_p q_p i_n q_n vi_p vq_p vi_n vq_n oi_p oq_p oi_n oq_n vss arcpf_cap_s1
Xota_i vi_p vi_n oi_p oi_n vdd vss ota
Xota_q vq_p vq_n oq_p oq_n vdd vss ota
* replica of the OTA's unit inverter, diode-connected
Xrep_n vcm vcm vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.50
Xrep_p vcm vcm vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.50
.ends arcpf_s1
