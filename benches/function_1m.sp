thrumboot function at 1 MS/s: held error over a dc staircase

.include ip/thrumboot.spice
.include benches/wires.spice
.include benches/comparator.spice
.include benches/harness.spice

xdut vdd 0 en clk inp inn outp outn thrumboot
xwires 0 xdut.trk xdut.bot clk en inp inn outp outn toplevel_wires

.include benches/stimulus_1m.spice

* differential levels 0.8 -0.8 0.5 -0.3 0.1 -0.1 0.3 -0.5 0.8 -0.8 V about 0.6 V,
* alternating in sign with both extremes, each changed in the middle of the previous hold
vinp inps 0 pwl(0 1.0 0.725u 1.0 0.727u 0.2 1.725u 0.2 1.727u 0.85 2.725u 0.85 2.727u 0.45
+ 3.725u 0.45 3.727u 0.65 4.725u 0.65 4.727u 0.55 5.725u 0.55 5.727u 0.75 6.725u 0.75 6.727u 0.35
+ 7.725u 0.35 7.727u 1.0 8.725u 1.0 8.727u 0.2)
vinn inns 0 pwl(0 0.2 0.725u 0.2 0.727u 1.0 1.725u 1.0 1.727u 0.35 2.725u 0.35 2.727u 0.75
+ 3.725u 0.75 3.727u 0.55 4.725u 0.55 4.727u 0.65 5.725u 0.65 5.727u 0.45 6.725u 0.45 6.727u 0.85
+ 7.725u 0.85 7.727u 0.2 8.725u 0.2 8.727u 1.0)

.control
save outp outn inps inns
* from zero at power-up, because the hold nodes float in dc and an operating
* point there is ill-conditioned
tran 5n 10.2u uic
let lsb = 1.6/1024
let held = v(outp) - v(outn)
let input = v(inps) - v(inns)
let samples = 10
let xs = vector(samples)
let ys = vector(samples)
let worst = 0
let k = 0
while k < samples
  let tsample = 0.35e-6 + 1e-6*k
  let tstrobe = 1.09e-6 + 1e-6*k
  let y = 1e9
  let x = 1e9
  meas tran y find held at=$&tstrobe
  meas tran x find input at=$&tsample
  if y > 1e8
    echo "function_1m: no held value at $&tstrobe"
    quit 1
  end
  if x > 1e8
    echo "function_1m: no input value at $&tsample"
    quit 1
  end
  let xs[k] = x
  let ys[k] = y
  let error = abs(y - x)/lsb
  if error > worst
    let worst = error
  end
  echo "sample $&k: input $&x V, held $&y V, error $&error LSB"
  let k = k + 1
end

* gain and offset from a straight-line fit
let xm = mean(xs)
let ym = mean(ys)
let gain = mean((xs - xm)*(ys - ym))/mean((xs - xm)*(xs - xm))
let gain_error = (gain - 1)*0.8/lsb
let offset = (ym - gain*xm)*1e3
echo "error_lsb = $&worst"
echo "gain = $&gain"
echo "gain_error_lsb = $&gain_error"
echo "offset_mv = $&offset"
quit 0
.endc

.end
