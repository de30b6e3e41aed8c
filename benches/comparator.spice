* comparator input stage, the load on outp and outn

.subckt comparator vddc vss inp inn ibias
* tail mirror, 1:1 from the 2 uA bench bias
xmb ibias ibias vss vss sg13_lv_nmos w=2u l=1u
xmt tail ibias vss vss sg13_lv_nmos w=2u l=1u
* bias line decoupling, as the comparator will have it
cbias ibias vss 1p

* input pair
xm1 d1 inp tail vss sg13_lv_nmos w=4u l=0.13u
xm2 d2 inn tail vss sg13_lv_nmos w=4u l=0.13u

* diode loads
xm3 d1 d1 vddc vddc sg13_lv_pmos w=1u l=0.5u
xm4 d2 d2 vddc vddc sg13_lv_pmos w=1u l=0.5u
.ends comparator
