thrumboot droop: +FS held while the input sits at -FS

.include ip/thrumboot.spice
.include benches/wires.spice
.include benches/comparator.spice
.include benches/harness.spice

xdut vdd 0 en clk inp inn outp outn thrumboot
xwires 0 xdut.trk xdut.bot clk en inp inn outp outn toplevel_wires

.include benches/stimulus.spice

* +FS sampled at 2.1 us, -FS applied once the lower plates are back at ground
vinp inps 0 pwl(0 1.0 2.15u 1.0 2.152u 0.2)
vinn inns 0 pwl(0 0.2 2.15u 0.2 2.152u 1.0)

.control
save outp outn
* from zero at power-up, because the hold nodes float in dc and an operating
* point there is ill-conditioned
tran 20n 4.2u uic
let held = v(outp) - v(outn)

* from the start of the hold, before the input step, to its end
let start = 1e9
let finish = 1e9
meas tran start find held at=2.14u
meas tran finish find held at=4.09u
if start > 1e8
  echo "droop: no held value at the start of the hold"
  quit 1
end
if finish > 1e8
  echo "droop: no held value at the end of the hold"
  quit 1
end
let droop = abs(finish - start)*1e3
let held_v = start
echo "held_v = $&held_v"
echo "droop_mv = $&droop"
quit 0
.endc

.end
