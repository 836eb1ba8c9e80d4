* ============================================================
*  header.spice   stand-in for the signoff header
* ============================================================
* The stand-in cells hold plain C elements only, so no kit models are
* included. The lines follow those of a typical-corner header.
.option seed=1
.temp 27
.param vdd=1.8
