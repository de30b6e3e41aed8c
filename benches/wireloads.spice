* estimated wire loads of the drawn core, for runs on its schematic

* the extracted core carries its own wiring, so only schematic-only benches
* and --schematic runs include these
.subckt bootswitch_wires vss gate boot_top boot_bot
cw_gate gate vss 1.5f
cw_boot_top boot_top vss 4f
cw_boot_bot boot_bot vss 3f
.ends bootswitch_wires

.subckt core_wires vss outp outn botp botn
cw_outp outp vss 6f
cw_outn outn vss 6f
cw_botp botp vss 6f
cw_botn botn vss 6f
.ends core_wires
