* hand-written estimates of the top level's wire loads, until make wires (tcl/wires.tcl) writes them from the extracted macro
.subckt toplevel_wires vss trk bot clk en inp inn outp outn
* the phase lines run about 60 um from clkgen across the core, at about 0.1 fF/um
cw_trk trk vss 6f
cw_bot bot vss 6f
* clk and en run about 30 um from their pins to clkgen
cw_clk clk vss 3f
cw_en en vss 3f
* inputs and outputs leave the core on 30 um of Metal2 each
cw_inp inp vss 3f
cw_inn inn vss 3f
cw_outp outp vss 3f
cw_outn outn vss 3f
.ends toplevel_wires
