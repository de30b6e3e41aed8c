rate case: held error with both clocks

.include ip/thrumboot.spice
.include benches/harness.spice
xdut vdd 0 en clk inp inn outp outn thrumboot
.INCLUDE benches/stimulus_1m.spice
.include benches/clock.spice
vinp inps 0 1.0
vinn inns 0 0.2
.end
