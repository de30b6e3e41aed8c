thrumboot offset: held differential at zero differential input

.include ip/thrumboot.spice
.include benches/wires.spice
.include benches/comparator.spice
.include benches/harness.spice

xdut vdd 0 en clk inp inn outp outn thrumboot
xwires 0 xdut.trk xdut.bot clk en inp inn outp outn toplevel_wires

.include benches/stimulus.spice
vinp inps 0 0.6
vinn inns 0 0.6

.control
save outp outn
* from zero at power-up, because the hold nodes float in dc and some mismatch
* draws find no operating point; read three clocks later
tran 20n 12.2u uic
let held = v(outp) - v(outn)

* end of the third hold
let offset = 1e9
meas tran offset find held at=12.09u
if offset > 1e8
  echo "offset: no held value"
  quit 1
end
let offset_mv = offset*1e3
echo "offset_mv = $&offset_mv"
quit 0
.endc

.end
