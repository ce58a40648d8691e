Attempt 2: clock at 200 kHz with the halved wait
================================================

The clock sets both the trigger's wait and the flip's length. For this attempt the clock was raised to
200 kHz, the top of its range, on top of the 8-cycle wait of "Attempt 1: trigger wait halved". The wait
then lasts 40 us and the flip 180 us, against 128 and 288 us at 125 kHz with 16 cycles, so the flip ends
about 200 us earlier.

Run
---

The model at slow_cold, with the parameters of the slow_cold block runs, vrec held at 1.2 V and the
load counted at R_L = 100 kOhm (q_cl_2ms_nc, see "Real-number model", section Runs). The clock is the
model's f_khz parameter, and the wait is the sequencer's own QUIET_CYCLES. This was before the model's
diode fix, and the attempt was recorded with commit c582e9c.

===============================  ==========
Change                           q_cl_nc
===============================  ==========
none                             -12.0
wait of 8 cycles                 -10.7
clock at 200 kHz                 -10.2
both                             -9.5
===============================  ==========

All four are model figures.

Why the row stays negative
--------------------------

At the time the model read about 4.5 nC lower than the transistors (−12.0 against −7.5 nC), because a
diode that had just turned off turned on again and delayed the flip by about 180 us (design notes of
the real-number model, section "The model's net charge read 4.5 nC low"). Only the model's gains carry
over: 2.5 nC for both changes, which added to the transistors' −7.5 nC gives about −5 nC.

With ideal switches and diodes ("Attempt 3: ideal switches and diodes") the same timing, the flip ending
220 us after the crossing, gives −2.60 nC, a gain of 1.24 nC over −3.84 nC at 125 kHz with 16 cycles.
So even with every block ideal the change leaves the row negative, and on transistors it would cost a
faster ring (more bias and sequencer power) as well as the weaker guard of attempt 1. The design keeps
125 kHz.
