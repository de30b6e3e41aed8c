* hand-written test netlist: an extracted clkgen attaching en 1.25, clk 0.75,
* trk 3 and bot 1.5 fF
.subckt clkgen vdd vss en clk trk bot
X0 req clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u
X1 req en vss vss sg13_lv_nmos w=0.3u l=0.13u
X2 trk req vss vss sg13_lv_nmos w=0.6u l=0.13u
X3 bot req vdd vdd sg13_lv_pmos w=0.6u l=0.13u
C0 en vss 0.8f
C1 en req 0.2f
C2 clk vss 0.5f
C3 clk en 0.25f
C4 trk vss 2f
C5 trk req 1f
C6 bot vss 1.5f
.ends clkgen
