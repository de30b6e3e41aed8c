* hand-written test netlist: a capacitor whose value is a word

.subckt core vdd vss trk bot inp inn outp outn
X0 outp xswp_gate inp vss sg13_lv_nmos w=1.5u l=0.13u
Cw0 outp xswp_gate 0.1f
Cw1 outp xswp_boot_top fast
.ends core
