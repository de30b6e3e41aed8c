thrumboot rate: held error across changes between 250 kS/s and 1 MS/s and en edges at 1 MS/s

.include ip/thrumboot.spice
.include benches/wires.spice
.include benches/comparator.spice
.include benches/harness.spice

xdut vdd 0 en clk inp inn outp outn thrumboot
xwires 0 xdut.trk xdut.bot clk en inp inn outp outn toplevel_wires

* vdd, and with it the comparator supply and bias, ramps from zero, so the
* all-zero start of the uic run is a consistent initial state
vdd vdd 0 pwl(0 0 10n {vdd})

* two clocks at 250 kS/s, a 750 ns low, thirteen clocks at 1 MS/s (250 ns high),
* a 2 us low and two clocks at 250 kS/s again; every change of rate is made
* while clk is low
vclk clks 0 pwl(0 0 0.1u 0 0.102u {vdd} 2.1u {vdd} 2.102u 0 4.1u 0 4.102u {vdd} 6.1u {vdd} 6.102u 0
+ 6.85u 0 6.852u {vdd} 7.1u {vdd} 7.102u 0 7.85u 0 7.852u {vdd} 8.1u {vdd} 8.102u 0
+ 8.85u 0 8.852u {vdd} 9.1u {vdd} 9.102u 0 9.85u 0 9.852u {vdd} 10.1u {vdd} 10.102u 0
+ 10.85u 0 10.852u {vdd} 11.1u {vdd} 11.102u 0 11.85u 0 11.852u {vdd} 12.1u {vdd} 12.102u 0
+ 12.85u 0 12.852u {vdd} 13.1u {vdd} 13.102u 0 13.85u 0 13.852u {vdd} 14.1u {vdd} 14.102u 0
+ 14.85u 0 14.852u {vdd} 15.1u {vdd} 15.102u 0 15.85u 0 15.852u {vdd} 16.1u {vdd} 16.102u 0
+ 16.85u 0 16.852u {vdd} 17.1u {vdd} 17.102u 0 17.85u 0 17.852u {vdd} 18.1u {vdd} 18.102u 0
+ 18.85u 0 18.852u {vdd} 19.1u {vdd} 19.102u 0
+ 21.1u 0 21.102u {vdd} 23.1u {vdd} 23.102u 0 25.1u 0 25.102u {vdd} 27.1u {vdd} 27.102u 0
+ 29.1u 0 29.102u {vdd})

* en rises at 20 ns; at 1 MS/s it is low for three clocks with both edges in
* hold, then falls 1 ns before a falling clk edge and rises 1 ns after a rising
* one, then falls 1 ns after a falling edge and rises 1 ns before a rising one
ven ens 0 pwl(0 0 20n 0 22n {vdd} 8.5u {vdd} 8.502u 0 11.5u 0 11.502u {vdd}
+ 13.099u {vdd} 13.101u 0 14.851u 0 14.853u {vdd} 16.101u {vdd} 16.103u 0 17.849u 0 17.851u {vdd})

* every clk edge of either rate starts at 0.1 us or 0.85 us past a whole
* microsecond, so two repeating patterns cover them all
.include benches/edges.spice
xclk_fall_points edge_points delay=0.1u period=1u
xclk_rise_points edge_points delay=6.85u period=1u
xen_points1 edge_points delay=20n period=1
xen_points2 edge_points delay=8.5u period=1
xen_points3 edge_points delay=11.5u period=1
xen_points4 edge_points delay=13.099u period=1
xen_points5 edge_points delay=14.851u period=1
xen_points6 edge_points delay=16.101u period=1
xen_points7 edge_points delay=17.849u period=1

* differential levels -0.5 0.8 -0.8 0.8 -0.8 0.8 -0.8 0.8 -0.8 0.8 -0.8 0.3 V
* about 0.6 V, one a sample, changed in hold; every rate change and every
* stretch with en low lies between opposite full-scale extremes, and the input
* goes to the next level as soon as en falls, so the held value waits a full
* scale away from it
vinp inps 0 pwl(0 0.35 3.1u 0.35 3.102u 1.0 6.475u 1.0 6.477u 0.2 7.475u 0.2 7.477u 1.0
+ 8.475u 1.0 8.477u 0.2 12.475u 0.2 12.477u 1.0 13.475u 1.0 13.477u 0.2 15.475u 0.2 15.477u 1.0
+ 16.475u 1.0 16.477u 0.2 18.475u 0.2 18.477u 1.0 20.1u 1.0 20.102u 0.2 24.1u 0.2 24.102u 0.75)
vinn inns 0 pwl(0 0.85 3.1u 0.85 3.102u 0.2 6.475u 0.2 6.477u 1.0 7.475u 1.0 7.477u 0.2
+ 8.475u 0.2 8.477u 1.0 12.475u 1.0 12.477u 0.2 13.475u 0.2 13.477u 1.0 15.475u 1.0 15.477u 0.2
+ 16.475u 0.2 16.477u 1.0 18.475u 1.0 18.477u 0.2 20.1u 0.2 20.102u 1.0 24.1u 1.0 24.102u 0.45)

.control
save outp outn inps inns
* from zero at power-up, because the hold nodes float in dc and an operating
* point there is ill-conditioned
tran 20n 29.2u uic
let lsb = 1.6/1024
let held = v(outp) - v(outn)
let input = v(inps) - v(inns)

* sampling edge of each sample (clk falling, or en falling in track) and its
* strobe 10 ns before the clk rise of the next track, which comes only once en
* is back
compose tsample values 2.1u 6.1u 7.1u 8.1u 12.1u 13.099u 15.1u 16.1u 18.1u 19.1u 23.1u 27.1u
compose tstrobe values 4.09u 6.84u 7.84u 11.84u 12.84u 14.84u 15.84u 17.84u 18.84u 21.09u 25.09u 29.09u
let samples = length(tsample)
let worst = 0
let k = 0
while k < samples
  let ts = tsample[k]
  let tr = tstrobe[k]
  let y = 1e9
  let x = 1e9
  meas tran y find held at=$&tr
  meas tran x find input at=$&ts
  if y > 1e8
    echo "rate: no held value at $&tr"
    quit 1
  end
  if x > 1e8
    echo "rate: no input value at $&ts"
    quit 1
  end
  let error = abs(y - x)/lsb
  if error > worst
    let worst = error
  end
  echo "sample $&k at $&ts s: input $&x V, held $&y V at $&tr s, error $&error LSB"
  let k = k + 1
end
echo "error_lsb = $&worst"
quit 0
.endc

.end
