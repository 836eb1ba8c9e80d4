* ============================================================
*  ota.spice   inverter-based fully differential OTA
* ============================================================

.subckt ota inp inn outp outn vdd vss

* input
XNA1  xp   inp  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 m=4
XPA1  xp   inp  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 m=4
XNA2  xn   inn  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 m=4
XPA2  xn   inn  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 m=4

* input averaging
XNB1  cmi  inp  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 m=2
XPB1  cmi  inp  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 m=2
XNB2  cmi  inn  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 m=2
XPB2  cmi  inn  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 m=2
XNB3  cmi  cmi  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 m=5
XPB3  cmi  cmi  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 m=5

* output averaging
XNB4  cmo  outp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 m=1
XPB4  cmo  outp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 m=1
XNB5  cmo  outn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 m=1
XPB5  cmo  outn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 m=1
XNB6  cmo  cmo  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 m=6
XPB6  cmo  cmo  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 m=6

* common-mode feedforward
XNF1  xp   cmi  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 m=6
XPF1  xp   cmi  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 m=6
XNF2  xn   cmi  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 m=6
XPF2  xn   cmi  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 m=6

* common-mode feedback
XNR1  xp   cmo  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 m=13
XPR1  xp   cmo  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 m=13
XNR2  xn   cmo  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 m=13
XPR2  xn   cmo  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 m=13

* crossed output
XNC1  outn xp   vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.25 m=20
XPC1  outn xp   vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 m=20
XNC2  outp xn   vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.25 m=20
XPC2  outp xn   vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 m=20

* Miller compensation
XCC1  xp   outn sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCC2  xn   outp sky130_fd_pr__cap_mim_m3_1 w=20 l=20

.ends ota
