* hand-written test netlist: an extracted core in the form signoff writes it,
* attaching trk 10, bot 4, inp 1.5, inn 1.5, outp 12 and outn 13 fF
.subckt core vdd vss trk bot inp inn outp outn
X0 outp xswp_gate inp vss sg13_lv_nmos ad=0.51p pd=3.68u as=0.51p ps=3.68u w=1.5u l=0.13u
X1 outn xswn_gate inn vss sg13_lv_nmos ad=0.51p pd=3.68u as=0.51p ps=3.68u w=1.5u l=0.13u
X2 vss bot botp vss sg13_lv_nmos w=2u l=0.13u
X3 vss bot botn vss sg13_lv_nmos w=2u l=0.13u
X4 xswp_gate trk vdd vdd sg13_lv_pmos w=0.3u l=0.13u
X5 outp botp cap_cmim l=16.28u w=16.28u
X6 outn botn cap_cmim l=16.28u w=16.28u
C0 trk vss 4f
C1 trk xswp_gate 2.5e-15
C2 trk vdd 3000a
C3 trk bot 0.5f
C4 bot vss 3.5f
C5 inp vss 1.2f
C6 inp xswp_gate 0.3f
C7 inn vss 1.5e-15
C8 outp vss 10f
C9 outp outn 2f
C10 outn vss 11f
C11 trk trk 1f
.ends core
