* hand-written test netlist: stress_tiny.spice as an extraction writes it, flat,
* with xp1/gate as xp1_gate, each pull-down as two single-finger devices, and
* wiring capacitors

.subckt tiny vdd vss clk a b outa outb
X0 outa xp1_gate a vss sg13_lv_nmos ad=0.2p pd=2.4u as=0.2p ps=2.4u w=1u l=0.13u pre_layout=0
X1 xp1_gate clk vdd vdd sg13_lv_pmos ad=0.4p pd=4.4u as=0.4p ps=4.4u w=2u l=0.13u pre_layout=0
X2 xp1_bot clk vss vss sg13_lv_nmos w=0.5u l=0.13u pre_layout=0
X3 vss clk xp1_bot vss sg13_lv_nmos w=0.5u l=0.13u pre_layout=0
X4 xp1_gate xp1_bot cap_cmim l=10u w=10u
X5 outb xp2_gate b vss sg13_lv_nmos w=1u l=0.13u pre_layout=0
X6 xp2_gate clk vdd vdd sg13_lv_pmos w=2u l=0.13u pre_layout=0
X7 xp2_bot clk vss vss sg13_lv_nmos w=0.5u l=0.13u pre_layout=0
X8 vss clk xp2_bot vss sg13_lv_nmos w=0.5u l=0.13u pre_layout=0
X9 xp2_gate xp2_bot cap_cmim l=10u w=10u
X10 outa vss cap_cmim l=10u w=10u
Cw0 xp1_gate vss 2.1e-15
Cw1 xp1_gate outa 1.3e-16
Cw2 xp2_gate vss 2.1e-15
Cw3 outb vss 1.0e-12
.ends tiny
