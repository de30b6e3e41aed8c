thrumboot power_1m: average vdd power at 1 MS/s with a full-scale sine, total and per block

.include benches/comparator.spice
.include benches/harness.spice

* the top level of benches/toplevel.spice with each block on a supply node of
* its own, fed from vdd through a 0 V source, so that the vdd source still
* carries the whole power (tests/stress.test)
.include benches/wires.spice
xclk vddclkgen 0 en clk trk bot clkgen
xcore vddcore 0 trk bot inp inn outp outn core
xwires 0 trk bot clk en inp inn outp outn toplevel_wires
vclkgen vdd vddclkgen 0
vcore vdd vddcore 0

.include benches/stimulus_1m.spice
vinp inps 0 sin(0.6 0.4 476.5625k 0 0 0)
vinn inns 0 sin(0.6 -0.4 476.5625k 0 0 0)

.control
save vdd vdd#branch vclkgen#branch vcore#branch
* from zero at power-up, because the hold nodes float in dc and an operating
* point there is ill-conditioned
tran 20n 8.2u uic
let supply = -v(vdd)*vdd#branch
let clkgen_supply = v(vdd)*vclkgen#branch
let core_supply = v(vdd)*vcore#branch

* eight whole clock periods
let average = 1e9
let clkgen_average = 1e9
let core_average = 1e9
meas tran average avg supply from=0.1u to=8.1u
meas tran clkgen_average avg clkgen_supply from=0.1u to=8.1u
meas tran core_average avg core_supply from=0.1u to=8.1u
if average > 1e8 | clkgen_average > 1e8 | core_average > 1e8
  echo "power_1m: no average"
  quit 1
end

* nothing but the two blocks may draw from vdd
let parts = clkgen_average + core_average
if abs(parts - average) > 1e-3*abs(average)
  echo "power_1m: clkgen and core add up to $&parts W against $&average W from vdd"
  quit 1
end

let power_uw = average*1e6
let clkgen_uw = clkgen_average*1e6
let core_uw = core_average*1e6
echo "power_uw = $&power_uw"
echo "clkgen_uw = $&clkgen_uw"
echo "core_uw = $&core_uw"
quit 0
.endc

.end
