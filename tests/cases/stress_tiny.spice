* hand-written test netlist for the stress scan: two boosted switches and a hold capacitor

.SUBCKT pump VDD VSS clk in out
XM1 out GATE in VSS sg13_lv_nmos w=1u
+ l=0.13u ng=1 $ main switch, continued card
xm2 gate clk vdd vdd SG13_LV_PMOS w = 2u l = 0.13u
* comment between cards
xm3 bot clk vss vss sg13_lv_nmos w={2 * 0.5u} l=0.13u ng=2 ; bottom plate pull-down, two fingers
xcb gate bot cap_cmim w=10u l=10u
cw gate vss 2f
.ends pump

.subckt tiny vdd vss clk a b outa outb params: wide=2u
xp1 vdd vss clk a outa pump
xp2 vdd vss clk b outb pump
xhold outa vss cap_cmim w=10u l=10u
rload outb vss 1meg
ctop outb vss 1p
.ends tiny
