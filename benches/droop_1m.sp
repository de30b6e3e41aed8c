thrumboot droop at 1 MS/s: +FS held over a 750 ns hold while the input sits at -FS

.include ip/thrumboot.spice
.include benches/wires.spice
.include benches/comparator.spice
.include benches/harness.spice

xdut vdd 0 en clk inp inn outp outn thrumboot
xwires 0 xdut.trk xdut.bot clk en inp inn outp outn toplevel_wires

.include benches/stimulus_1m.spice

* +FS sampled at 350 ns, -FS applied once the lower plates are back at ground
vinp inps 0 pwl(0 1.0 0.40u 1.0 0.402u 0.2)
vinn inns 0 pwl(0 0.2 0.40u 0.2 0.402u 1.0)

.control
save outp outn
* from zero at power-up, because the hold nodes float in dc and an operating
* point there is ill-conditioned
tran 5n 1.2u uic
let held = v(outp) - v(outn)

* from the start of the hold, before the input step, to its end
let start = 1e9
let finish = 1e9
meas tran start find held at=0.39u
meas tran finish find held at=1.09u
if start > 1e8
  echo "droop_1m: no held value at the start of the hold"
  quit 1
end
if finish > 1e8
  echo "droop_1m: no held value at the end of the hold"
  quit 1
end
let droop = abs(finish - start)*1e3
let held_v = start
echo "held_v = $&held_v"
echo "droop_mv = $&droop"
quit 0
.endc

.end
