* Solflip start: the whole IP from the open-circuit steady state, no conduction since reset
* V(p) - V(n) peaks t_peak into the run below the clamp, so only the idle trigger can start a flip.
.include start_presets.inc
.param vfly1 = 0 vfly2 = 0 vfly3 = 0 vfly4 = 0
* en rises once the blocks have settled from rest, as the system's power-good does. Released at 2 us,
* the comparators' own start-up pulse on cond counted as a conduction and fired an early flip.
.param en_delay = 50u
.include whole_ip.inc

* ngspice cuts trtol from 7 to 1 in any deck with XSPICE devices; the bridges and d_cosim need no
* tighter step than the transistors, and 7 took the typical windows 17 % less CPU, figures within 0.002 nC
.control
set num_threads=1
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(p) v(n) v(vrec) i(vcl) v(clk) v(xcore.hold_sw) v(cond_p) v(cond_n) v(rise_p) v(rise_n)
+ i(vsense_adp) i(vsense_adn)
* the other diode's onset comes 3.1 to 3.4 ms into the run
tran 0.2u 4m 0 0.1u uic
let i_adp = i(vsense_adp)
let i_adn = i(vsense_adn)
wrdata start.txt v(p) v(n) v(vrec) i(vcl) i_adp i_adn v(xcore.hold_sw) v(clk) v(cond_p) v(cond_n) v(rise_p) v(rise_n)
.endc
