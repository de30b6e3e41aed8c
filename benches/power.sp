thrumboot power: average vdd power with a full-scale sine

.include ip/thrumboot.spice
.include benches/wires.spice
.include benches/comparator.spice
.include benches/harness.spice

xdut vdd 0 en clk inp inn outp outn thrumboot
xwires 0 xdut.trk xdut.bot clk en inp inn outp outn toplevel_wires

.include benches/stimulus.spice
vinp inps 0 sin(0.6 0.4 119.140625k 0 0 0)
vinn inns 0 sin(0.6 -0.4 119.140625k 0 0 0)

.control
save vdd vdd#branch
* from zero at power-up, because the hold nodes float in dc and an operating
* point there is ill-conditioned
tran 20n 32.2u uic
let supply = -v(vdd)*i(vdd)

* eight whole clock periods
let average = 1e9
meas tran average avg supply from=0.1u to=32.1u
if average > 1e8
  echo "power: no average"
  quit 1
end
let power_uw = average*1e6
echo "power_uw = $&power_uw"
quit 0
.endc

.end
