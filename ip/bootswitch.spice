* bootswitch: bootstrapped sampling switch

* every hold-side device waits on one of two local inverses of trk, which
* order the edges inside the switch
.subckt bootswitch vdd vss trk in out

* main switch
* 1.5 um is the widest that keeps its overlap under 1 fF for the feedthrough
* budget, and gives 0.60 to 0.85 kohm at tt and at most 1.33 kohm at slow
xmain in gate out vss sg13_lv_nmos w=1.5u l=0.13u ng=1

* bootstrap capacitor
* about 300 fF, twelve times the 20 to 25 fF that the gate node carries with
* its wiring and wells, so that (C_B VDD - Cp_g Vin)/(C_B + Cp) keeps the drive
* above 0.85 V at slow and at the crossings, where leakage of the boosted
* nodes at 85 C and 1.08 V drains C_B during track
xcb boot_top boot_bot cap_cmim w=14u l=14u

* charger, gated by the switch gate, well on boot_top so that it stays off in track
xcharge boot_top gate vdd boot_top sg13_lv_pmos w=0.3u l=0.13u ng=1

* lower plate to ground in hold
* held until the gate has drawn its charge from C_B, so that the charge does
* not pull the floating lower plate below ground
xreset boot_bot trk_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* lower plate to the input in track
* the gate rides on the lower plate, so this long device paces the gate rise
* slower than the hold node follows the input, which keeps the main switch's
* gate-drain voltage under vdd after a full-scale step
xinput in gate boot_bot vss sg13_lv_nmos w=0.15u l=5u ng=1

* boost switch and its gate
* strong, so the gate follows boot_top down at the hold edge and xinput never
* sees more than C_B's voltage
xboost gate boost_gate boot_top boot_top sg13_lv_pmos w=1u l=0.13u ng=1
xrelease boost_gate gate boot_top boot_top sg13_lv_pmos w=0.15u l=0.13u ng=1
* lifts the boost gate to vdd once trk and mid are both low, so xboost is off
* when boot_top is back at vdd and the charger never feeds the gate pull-down
* through it; trk opens the pair at once at the track edge, and mid closes it
* only after the gate pull-down has begun, so it never fights xfollow_gate
xrelease_trk release trk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xrelease_mid boost_gate mid release vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xfollow_trk boost_gate trk boot_bot vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* passes the full input to boost_gate, which xfollow_trk stops near vdd - Vth
xfollow_gate boost_gate gate boot_bot vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* gate pull-down
* mid is clamped to vdd in track, so xprotect never sees more than the input,
* and discharges into boot_bot, not vss, so at the hold edge xprotect sees at
* most the voltage on C_B
xprotect gate vdd mid vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xdischarge mid trk_n_fast boot_bot vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* the clamp waits for the slow inverse, because a clamp on before the gate has
* risen lifts the gate through xprotect while the charger still drains C_B
xclamp mid trk_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
* holds mid, and through xprotect the gate, against the kicks of the track edge
* 1.5 um wide, because boost_gate falls while mid floats and the drawn wiring
* couples it to mid and the gate
xmid_hold vdd mid vdd vdd sg13_lv_pmos w=1.5u l=0.5u ng=1

* fast inverse of trk
* xdischarge must open as soon as trk rises, or C_B drains through xboost,
* xprotect and xreset
xtrk_n_fast_p trk_n_fast trk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xtrk_n_fast_n trk_n_fast trk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xtrk_n_fast_hold vss trk_n_fast vss vss sg13_lv_nmos w=1u l=0.5u ng=1

* slow inverse of trk
* the long pull-down and the gate capacitor delay its fall by about 2 ns, so the
* lower plate is released only after the gate has risen
* the long device sits at vss with its gate on vdd, so its channel stays formed
* and draws no charge from trk_n when the switch above it closes
xtrk_n_p trk_n trk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xtrk_n_n trk_n trk trk_n_low vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xtrk_n_r trk_n_low vdd vss vss sg13_lv_nmos w=0.15u l=4u ng=1
xtrk_n_load vss trk_n vss vss sg13_lv_nmos w=1u l=1u ng=1

.ends bootswitch
