* cmbrk.awk case: a third averaging gate on the outp side
.subckt ota inp inn outp outn vdd vss
XB4n vss outp cmo vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5
XB4p vdd outp cmo vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.5
XB4x cmo outp__t9 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5
XB5n vss outn cmo vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5
XB5p vdd outn cmo vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.5
.ends ota
