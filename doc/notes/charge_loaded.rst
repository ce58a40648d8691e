Net charge at R_L = 100 kOhm, slow_cold
=======================================

The row charge_into_cl_slow_loaded asks for positive net charge into C_L within 2 ms of the zero
crossing at 1.2 V, slow process, 0 C and R_L = 100 kOhm. The load alone takes 24 nC in those 2 ms, and
with R_L open the diodes deliver about 16 nC in the same time, because conduction returns only 1.66 ms
after the crossing. A four-capacitor flip keeps at most 66.7 % of V_before, so the node needs 40 nC of
motional charge after the flip before a diode conducts again. With ideal switches and diodes the net
charge is −2.4 nC for an instantaneous flip at the crossing and −3.8 nC with the 16-cycle wait and the
36-cycle flip at 125 kHz (416 us from the crossing to the flip's end), so no block design meets the row
with four capacitors. The row is recorded out of reach and listed in signoff/pending with its figure.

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
tg, tgboost and nvc drawn and extracted      -8.4       Run F, CI's run of commit 84efab4
===========================================  =========  ===========================================

Attempts
--------

Three design changes were aimed at the row, each recorded in a note of its own:

=====  ======================================================  ====================  =========================
#      Design change                                           q_cl_nc               Note
=====  ======================================================  ====================  =========================
1      quiet wait of the trigger halved to 8 cycles            -6.7 (transistors)    Attempt 1: trigger wait
                                                                                     halved
2      the same with the clock at 200 kHz                      -9.5 (model, before   Attempt 2: clock at 200
                                                               its diode fix)        kHz with the halved wait
3      every block ideal: ideal-switch calculation, and the    -2.4 to -3.8          Attempt 3: ideal switches
       model with ideal blocks                                 (calculation),        and diodes
                                                               -3.9 (model)
=====  ======================================================  ====================  =========================

The model (Real-number model) prints the same net charge, q_cl_2ms_nc, from its steady state with vrec
held at 1.2 V and the load counted at R_L = 100 kOhm. When the first two attempts were made it read
about 4.5 nC lower than the transistors (−12.0 against −7.5 nC), because a diode that had just turned
off turned on again and delayed the flip by about 180 us. It was used to rank design changes, and the
cheapest change that it ranked was run on transistors. With the diode fixed, the window's
model_charge_agreement rows hold the model within 2 nC of the transistors.

The shorter wait gains 0.8 nC on transistors, and the faster clock with it 2.5 nC on the model. Both
cost something: a 200 kHz clock draws more bias and sequencer power, and a shorter wait weakens the
guard against a chattering cond (design review finding 5). The design keeps 16 cycles at 125 kHz.

The ideal-switch calculation of attempt 3 also corrects the design review's hand figures (−4.0 nC at
best, −7.1 nC with the flip's 416 us, +0.7 nC with eight capacitors). With ideal blocks eight
capacitors give +8.2 nC even with the 16-cycle wait and their 68-cycle flip, so the eight-capacitor
case is not closed by this record.
