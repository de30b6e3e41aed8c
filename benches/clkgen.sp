thrumboot clkgen: phase order, guard times, edges and power

.include benches/comparator.spice

* the top level of benches/toplevel.spice with the core on a supply of its own,
* so that the measured power is clkgen's alone (tests/stress.test)
.include benches/wires.spice
xclk vdd 0 en clk trk bot clkgen
xcore vddcore 0 trk bot inp inn outp outn core
xwires 0 trk bot clk en inp inn outp outn toplevel_wires

* both supplies ramp from zero, so the all-zero start of the uic run is
* consistent; an operating point with the floating hold nodes failed for some
* mismatch draws at slow
vdd vdd 0 pwl(0 0 10n {vdd})
vddcore vddcore 0 pwl(0 0 10n {vdd})
vclk clks 0 pulse(0 {vdd} 1u 2n 2n 1.998u 4u)

* en off for the first period, then on while clk is low, then edges
* 0.5 ns either side of clk edges (mid-swing to mid-swing) and one coincident
ven ens 0 pwl(0 0 4u 0 4.002u {vdd}
+ 17.0005u {vdd} 17.0025u 0 18.5u 0 18.502u {vdd}
+ 20.9995u {vdd} 21.0015u 0 22.5u 0 22.502u {vdd}
+ 22.9995u {vdd} 23.0015u 0 25.0005u 0 25.0025u {vdd}
+ 27.0005u {vdd} 27.0025u 0 28.9995u 0 29.0015u {vdd}
+ 31u {vdd} 31.002u 0 34.9995u 0 35.0015u {vdd})

* full scale
vinp inps 0 1.0
vinn inns 0 0.2

.include benches/harness.spice

* clk edges every 2 us from 1 us, and each en edge
.include benches/edges.spice
xclk_points edge_points delay=1u period=2u
xen_points1 edge_points delay=4u period=1
xen_points2 edge_points delay=17.0005u period=1
xen_points3 edge_points delay=18.5u period=1
xen_points4 edge_points delay=20.9995u period=1
xen_points5 edge_points delay=22.5u period=1
xen_points6 edge_points delay=22.9995u period=1
xen_points7 edge_points delay=25.0005u period=1
xen_points8 edge_points delay=27.0005u period=1
xen_points9 edge_points delay=28.9995u period=1
xen_points10 edge_points delay=31u period=1
xen_points11 edge_points delay=34.9995u period=1

.control
save v(vdd) v(trk) v(bot) vdd#branch
tran 20n 41u uic

let level = vecmax(v(vdd))
let half = level/2
let low = 0.1*level
let high = 0.9*level
let failed = 0

* mid-swing crossings at the track edge (13 us) and the sampling edge (15 us),
* each found on its own, so that an interval between edges in the wrong order
* comes out negative
let trk_rise = 1e9
let bot_fall = 1e9
let trk_fall = 1e9
let bot_rise = 1e9
meas tran trk_rise when v(trk)=$&half rise=1 td=12.9u
meas tran bot_fall when v(bot)=$&half fall=1 td=14.9u
meas tran trk_fall when v(trk)=$&half fall=1 td=14.9u
meas tran bot_rise when v(bot)=$&half rise=1 td=14.9u
compose crossings values $&trk_rise $&bot_fall $&trk_fall $&bot_rise
if vecmax(crossings) > 1e8
  echo "clkgen: a phase crossing was not found"
  let failed = 1
end

* 10-90% edges in the same period
let edges = vector(4)
let k = 0
foreach node trk bot
  let low_rise = 1e9
  let high_rise = 1e9
  let high_fall = 1e9
  let low_fall = 1e9
  meas tran low_rise when v($node)=$&low rise=1 td=12.9u
  meas tran high_rise when v($node)=$&high rise=1 td=12.9u
  meas tran high_fall when v($node)=$&high fall=1 td=12.9u
  meas tran low_fall when v($node)=$&low fall=1 td=12.9u
  if low_rise > 1e8 | high_rise > 1e8 | high_fall > 1e8 | low_fall > 1e8
    echo "clkgen: an edge of $node was not found"
    let failed = 1
  end
  let edges[k] = high_rise - low_rise
  let edges[k+1] = low_fall - high_fall
  let k = k + 2
end
let edge_ns = vecmax(edges)*1e9

* power over three normal periods, leakage with en low and clk idle
let supply_power = -v(vdd)*vdd#branch
let power = -1
let leakage = -1
meas tran power avg supply_power from=4.5u to=16.5u
meas tran leakage avg supply_power from=0.2u to=0.9u
if power <= 0 | leakage <= 0
  echo "clkgen: a power measure failed"
  let failed = 1
end

* phase order over the whole run
* trk may be high with bot low only after bot fell while trk was high,
* so entering that state from trk low is a fault
let trk_high = v(trk) gt half
let bot_high = v(bot) gt half
let n = length(trk_high)
let unguarded = trk_high and not bot_high
let entry = unguarded[1,n-1] and not trk_high[0,n-2]
let order_ok = 1
if unguarded[0] > 0 | vecmax(entry) > 0
  let order_ok = 0
end

* en low must hold the outputs still while clk toggles
* from 0.5 us, once the supply ramp has settled
let idle = (time gt 0.5u) and (time lt 4u)
let away = 2*level*(1 - idle)
let quiet = (vecmax(idle*v(trk)) lt low) and (vecmin(v(bot) + away) gt high)

if failed > 0
  quit 1
end
let bot_to_trk_ns = (trk_fall - bot_fall)*1e9
let trk_to_bot_ns = (bot_rise - trk_fall)*1e9
let power_nw = power*1e9
let leakage_nw = leakage*1e9
echo "bot_to_trk_ns = $&bot_to_trk_ns"
echo "trk_to_bot_ns = $&trk_to_bot_ns"
echo "edge_ns = $&edge_ns"
echo "power_nw = $&power_nw"
echo "leakage_nw = $&leakage_nw"
echo "order_ok = $&order_ok"
echo "quiet_ok = $&quiet"
quit 0
.endc

.end
