* thrumboot top level written out at deck level, so that inner nets of the core
* are reached as xcore.NET and keep working on the extracted core
* instances and wire loads must stay those of ip/thrumboot.spice (tests/stress.test)

xclk vdd 0 en clk trk bot clkgen
xcore vdd 0 trk bot inp inn outp outn core

* estimated wire loads
cw_trk trk 0 6f
cw_bot bot 0 6f
cw_inp inp 0 3f
cw_inn inn 0 3f
cw_outp outp 0 3f
cw_outn outn 0 3f
cw_clk clk 0 3f
cw_en en 0 3f
