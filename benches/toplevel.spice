* thrumboot top level written out at deck level, so that inner nets of the core
* are reached as xcore.NET and keep working on the extracted core
* instances must stay those of ip/thrumboot.spice (tests/stress.test); a deck
* that includes this file also includes benches/wires.spice

xclk vdd 0 en clk trk bot clkgen
xcore vdd 0 trk bot inp inn outp outn core
xwires 0 trk bot clk en inp inn outp outn toplevel_wires
