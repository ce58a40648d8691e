Net charge at R_L = 100 kOhm, slow_cold
=======================================

The row charge_into_cl_slow_loaded asks for positive net charge into C_L within 2 ms of the zero
crossing at 1.2 V, slow process, 0 C and R_L = 100 kOhm. The load alone takes 24 nC in those 2 ms, and
with R_L open the diodes deliver about 16 nC in the same time, because conduction returns only 1.66 ms
after the crossing. A four-capacitor flip would need about 69 %, above its 66.7 % ideal. An ideal-switch
calculation of the loaded transducer at 1.2 V (66.7 % flip, ideal diodes) gives −4.0 nC at best and
−7.1 nC with the flip's 416 us from the zero crossing to its end. Eight capacitors with their 17-phase
flip give only +0.7 nC, so no capacitor count meets the row at 125 kHz and four cycles a phase. The row
stays unmet, recorded out of reach, and is listed in signoff/pending with its figure.

Record
------

Each entry is a run of the window at slow_cold with R_L = 100 kOhm. None of them is a design change
aimed at this row; the attempts follow below.

===========================================  =========  ===========================================
Design state                                 q_cl_nc    Run
===========================================  =========  ===========================================
first cut                                    -7.6       CI run of the first landing
pass device 80/0.18 um, clock with Schmitt   -7.7       ``signoff sim signoff/solflip.toml window
stage, idle trigger in the sequencer                    --corner slow_cold``, peak detector stand-in
the same with the peak detector              -7.5       CI run of the commit that adds the detector
active diode extracted, whole-IP benches on  -7.6       CI run of commit 7487959
the damped trapezoidal rule
window preset from the model's steady state  -7.5       ``signoff sim signoff/solflip.toml window
                                                        --corner slow_cold``
reg, bias, pkd and ro drawn and extracted,   -8.2       Run B, CI's run of commit beb9960
ad benches on the bias cell, model's diode
fixed; the drawn ring runs at 109 kHz
whole-IP benches with device bypass and KLU  -8.4       Run E, CI's run of commit 1de2064
tg, tgboost and nvc drawn and extracted     -8.4       Run F, CI's run of commit 84efab4
===========================================  =========  ===========================================

Attempts
--------

The model (doc/model.rst) prints the same net charge, q_cl_2ms_nc, from its steady state with vrec
held at 1.2 V and the load counted at R_L = 100 kOhm. When the attempts were made it read about 4.5 nC
lower than the transistors (−12.0 against −7.5 nC), because a diode that had just turned off turned on
again and delayed the flip by about 180 us (doc/notes/model.rst). The model figures of attempts 2 and 3
are from that model. It was used to rank design changes, and the cheapest change that it ranked was run
on transistors. With the diode fixed, the model reads −6.2 nC before the IP's own draw on the same block
runs, and the window's model_charge_agreement rows hold it within 2 nC of the transistors.

=====  ======================================================  ==========  ================================
#      Design change                                           q_cl_nc     Run
=====  ======================================================  ==========  ================================
1      quiet wait of the trigger halved to 8 cycles, so the    -6.7        ``signoff sim signoff/solflip.toml
       flip starts about 65 us earlier from a higher V_before              window --corner slow_cold --at
                                                                           rl=100e3`` with QUIET_CYCLES = 8
2      the same with the clock at 200 kHz, the top of its      -9.5        model at slow_cold; -12.0 with
       range, which shortens the wait and the flip                         no change, -10.7 for the wait
                                                                           alone, -10.2 for the clock alone
3      every block ideal: 1 Ohm loops and short, no drop,      -3.9        model at slow_cold
       offset, leakage, reverse charge or idle current
=====  ======================================================  ==========  ================================

Attempt 3 ran on the model before its diode was fixed, so its −3.9 nC is no bound. The ideal-switch
calculation above is: with four capacitors the net charge within 2 ms stays negative even with ideal
switches and diodes, because the flip keeps at most about 67 % and conduction returns too late for the
load's 24 nC. On the model the faster clock and the shorter wait gain 1.8 and
1.3 nC alone and 2.5 nC together, and on transistors the shorter wait gains 0.8 nC. Both cost
something: a 200 kHz clock draws more bias and sequencer power, and a shorter wait weakens the guard
against a chattering cond (design review finding 5). The design keeps 16 cycles at 125 kHz, and the row
stays listed with its figure.
