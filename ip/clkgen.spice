* clkgen: track and bottom-plate phases from the bench clock

* gates
.subckt clkgen_inv in out vdd vss wn=0.15u wp=0.15u nlength=0.13u plength=0.2u
xp out in vdd vdd sg13_lv_pmos w={wp} l={plength} ng=1
xn out in vss vss sg13_lv_nmos w={wn} l={nlength} ng=1
.ends clkgen_inv

.subckt clkgen_nand2 a b out vdd vss wn=0.15u wp=0.15u nlength=0.13u plength=0.2u
xpa out a vdd vdd sg13_lv_pmos w={wp} l={plength} ng=1
xpb out b vdd vdd sg13_lv_pmos w={wp} l={plength} ng=1
xna out a mid vss sg13_lv_nmos w={wn} l={nlength} ng=1
xnb mid b vss vss sg13_lv_nmos w={wn} l={nlength} ng=1
* mid floats when b is off, and a falling last would pull it below vss
xhold vdd mid vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1
.ends clkgen_nand2

* out = not(a and (b or c))
.subckt clkgen_oai21 a b c out vdd vss wn=0.15u wp=0.15u nlength=0.13u plength=0.2u
xpa out a vdd vdd sg13_lv_pmos w={wp} l={plength} ng=1
xpb mid b vdd vdd sg13_lv_pmos w={wp} l={plength} ng=1
xpc out c mid vdd sg13_lv_pmos w={wp} l={plength} ng=1
xna out a low vss sg13_lv_nmos w={wn} l={nlength} ng=1
xnb low b vss vss sg13_lv_nmos w={wn} l={nlength} ng=1
xnc low c vss vss sg13_lv_nmos w={wn} l={nlength} ng=1
* low and mid float when their paths are off and would be kicked past the rails
xhold_low vdd low vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1
xhold_mid vss mid vss vss sg13_lv_nmos w=1u l=0.5u ng=1
.ends clkgen_oai21

* out = not(a and (b or (c and d)))
.subckt clkgen_oai211 a b c d out vdd vss wn=0.15u wp=0.15u nlength=0.13u plength=0.2u
xpa out a vdd vdd sg13_lv_pmos w={wp} l={plength} ng=1
xpb mid b vdd vdd sg13_lv_pmos w={wp} l={plength} ng=1
xpc out c mid vdd sg13_lv_pmos w={wp} l={plength} ng=1
xpd out d mid vdd sg13_lv_pmos w={wp} l={plength} ng=1
xna out a low vss sg13_lv_nmos w={wn} l={nlength} ng=1
xnb low b vss vss sg13_lv_nmos w={wn} l={nlength} ng=1
xnc low c stack vss sg13_lv_nmos w={wn} l={nlength} ng=1
xnd stack d vss vss sg13_lv_nmos w={wn} l={nlength} ng=1
.ends clkgen_oai211

* the long pmos is a resistor at vdd with its gate on vss, so its channel stays
* formed and the input edge cannot kick the output through it
* it is twice as wide and long as the resistance needs, because at minimum width
* the input edge kicked mid 40 mV above vdd through the switching pmos
* the pmos gate capacitor holds the output when the input edge injects charge
.subckt clkgen_delay in out vdd vss plength=1u
xr mid vss vdd vdd sg13_lv_pmos w=0.3u l={2*plength} ng=1
xp out in mid vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
xn out in vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xload vdd out vdd vdd sg13_lv_pmos w=1u l=1u ng=1
.ends clkgen_delay

.subckt clkgen vdd vss en clk trk bot

* input gate
xgate clk en gaten vdd vss clkgen_nand2
xgbuf gaten gate vdd vss clkgen_inv

* sampling delay
* bot leads trk by 1.6 ns at fast and 3.1 ns at slow, inside the 1 to 10 ns window
xd1a gate d1a vdd vss clkgen_delay plength=1u
xd1b d1a gate_late vdd vss clkgen_delay plength=0.5u

* track request, set only while bot is high and held by trk
xreq gate_late bot trk reqn vdd vss clkgen_oai21
xreqi reqn req vdd vss clkgen_inv
xreq_hold vss req vss vss sg13_lv_nmos w=1u l=0.5u ng=1

* trk driver
xtrkbuf1 req trkd vdd vss clkgen_inv wp=0.3u
* trkd overshoots vdd at slow from the input edge of its small driver
xtrkd_hold vss trkd vss vss sg13_lv_nmos w=1u l=0.5u ng=1
xtrkbuf2 trkd trk vdd vss clkgen_inv wn=0.4u wp=1.25u

* bot guard delay
* 2.9 ns at fast, above the 2 ns floor
xd2a trk d2a vdd vss clkgen_delay plength=2.5u
xd2b d2a trk_late vdd vss clkgen_delay plength=0.5u

* bot low window, entered only while trk is high
xbot gaten trk trk_late window botx vdd vss clkgen_oai211
xbotbuf1 botx window vdd vss clkgen_inv
* window dips below vss at slow from the same kind of edge
xwindow_hold vdd window vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1
xbotbuf2 window bot vdd vss clkgen_inv wn=0.15u wp=0.4u
.ends clkgen
