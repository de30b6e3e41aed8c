thrumboot noise: sampled noise estimate from .noise on the track network

.include benches/toplevel.spice
.include benches/wires.spice
.include benches/comparator.spice
.include benches/harness.spice

* track state at mid-scale
vdd vdd 0 {vdd}
vclk clks 0 {vdd}
ven ens 0 {vdd}
vinp inps 0 0.6 ac 1
vinn inns 0 0.6

* held differential as the comparator sees it after the lower plates return to ground
ediff diff 0 value={v(outp) - v(xcore.botp) - v(outn) + v(xcore.botn)}
etrack track 0 value={v(outp) - v(xcore.botp)}

* impedance probes for the switch resistances, zero except in their own ac run
iprobe 0 outp dc 0 ac 0
ibottom 0 xcore.botp dc 0 ac 0

* operating temperature, read by the control block
btemp celsius 0 v=temper
rtemp celsius 0 1meg

.control
* every figure is carried between plots in a variable, because a vector stays in its own plot
op
let kelvin = v(celsius) + 273.15
set kelvin = "$&kelvin"

* track pole from the single-ended transfer to the top plate
ac dec 20 1 100g
let gain = mag(v(track))
let target = gain[0]/sqrt(2)
let pole = 1e15
meas ac pole when gain=$&target fall=1
if pole > 1e14
  echo "noise: no track pole found between 1 Hz and 100 GHz"
  quit 1
end
set pole = "$&pole"

* switch resistances: impedance at outp at 1 Hz less the 500 ohm source, and at botp
alter vinp ac = 0
alter iprobe ac = 1
ac lin 1 1 1
let ron = vecmax(mag(v(outp))) - 500
set ron = "$&ron"
alter iprobe ac = 0
alter ibottom ac = 1
ac lin 1 1 1
let rbottom = vecmax(mag(v(xcore.botp)))
set rbottom = "$&rbottom"
alter ibottom ac = 0
alter vinp ac = 1

* kT/C from the capacitance that the pole and resistance imply
let hold_cap = 1/(2*pi*$pole*($ron + $rbottom + 500))
let ktc = sqrt(2*1.380649e-23*$kelvin/hold_cap)*1e6
let hold_cap_pf = hold_cap*1e12
echo "ron_ohm = $ron"
echo "rbottom_ohm = $rbottom"
echo "pole_hz = $pole"
echo "hold_cap_pf = $&hold_cap_pf"
echo "ktc_uv = $&ktc"

* the band must hold the pole with two decades on each side
if $pole < 100
  echo "noise: track pole $pole Hz is within two decades of 1 Hz"
  quit 1
end
if $pole > 1e9
  echo "noise: track pole $pole Hz is within two decades of 100 GHz"
  quit 1
end

noise v(diff) vinp dec 20 1 100g
let vn = onoise_total*1e6
echo "vn_uv = $&vn"
quit 0
.endc

.end
