* cmbrk.awk case: an OTA netlist in the extracted style, with a
* continued line and a second subcircuit that must pass unchanged
.subckt other a b
XB6 cmo cmo vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.5 m=8
.ends other
.subckt ota inp inn outp outn vdd vss
XB4n vss outp__t17 cmo__t1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5
XB4p cmo__t0 outp__t18 vdd vdd
+ sky130_fd_pr__pfet_01v8 w=2.52 l=0.5
XB5n cmo__t35 outn__t17 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5
XB5p vdd outn__t18 cmo__t34 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.5
XB6 cmo cmo vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.5 m=8
XC outp__t2 xn vss vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.35
XD cmoa outp__t3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5
R1 outp__t17 outp__t18 12.5
.ends ota
