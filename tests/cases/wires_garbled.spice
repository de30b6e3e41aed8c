* hand-written test netlist: a capacitor without its value on line 5
.subckt thrumboot vdd vss en clk inp inn outp outn
X0 trk clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u
C0 trk vss 4f
C1 bot vss
C2 clk vss 1f
.ends thrumboot
