* estimated wire loads of the drawn bootswitch, for benches that run its schematic alone

* the extracted core carries its own wiring, so only the bootswitch bench
* includes these
.subckt bootswitch_wires vss gate boot_top boot_bot mid boost_gate
* totals from the extracted cell, less the part across C_B
cw_gate gate vss 6.4f
cw_boot_top boot_top vss 3.3f
cw_boot_bot boot_bot vss 12.5f
cw_mid mid vss 4.1f
cw_boost_gate boost_gate vss 6.0f
.ends bootswitch_wires
