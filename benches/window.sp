* Solflip window: one SSHC flip at a zero crossing of the loaded transducer, whole IP in transistors
* transducer and flying capacitors preset to their loaded steady state at the corner's vrec
.include window_presets.inc
.param en_delay = 2u
.include whole_ip.inc

* 3.5 ms after the crossing, which benches/window.py sets from the model's presets
.csparam window_stop = 4m

* ngspice cuts trtol from 7 to 1 in any deck with XSPICE devices; the bridges and d_cosim need no
* tighter step than the transistors, and 7 took the typical windows 17 % less CPU, figures within 0.002 nC
.control
set num_threads=1
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(p) v(n) v(vrec) i(vcl) i(vmotional) v(clk) v(xcore.hold_sw) v(cond_p) v(cond_n) v(rise_p) v(rise_n)
+ v(xcore.sw0) v(xcore.sw1) v(xcore.sw2) v(xcore.sw3) v(xcore.sw4) v(xcore.sw5) v(xcore.sw6) v(xcore.sw7) v(xcore.sw8)
+ v(xcore.sw9) v(xcore.sw10) v(xcore.sw11) v(xcore.sw12) v(xcore.sw13) v(xcore.sw14) v(xcore.sw15) v(xcore.sw16)
+ i(vsense_adp) i(vsense_adn) i(vsense_reg)
tran 0.2u $&window_stop 0 0.1u uic
let i_adp = i(vsense_adp)
let i_adn = i(vsense_adn)
let i_reg = i(vsense_reg)
wrdata window.txt v(p) v(n) v(vrec) i(vcl) i(vmotional) i_adp i_adn i_reg v(xcore.hold_sw) v(clk) v(cond_p) v(cond_n)
+ v(rise_p) v(rise_n)
+ v(xcore.sw0) v(xcore.sw1) v(xcore.sw2) v(xcore.sw3) v(xcore.sw4) v(xcore.sw5) v(xcore.sw6) v(xcore.sw7) v(xcore.sw8)
+ v(xcore.sw9) v(xcore.sw10) v(xcore.sw11) v(xcore.sw12) v(xcore.sw13) v(xcore.sw14) v(xcore.sw15) v(xcore.sw16)
.endc
