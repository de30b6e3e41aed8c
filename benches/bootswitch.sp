thrumboot bootswitch: on-resistance and gate drive over the input range

.include ip/bootswitch.spice

xsw vdd 0 trk in out bootswitch
.include benches/wireloads.spice
xwires 0 xsw.gate xsw.boot_top xsw.boot_bot xsw.mid xsw.boost_gate bootswitch_wires

* n-well of the PMOS devices on boot_top, which neither the device models nor
* the extraction carry: the drawn well is 9.2 um2 with 12.5 um of edge, at
* 0.07 fF/um2 and 0.47 fF/um, the kit's well-to-substrate junction figures at
* zero bias
cwell xsw.boot_top 0 6.5f

vdd vdd 0 {vdd}

* clean phase, track for 2 us in every 4 us
vtrk trk 0 pulse(0 {vdd} 1.001u 0.5n 0.5n 1.998u 4u)
.include benches/edges.spice
xrise_points edge_points delay=1.001u period=4u
xfall_points edge_points delay=2.9995u period=4u

* input levels 0.2 to 1.0 V, one per period, changed in hold
* out sits 5 mV above the input, so the switch current gives its resistance
vin in 0 pwl(0 0.2 4u 0.2 4.01u 0.4 8u 0.4 8.01u 0.6 12u 0.6 12.01u 0.8 16u 0.8 16.01u 1.0)
vout out 0 pwl(0 0.205 4u 0.205 4.01u 0.405 8u 0.405 8.01u 0.605 12u 0.605 12.01u 0.805 16u 0.805 16.01u 1.005)

.control
save in out vdd vout#branch vdd#branch xsw.gate xsw.boot_top xsw.boot_bot xsw.boost_gate
tran 10n 20u

* end of each track at 2.9 us + 4 us k, after the first period has charged C_B
let levels = 5
let ron = vector(levels)
let vgs = vector(levels)
let vcb = vector(levels)
let energy = vector(levels)
let supply = -v(vdd)*vdd#branch
let k = 0
while k < levels
  let tend = 2.9e-6 + 4e-6*k
  let thold = 0.9e-6 + 4e-6*k
  let current = 1e9
  let gate = 1e9
  let plate = 1e9
  meas tran current find vout#branch at=$&tend
  meas tran gate find v(xsw.gate) at=$&tend
  let drop = v(xsw.boot_top) - v(xsw.boot_bot)
  meas tran plate find drop at=$&thold

  * supply energy of the hold edge at 3 us + 4 us k
  * the integral starts on the edge's own breakpoint, because from a point
  * before it the first interval reaches across to a time point inside the
  * edge and counts its current for the whole gap
  let tedge = 2.9995e-6 + 4e-6*k
  let tsettled = 3.5e-6 + 4e-6*k
  let edge = 1e9
  meas tran edge integ supply from=$&tedge to=$&tsettled
  if current > 1e8 | gate > 1e8 | plate > 1e8 | edge > 1e8
    echo "bootswitch: a measure failed in period $&k"
    quit 1
  end
  if abs(current) < 1e-9
    echo "bootswitch: no switch current in period $&k"
    quit 1
  end
  let level = 0.2 + 0.2*k
  let resistance = 5e-3/abs(current)
  let overdrive = gate - level
  let ron[k] = resistance
  let vgs[k] = overdrive
  let vcb[k] = plate
  let energy[k] = edge*1e12
  let edge_pj = edge*1e12
  echo "level $&level V: ron $&resistance ohm, gate-source $&overdrive V, C_B before track $&plate V, hold edge $&edge_pj pJ"
  let k = k + 1
end

let ron_min = vecmin(ron)
let ron_max = vecmax(ron)
let vgs_min = vecmin(vgs)
let vcb_min = vecmin(vcb)
let edge_energy = vecmax(energy)

* boost gate after the first period, when C_B is charged
let settled = time gt 4e-6
let boost_low = vecmin(v(xsw.boost_gate) + 10*(1 - settled))
echo "ron_min_ohm = $&ron_min"
echo "ron_max_ohm = $&ron_max"
echo "vgs_min_v = $&vgs_min"
echo "vcb_min_v = $&vcb_min"
echo "edge_energy_pj = $&edge_energy"
echo "boost_gate_min_v = $&boost_low"
quit 0
.endc

.end
