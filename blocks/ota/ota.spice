* ============================================================
*  ota.spice   inverter-based fully differential OTA
* ============================================================

.subckt ota inp inn outp outn vdd vss

* group A input
XNA1 xp  inp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 m=2
XPA1 xp  inp vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 m=2
XNA2 xn  inn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 m=2
XPA2 xn  inn vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 m=2

* group B input averaging
XNB1 cmi inp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 m=2
XPB1 cmi inp vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 m=2
XNB2 cmi inn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 m=2
XPB2 cmi inn vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 m=2
XNB3 cmi cmi vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 m=2
XPB3 cmi cmi vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 m=2

* group B output averaging
XNB4 cmo outp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 m=2
XPB4 cmo outp vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 m=2
XNB5 cmo outn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 m=2
XPB5 cmo outn vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 m=2
XNB6 cmo cmo vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 m=2
XPB6 cmo cmo vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 m=2

* CMFF
XNF1 xp  cmi vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 m=2
XPF1 xp  cmi vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 m=2
XNF2 xn  cmi vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 m=2
XPF2 xn  cmi vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 m=2

* CMFB
XNR1 xp  cmo vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 m=2
XPR1 xp  cmo vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 m=2
XNR2 xn  cmo vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 m=2
XPR2 xn  cmo vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 m=2

* group C crossed output
XNC1 outn xp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 m=2
XPC1 outn xp vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 m=2
XNC2 outp xn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 m=2
XPC2 outp xn vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.35 m=2

.ends ota
