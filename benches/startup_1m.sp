thrumboot startup_1m: third sample after enable at 1 MS/s, bootstrap capacitors discharged

.include benches/toplevel.spice
.include benches/wires.spice
.include benches/comparator.spice
.include benches/harness.spice

* run 0: clk low at t = 0; run 1: clk high at t = 0; run 2: vdd ramped from 0 in 1 us
* clk is 250 ns high and 750 ns low; with clk high at t = 0 the first track
* lasts one whole high phase and ends at 250 ns
.param clk_high=0 ramp=0
vdd vdd 0 pwl(0 {vdd*(1 - ramp)} 1u {vdd})
vclk clks 0 pulse({vdd*clk_high} {vdd*(1 - clk_high)} {100n + 150n*clk_high} 2n 2n {248n + 500n*clk_high} 1u)
ven ens 0 {vdd}

* first and second clk edge of each period, from 100 and 350 ns, or from 250
* and 1000 ns with clk high at t = 0
.include benches/edges.spice
xclk_first_points edge_points delay={100n + 150n*clk_high} period=1u
xclk_second_points edge_points delay={350n + 650n*clk_high} period=1u

* +FS in, the held nodes at the opposite extreme
vinp inps 0 1.0
vinn inns 0 0.2
.ic v(xcore.xswp.boot_top)=0 v(xcore.xswp.boot_bot)=0 v(xcore.xswp.gate)=0
.ic v(xcore.xswn.boot_top)=0 v(xcore.xswn.boot_bot)=0 v(xcore.xswn.gate)=0
.ic v(outp)=0.2 v(outn)=1.0 v(xcore.botp)=0 v(xcore.botn)=0

* the clock phases at t = 0, as guesses, because the operating point with clk high
* fails at slow without them and a failed one drops the initial conditions
.nodeset v(trk)={vdd*clk_high*(1 - ramp)}
.nodeset v(bot)={vdd*(1 - ramp)}

.control
save v(outp) v(outn) v(xcore.xswp.boot_top) v(xcore.xswp.boot_bot) v(xcore.xswn.boot_top) v(xcore.xswn.boot_bot)
let lsb = 1.6/1024
let worst = 0
let run = 0
while run < 3
  if run = 1
    alterparam clk_high=1
  else
    alterparam clk_high=0
  end
  if run = 2
    alterparam ramp=1
  else
    alterparam ramp=0
  end
  reset
  tran 20n 6.2u

  * bootstrap capacitors at the enable edge
  let boot_p = v(xcore.xswp.boot_top)[0] - v(xcore.xswp.boot_bot)[0]
  let boot_n = v(xcore.xswn.boot_top)[0] - v(xcore.xswn.boot_bot)[0]
  if boot_p > 0.05
    echo "startup_1m: run $&run starts with $&boot_p V on the positive C_B"
    quit 1
  end
  if boot_n > 0.05
    echo "startup_1m: run $&run starts with $&boot_n V on the negative C_B"
    quit 1
  end

  * a failed operating point falls back to a transient one and drops the .ic
  let start_p = v(outp)[0]
  let start_n = v(outn)[0]
  if abs(start_p - 0.2) > 0.01 | abs(start_n - 1.0) > 0.01
    echo "startup_1m: run $&run starts with outp $&start_p V and outn $&start_n V, not the .ic"
    quit 1
  end

  * third sample against the sixth, each strobed at the end of its hold
  let first = 0.35e-6
  if run = 1
    let first = 0.25e-6
  end
  let t3 = first + 2e-6 + 0.74e-6
  let t6 = first + 5e-6 + 0.74e-6
  let held = v(outp) - v(outn)
  let third = 1e9
  let settled = 1e9
  meas tran third find held at=$&t3
  meas tran settled find held at=$&t6
  if third > 1e8
    echo "startup_1m: no third sample in run $&run"
    quit 1
  end
  if settled > 1e8
    echo "startup_1m: no settled sample in run $&run"
    quit 1
  end
  let error = abs(third - settled)/lsb
  echo "run $&run: C_B $&boot_p and $&boot_n V at enable, third $&third V, settled $&settled V, error $&error LSB"
  if error > worst
    let worst = error
  end
  let run = run + 1
end
echo "error_lsb = $&worst"
quit 0
.endc

.end
