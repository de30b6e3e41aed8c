* hand-written test netlist: a flat core as the extraction writes it, with known
* coupling onto the hold nodes (fF): outp own 0.2, other 0.04; outn own 0.08, other 0.003

.subckt core vdd vss trk bot inp inn outp outn
X0 outp xswp_gate inp vss sg13_lv_nmos w=1.5u l=0.13u
X1 outn xswn_gate inn vss sg13_lv_nmos w=1.5u l=0.13u
X2 xswp_boot_top xswp_boot_bot cap_cmim w=10u l=10u
X3 xswn_boot_top xswn_boot_bot cap_cmim w=10u l=10u
X4 xswp_gate vdd xswp_mid vss sg13_lv_nmos w=0.5u l=0.13u
X5 xswn_gate vdd xswn_mid vss sg13_lv_nmos w=0.5u l=0.13u
X6 xswp_gate xswp_boost_gate xswp_boot_top xswp_boot_top sg13_lv_pmos w=1u l=0.13u
X7 xswn_gate xswn_boost_gate xswn_boot_top xswn_boot_top sg13_lv_pmos w=1u l=0.13u
X8 outp botp cap_cmim w=16.28u l=16.28u
X9 outn botn cap_cmim w=16.28u l=16.28u
X10 botp bot vss vss sg13_lv_nmos w=6u l=0.13u ng=3
X11 botn bot vss vss sg13_lv_nmos w=6u l=0.13u ng=3
X12 xswp_trk_n trk vss vss sg13_lv_nmos w=0.3u l=0.13u
* outp from its own switch
Cw0 outp xswp_gate 0.1f
Cw1 xswp_boot_top outp 50a
Cw2 outp xswp_boot_bot 2e-17
Cw3 xswp_mid outp 0.01fF
Cw4 outp xswp_boost_gate 5E-18
Cw5 xswp_gate outp 1.5e-17
* outp from the other switch
Cw6 outp xswn_gate 0.03f
Cw7 xswn_boot_top outp 1e-17
* outn from its own switch and the other one
Cw8 outn xswn_gate 6e-17
Cw9 xswn_boot_bot outn 20a
Cw10 outn xswp_mid 3a
* couplings that the budget leaves out
Cw11 outp vss 5f
Cw12 outp outn 0.2f
Cw13 outp botp 3f
Cw14 xswp_gate vss 1f
Cw15 xswp_gate xswn_gate 0.1f
Cw16 outp inp 0.5f
Cw17 xswp_trk_n outp 0.07f
Cw18 outn inn 0.5f
.ends core
