* bench harness: source impedances and the comparator load

* comparator supply and bias, apart from vdd so that they are not counted as
* thrumboot power
* both follow vdd, so a deck that ramps vdd from zero starts with every node at
* rest, and one that holds vdd starts with the comparator biased
evddc vddc 0 vdd 0 {1.2/vdd}
gbias vddc ibias vdd 0 {2u/vdd}

* clock and enable behind 1 kohm, inputs behind 500 ohm per side
rclk clks clk 1k
ren ens en 1k
rinp inps inp 500
rinn inns inn 500

xcmp vddc 0 outp outn ibias comparator
