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

* track request: req = late and (trk or (bot and gate)), inverted
* the trk pmos sits at the output, so that mid follows the output down and is
* not kicked past vdd when trk rises
* bot's nmos sits at vss, so that stack is tied down during hold, because with
* low and stack floating together the operating point failed at slow
* mid and low are held because they float when their paths are off
.subckt clkgen_request late trk bot gate out vdd vss
xpa out late vdd vdd sg13_lv_pmos w=0.15u l=0.2u ng=1
xpb out trk mid vdd sg13_lv_pmos w=0.15u l=0.2u ng=1
xpc mid bot vdd vdd sg13_lv_pmos w=0.15u l=0.2u ng=1
xpd mid gate vdd vdd sg13_lv_pmos w=0.15u l=0.2u ng=1
xna out late low vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xnb low trk vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xnc low gate stack vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xnd stack bot vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xhold_low vdd low vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1
xhold_mid vss mid vss vss sg13_lv_nmos w=1u l=0.5u ng=1
.ends clkgen_request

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
* bot leads trk by 2.2 ns at fast and 4.5 ns at slow, inside the 1 to 10 ns window
xd1a gate d1a vdd vss clkgen_delay plength=1u
xd1b d1a gate_late vdd vss clkgen_delay plength=0.5u

* track request, set while gate, gate_late and bot are high and held by trk
* until gate_late falls
* gate_late still rises after a gate pulse shorter than the sampling delay, so
* the set term takes gate itself too, and such a pulse starts no track phase
xreq gate_late trk bot gate reqn vdd vss clkgen_request
xreqi reqn req vdd vss clkgen_inv
xreq_hold vss req vss vss sg13_lv_nmos w=1u l=0.5u ng=1

* trk driver
xtrkbuf1 req trkd vdd vss clkgen_inv wp=0.3u
* trkd overshoots vdd at slow from the input edge of its small driver
xtrkd_hold vss trkd vss vss sg13_lv_nmos w=1u l=0.5u ng=1
xtrkbuf2 trkd trk vdd vss clkgen_inv wn=0.4u wp=1.25u

* bot guard delay
* bot returns 3.9 ns after trk falls at fast, above the 2 ns floor
xd2a trk d2a vdd vss clkgen_delay plength=2.5u
xd2b d2a trk_late vdd vss clkgen_delay plength=0.5u

* bot low while trk_late and gaten are both high
* the window takes trk_late rather than trk, because a gate pulse about as long
* as the sampling delay can still raise trk while gaten is already high, and
* trk's edge then kicked botx past vdd; bot now falls once trk has settled
* gaten's nmos sits at vss, so that mid is tied down while gaten is high
xbot trk_late gaten botx vdd vss clkgen_nand2
xbotbuf1 botx window vdd vss clkgen_inv
* window dips below vss at slow when botx falls
xwindow_hold vdd window vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1
xbotbuf2 window bot vdd vss clkgen_inv wn=0.15u wp=0.4u
.ends clkgen
