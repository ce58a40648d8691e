Net charge at R_L = 100 kOhm, slow_cold
=======================================

The row charge_into_cl_slow_loaded asks for positive net charge into C_L within 2 ms of the zero
crossing at 1.2 V, slow process, 0 C and R_L = 100 kOhm. The load alone takes 24 nC in those 2 ms, and
with R_L open the diodes deliver about 16 nC in the same time, because conduction returns only 1.66 ms
after the crossing. A four-capacitor flip would need about 69 %, above its 66.7 % ideal, so the row is
expected to stay unmet until the eight-capacitor mode. It is listed in signoff/pending with its figure.

Record
------

Each entry is a run of the window at slow_cold with R_L = 100 kOhm on the schematics. None of them is
yet a design change aimed at this row, so none counts as one of the three attempts that the row needs
before it can be called out of reach.

===========================================  =========  ===========================================
Design state                                 q_cl_nc    Run
===========================================  =========  ===========================================
first cut                                    -7.6       CI run of the first landing
pass device 80/0.18 um, clock with Schmitt   -7.7       ``signoff sim signoff/solflip.toml window
stage, idle trigger in the sequencer                    --corner slow_cold``, peak detector stand-in
the same with the peak detector              -7.5       CI run of the commit that adds the detector
active diode extracted, whole-IP benches on   -7.6       CI run of commit 7487959
the damped trapezoidal rule
===========================================  =========  ===========================================

Candidate attempts, each with its cost: a faster clock within 80 to 200 kHz shortens both the 16-cycle
wait and the 36-cycle flip (about 200 us earlier conduction at 200 kHz, worth about 8 nC, against more
clock and sequencer power); a shorter quiet wait, which weakens the guard against a chattering cond
(design review finding 5); the eight-capacitor mode.
