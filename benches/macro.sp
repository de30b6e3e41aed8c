thrumboot macro: held error of the drawn top level over a dc staircase

.include ip/thrumboot.spice
.include benches/comparator.spice
.include benches/harness.spice

xdut vdd 0 en clk inp inn outp outn thrumboot

.include benches/stimulus.spice

* two warm-up clocks at mid-scale, then differential levels 0.8 -0.8 0.8 -0.8 0.3 -0.5 V
* about 0.6 V, each set in the middle of the hold before its track
vinp inps 0 pwl(0 0.6 7.1u 0.6 7.102u 1.0 11.1u 1.0 11.102u 0.2 15.1u 0.2 15.102u 1.0
+ 19.1u 1.0 19.102u 0.2 23.1u 0.2 23.102u 0.75 27.1u 0.75 27.102u 0.35)
vinn inns 0 pwl(0 0.6 7.1u 0.6 7.102u 0.2 11.1u 0.2 11.102u 1.0 15.1u 1.0 15.102u 0.2
+ 19.1u 0.2 19.102u 1.0 23.1u 1.0 23.102u 0.45 27.1u 0.45 27.102u 0.85)

.control
save outp outn inps inns
tran 20n 32.1u uic
let lsb = 1.6/1024
let held = v(outp) - v(outn)
let input = v(inps) - v(inns)

* samples at the falling clk edges of clocks 2 to 7, strobed 10 ns before the next track
let samples = 6
let worst = 0
let k = 0
while k < samples
  let tsample = 10.1e-6 + 4e-6*k
  let tstrobe = 12.09e-6 + 4e-6*k
  let y = 1e9
  let x = 1e9
  meas tran y find held at=$&tstrobe
  meas tran x find input at=$&tsample
  if y > 1e8
    echo "macro: no held value at $&tstrobe"
    quit 1
  end
  if x > 1e8
    echo "macro: no input value at $&tsample"
    quit 1
  end
  let error = abs(y - x)/lsb
  if error > worst
    let worst = error
  end
  echo "sample $&k: input $&x V, held $&y V, error $&error LSB"
  let k = k + 1
end
echo "error_lsb = $&worst"
wrdata macro.txt held input
quit 0
.endc

.end
