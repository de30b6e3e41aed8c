thrumboot sfdr at 1 MS/s: full-scale sine at 61/128 fs, 3 warm-up and 128 strobed samples

.include ip/thrumboot.spice
.include benches/wires.spice
.include benches/comparator.spice
.include benches/harness.spice

xdut vdd 0 en clk inp inn outp outn thrumboot
xwires 0 xdut.trk xdut.bot clk en inp inn outp outn toplevel_wires

.include benches/stimulus_1m.spice

* fin = 61/128 x 1 MHz, 0.8 V peak differential
vinp inps 0 sin(0.6 0.4 476.5625k 0 0 0)
vinn inns 0 sin(0.6 -0.4 476.5625k 0 0 0)

* the step is set for the strobed outputs; breakpoints take the clock edges
.control
save outp outn
* from zero at power-up, because the hold nodes float in dc and an operating
* point there is ill-conditioned
tran 12.5n 131u uic
let held = v(outp) - v(outn)
shell rm -f held.txt
let k = 3
while k < 131
  let tstrobe = 0.725e-6 + 1e-6*k
  let y = 1e9
  meas tran y find held at=$&tstrobe
  if y > 1e8
    echo "sfdr_1m: no held value at $&tstrobe"
    quit 1
  end
  echo $&y >> held.txt
  let k = k + 1
end
quit 0
.endc

.end
