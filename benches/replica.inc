* ============================================================
*  replica.inc   unit inverter replica for source levels
* ============================================================
* Same nfet and pfet as the OTA's unit inverter (blocks/ota/ota.spice),
* diode-connected, so it sits at the trip point of groups A and B. The
* sections carry the same replica on their vcm port.

.subckt trip_replica trip vdd vss
XRn trip trip vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 m=1
XRp trip trip vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.5 m=1
.ends trip_replica
