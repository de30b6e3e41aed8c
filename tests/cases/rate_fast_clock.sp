rate case: held error on the 1 MS/s stimulus

.include ip/thrumboot.spice
.include benches/harness.spice
xdut vdd 0 en clk inp inn outp outn thrumboot
* .include benches/stimulus.spice
.include benches/stimulus_1m.spice
vinp inps 0 1.0
vinn inns 0 0.2
.end
