* hand-written test schematic: the top level of the test macro
.subckt thrumboot vdd vss en clk inp inn outp outn
xclk vdd vss en clk trk bot clkgen
xcore vdd vss trk bot inp inn outp outn core
.ends thrumboot
