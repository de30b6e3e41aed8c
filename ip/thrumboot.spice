* thrumboot top level: clock generator and sampling core

.subckt thrumboot vdd vss en clk inp inn outp outn
xclk vdd vss en clk trk bot clkgen
xcore vdd vss trk bot inp inn outp outn core

.ends thrumboot
