* core: two bootstrapped switches, bottom-plate switches and hold capacitors

.subckt core vdd vss trk bot inp inn outp outn

* main switches
xswp vdd vss trk inp outp bootswitch
xswn vdd vss trk inn outn bootswitch

* bottom-plate switches
* wide, so the hold-capacitor current of a full-scale step at the start of
* track moves the lower plate by less than 50 mV
xbotp botp bot vss vss sg13_lv_nmos w=6u l=0.13u ng=3
xbotn botn bot vss vss sg13_lv_nmos w=6u l=0.13u ng=3

* hold capacitors, 4 x 0.4 pF a side
* 16.28 um square is 397.6 fF of area and 2.6 fF of edge
xchp1 outp botp cap_cmim w=16.28u l=16.28u
xchp2 outp botp cap_cmim w=16.28u l=16.28u
xchp3 outp botp cap_cmim w=16.28u l=16.28u
xchp4 outp botp cap_cmim w=16.28u l=16.28u
xchn1 outn botn cap_cmim w=16.28u l=16.28u
xchn2 outn botn cap_cmim w=16.28u l=16.28u
xchn3 outn botn cap_cmim w=16.28u l=16.28u
xchn4 outn botn cap_cmim w=16.28u l=16.28u

.ends core
