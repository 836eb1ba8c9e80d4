* ============================================================
*  ota.spice   inverter-based fully differential OTA
* ============================================================
* Unit inverter for groups A, B, CMFF and CMFB: nfet 0.84, pfet 2.52, l 0.5.
* Counts set the ratios, so every such inverter has the same trip point.

.subckt ota inp inn outp outn vdd vss

* group A input
XNA1  xp   inp  vss vss sky130_fd_pr__nfet_01v8 w=0.84  l=0.5  m=4
XPA1  xp   inp  vdd vdd sky130_fd_pr__pfet_01v8 w=2.52  l=0.5  m=4
XNA2  xn   inn  vss vss sky130_fd_pr__nfet_01v8 w=0.84  l=0.5  m=4
XPA2  xn   inn  vdd vdd sky130_fd_pr__pfet_01v8 w=2.52  l=0.5  m=4

* group B input averaging
XNB1  cmi  inp  vss vss sky130_fd_pr__nfet_01v8 w=0.84  l=0.5  m=1
XPB1  cmi  inp  vdd vdd sky130_fd_pr__pfet_01v8 w=2.52  l=0.5  m=1
XNB2  cmi  inn  vss vss sky130_fd_pr__nfet_01v8 w=0.84  l=0.5  m=1
XPB2  cmi  inn  vdd vdd sky130_fd_pr__pfet_01v8 w=2.52  l=0.5  m=1
XNB3  cmi  cmi  vss vss sky130_fd_pr__nfet_01v8 w=0.84  l=0.5  m=1
XPB3  cmi  cmi  vdd vdd sky130_fd_pr__pfet_01v8 w=2.52  l=0.5  m=1

* group B output averaging
XNB4  cmo  outp vss vss sky130_fd_pr__nfet_01v8 w=0.84  l=0.5  m=1
XPB4  cmo  outp vdd vdd sky130_fd_pr__pfet_01v8 w=2.52  l=0.5  m=1
XNB5  cmo  outn vss vss sky130_fd_pr__nfet_01v8 w=0.84  l=0.5  m=1
XPB5  cmo  outn vdd vdd sky130_fd_pr__pfet_01v8 w=2.52  l=0.5  m=1
XNB6  cmo  cmo  vss vss sky130_fd_pr__nfet_01v8 w=0.84  l=0.5  m=8
XPB6  cmo  cmo  vdd vdd sky130_fd_pr__pfet_01v8 w=2.52  l=0.5  m=8

* common-mode feedforward
XNF1  xp   cmi  vss vss sky130_fd_pr__nfet_01v8 w=0.84  l=0.5  m=2
XPF1  xp   cmi  vdd vdd sky130_fd_pr__pfet_01v8 w=2.52  l=0.5  m=2
XNF2  xn   cmi  vss vss sky130_fd_pr__nfet_01v8 w=0.84  l=0.5  m=2
XPF2  xn   cmi  vdd vdd sky130_fd_pr__pfet_01v8 w=2.52  l=0.5  m=2

* common-mode feedback
XNR1  xp   cmo  vss vss sky130_fd_pr__nfet_01v8 w=0.84  l=0.5  m=5
XPR1  xp   cmo  vdd vdd sky130_fd_pr__pfet_01v8 w=2.52  l=0.5  m=5
XNR2  xn   cmo  vss vss sky130_fd_pr__nfet_01v8 w=0.84  l=0.5  m=5
XPR2  xn   cmo  vdd vdd sky130_fd_pr__pfet_01v8 w=2.52  l=0.5  m=5

* group C crossed output
XNC1  outn xp   vss vss sky130_fd_pr__nfet_01v8 w=5.04  l=0.35 m=8
XPC1  outn xp   vdd vdd sky130_fd_pr__pfet_01v8 w=10.08 l=0.35 m=8
XNC2  outp xn   vss vss sky130_fd_pr__nfet_01v8 w=5.04  l=0.35 m=8
XPC2  outp xn   vdd vdd sky130_fd_pr__pfet_01v8 w=10.08 l=0.35 m=8

* Miller capacitors, bottom plate on the output
XCC1  xp   outn sky130_fd_pr__cap_mim_m3_1      w=15    l=15   m=1
XCC2  xn   outp sky130_fd_pr__cap_mim_m3_1      w=15    l=15   m=1

.ends ota
