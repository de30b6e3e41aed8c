* hand-written test netlist: a flat top level with the core as xcore and its nets
* written with slashes, outp own 0.12 fF and other 0.01 fF, outn own 0.1 fF

X0 xcore/outp xcore/xswp/gate inp 0 sg13_lv_nmos w=1.5u l=0.13u
X1 xcore/outn xcore/xswn/gate inn 0 sg13_lv_nmos w=1.5u l=0.13u
X2 xcore/xswp/boot_top xcore/xswp/boot_bot cap_cmim w=10u l=10u
X3 xcore/xswn/boot_top xcore/xswn/boot_bot cap_cmim w=10u l=10u
X4 xcore/xswp/gate vdd xcore/xswp/mid 0 sg13_lv_nmos w=0.5u l=0.13u
X5 xcore/xswn/gate vdd xcore/xswn/mid 0 sg13_lv_nmos w=0.5u l=0.13u
X6 xcore/xswp/gate xcore/xswp/boost_gate xcore/xswp/boot_top xcore/xswp/boot_top sg13_lv_pmos w=1u l=0.13u
X7 xcore/xswn/gate xcore/xswn/boost_gate xcore/xswn/boot_top xcore/xswn/boot_top sg13_lv_pmos w=1u l=0.13u
C0 xcore/outp xcore/xswp/gate c=0.12f
C1 xcore/outp xcore/xswn/mid c=10a
C2 xcore/xswn/boot_bot xcore/outn 1e-16
C3 xcore/outp 0 4f
