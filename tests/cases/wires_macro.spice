* hand-written test netlist: the flat macro of wires_core.spice and
* wires_clkgen.spice, whose top-level wiring is trk 6.5, bot 4.25, clk 1.5,
* en 2, inp 3, inn 2.75, outp 1.25 and outn 1 fF
.subckt thrumboot vdd vss en clk inp inn outp outn
X0 outp xcore_xswp_gate inp vss sg13_lv_nmos ad=0.51p pd=3.68u as=0.51p ps=3.68u w=1.5u l=0.13u
X1 outn xcore_xswn_gate inn vss sg13_lv_nmos ad=0.51p pd=3.68u as=0.51p ps=3.68u w=1.5u l=0.13u
X2 vss bot xcore_botp vss sg13_lv_nmos w=2u l=0.13u
X3 vss bot xcore_botn vss sg13_lv_nmos w=2u l=0.13u
X4 xcore_xswp_gate trk vdd vdd sg13_lv_pmos w=0.3u l=0.13u
X5 outp xcore_botp cap_cmim l=16.28u w=16.28u
X6 outn xcore_botn cap_cmim l=16.28u w=16.28u
X7 xclk_req clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u
X8 xclk_req en vss vss sg13_lv_nmos w=0.3u l=0.13u
X9 trk xclk_req vss vss sg13_lv_nmos w=0.6u l=0.13u
X10 bot xclk_req vdd vdd sg13_lv_pmos w=0.6u l=0.13u
* core
C0 trk vss 4f
C1 trk xcore_xswp_gate 2.5e-15
C2 trk vdd 3000a
C3 trk bot 0.5f
C4 bot vss 3.5f
C5 inp vss 1.2f
C6 inp xcore_xswp_gate 0.3f
C7 inn vss 1.5e-15
C8 outp vss 10f
C9 outp outn 2f
C10 outn vss 11f
* clkgen
C11 en vss 0.8f
C12 en xclk_req 0.2f
C13 clk vss 0.5f
C14 clk en 0.25f
C15 trk vss 2f
C16 trk xclk_req 1f
C17 bot vss 1.5f
* top-level wiring
C18 trk vss 5f
C19 trk bot 1.0f
C20 trk xcore_xswp_gate 0.5f
C21 bot vss 3.25e-15
C22 clk vss 1.5fF
C23 en vss 0.002p
C24 inp vss 2.5f
C25 inp inn 0.5f
C26 inn vss 2.25f
C27 outp vss
+ 1.25f
C28 outn VSS 1E-15
C29 trk trk 4f
.ends thrumboot
