Design review
=============

The plan was read against the specification before any block was built, and every fault that could be
shown by hand calculation is listed here with the case that fails, what we changed, and the row or run
that now watches it. Rows named here are those of ``signoff/solflip.toml`` and the locked limits file.
Where a row is still unmet, it is listed with its figure in ``signoff/pending``.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 8 22 14

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The window ended before conduction returned
     - With the loaded motional current (47 uA at 1.5 V) the other diode conducts again 2.0 to 2.9 ms
       after the zero crossing, so a window ending at +1.9 ms shows no forward charge
     - high
     - The window runs to 3.5 ms after the crossing from a loaded steady-state preset, and charges are
       integrated over the first 2 ms
     - works_typical, works; window prints onset_ms
   * - 2
     - Net charge into C_L at slow_cold cannot be positive with R_L = 100 kOhm
     - The load takes 24 nC in 2 ms at 1.2 V, more than a four-capacitor flip lets the diodes deliver
     - high
     - The locked row uses R_L open, and the 100 kOhm case is a stretch row
     - charge_into_cl_slow, charge_into_cl_slow_loaded
   * - 3
     - Plain transmission gates have a dead band near mid-supply at slow_cold
     - A 100 um low-Vt gate measures about 2 kOhm at 0.6 V with vrec = 1.2 V
     - high
     - Boosted NMOS gate on the eight ka switches (see case 2 below for its oxide)
     - loop_resistance_slow on the loops bench
   * - 4
     - The quiescent bench sat on the regulator's knee
     - With vref = 0.75 V and vrec forced to 1.5 V, offset alone decides between nA and tens of uA of shunt
       current
     - high
     - Whole-IP benches set vref = (vdd + 60 mV)/2
     - quiescent_power, with the regulator's draw (i_reg_na, shunt included) printed beside it
   * - 5
     - The active diode regulates through conduction, and a falling-edge trigger can fire early
     - cond chatters or drops near 80 degrees, and the flip fires far too early
     - high
     - Stable regulation loop, cond from the pass gate with hysteresis, trigger after 16 quiet clock cycles
     - ad_stability; window prints trigger_lag_us; ad_falling (case 3); sequencer_bench drives a
       chattering cond with gaps under 16 cycles
   * - 6
     - At fast_hot the regulator dragged vrec off the corner
     - With vref = 0.75 V and vrec at 1.8 V the shunt sinks up to 1 mA
     - medium
     - Same vref rule as finding 4
     - window prints vrec_flip_v and vrec_onset_v
   * - 7
     - Leakage between flips is invisible to an ideal preset
     - The window sees 0.5 ms of the 5 ms between flips, so droop of the flying capacitors is missed
     - medium
     - loops prints the off-leakage of each capacitor terminal; presets move to the model's steady state
       once the model exists
     - loops (leak_max_na); the window is now preset from the model's steady state with that leakage
       (finding 28), and flip_efficiency and model_agreement are met at every corner from it
   * - 8
     - Power-up from zero stalls below the specified range
     - With no flips and R_L = 100 kOhm, vrec stalls near 0.7 to 1.1 V
     - medium
     - en is the system's power-good, below 1.2 V is outside the specification, and the bias start-up is
       shown on both ramps
     - bias_startup
   * - 9
     - The sequencer's idle clock power exceeded its line
     - 9 to 13 flip-flops at 125 kHz take 37 to 53 nW
     - medium
     - Phase and cycle counters are clock-gated while idle
     - quiescent_power with the sequencer as kit cells in transistors
   * - 10
     - The regulator's error and phase-margin budgets are tight
     - Offset doubled by the divider, gain error and temperature share 45 mV, and the margin closes only
       for an OTA gain of 60 to 150
     - medium
     - 30 mismatch samples at every corner, margin at 0 and 60 uA
     - regulation, regulator_stability
   * - 11
     - CI time is higher than planned
     - A 4 ms window with about 400 BSIM4 devices takes tens of minutes a corner
     - medium
     - The window is listed first and its three corners are started first. The real time of each bench
       is printed by CI from the sign-off report
     - CI log; with the model, the flow and the sequencer's bench CI takes 31 to 35 minutes on 8 cores

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 8 22 14

   * - #
     - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - No flip can start while vrec is at or above the open-circuit amplitude
     - With vrec at 1.8 V and C_peh discharged, a 1.5 V excitation never lifts a node 15 mV above vrec, so
       cond never rises and the trigger never arms
     - high
     - Not fixed yet. The trigger needs a path that does not depend on conduction, such as a peak
       detector on p and n that arms after half a period without cond. It is listed as open
     - pending: start_without_conduction
   * - 2
     - A bootstrap that follows one terminal overstresses 1.8 V gate oxide
     - With vrec = 1.8 V, a gate at signal plus vrec sits 2.4 V above the other terminal in one flip of
       two, and 3.6 V on the first flip with empty capacitors
     - high
     - The ka switch (tgboost) bootstraps from whichever terminal is lower, its body follows that
       terminal, and only the devices between the boosted gate and a fixed rail are thick oxide
     - tg_stress (stress_max_v, max 1.95 V, 1.93 V at fast_hot)
   * - 3
     - The window started too late to show a flip that fires early
     - cond can fall at 15 uA of the 47 uA peak, 0.5 ms before the crossing, and the flip then fires
       0.39 ms early
     - medium
     - The window starts 0.5 ms before the crossing with the p diode conducting, and a bench of its own
       runs one active diode through the whole falling half of the current
     - ad_falling (cond_lead_us, max 80 us); window prints trigger_lag_us

Findings on the first cut and its revisions
-------------------------------------------

The first cut was run at every corner and its waveforms read, and the revised plan was read again with
those figures. The findings and what covers them now:

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 8 22 14

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 12
     - The clock made runt pulses at slow_cold
     - The starved squaring stage rose over 1 to 2 us and the output inverter kicked back onto it: 21 runts
       of 0.1 to 0.3 us in a 4 ms window, one of which cut the last phase of a flip to two cycles at
       R_L = 100 kOhm
     - high
     - A starved Schmitt trigger (input stage, latch with a keeper) whose feedback ends on its own node,
       never on the ring. The ro bench did not reproduce the first cut's runts, which were seen in the
       whole-IP run at its 2 us step, so the bench shows the new stage clean but has not been shown to
       catch the old one
     - ro_runts (500 cycles, 10 samples, every corner); sequence_loaded; the window prints clock_runts
   * - 13
     - The quiescent bench's kit-cell sequencer left reset
     - Hold and switches pulsed with both cond low, at a 0.5 us step and, under the sign-off's settings,
       at a 20 ns step too
     - high
     - A numerical upset: the oscillator's edges had no breakpoint and fell inside one long step. The
       sequencer's clock now passes a bridge pair that re-times those edges, and the bench counts every
       edge of hold and the switch drives
     - quiescent_idle (every corner); doc/notes/quiescent.rst
   * - 14
     - Idle power at fast_hot was 2.9 uW
     - Each pass device leaked 0.3 uA, the switch drivers 0.5 uA, the divider 0.3 uA at 1.8 V
     - medium
     - Pass device 80/0.18 um (3.7 nA off, 144 Ohm on), leaky driver PMOS at L = 0.2, divider 4/20 um
     - quiescent_power_fast_hot
   * - 15
     - The flip efficiency read above the ideal
     - About 3 nC of motional charge flows into C_peh during the 288 us flip and adds 2 points
     - medium
     - The window prints both figures; the model will compute both
     - flip_eff_net_pct beside flip_eff_pct; pytest case of known answer
   * - 16
     - The R_L = 100 kOhm charge row had been eased to stretch
     - The specification's net-charge row holds over the load range
     - medium
     - Binding again. Four capacitors cannot meet it (finding 2), and eight would not either (finding 30),
       so it is listed with its figure and three recorded attempts, recorded out of reach
     - charge_into_cl_slow_loaded, listed in signoff/pending
   * - 17
     - A peak detector reset only by flips would trip at the end of every conduction
     - After a conduction the node falls slowly and a second trigger would race the regular one
     - high
     - The sequencer takes rise_p and rise_n only while no diode has conducted since the last flip or
       reset, and the detector's hold nodes are reset during hold and while the other node is high
     - idle_triggers, idle_triggers_loaded (every corner)
   * - 18
     - A small hold capacitor is swamped by leakage at fast_hot
     - One minimum device leaks about 3 nA, 3 mV/us on 1 pF
     - high
     - 4 pF hold node, long-channel regular-Vt charger and resets; rise is the charger current against a
       sub-nA reference rather than a voltage comparison
     - pkd_lag, pkd_spurious at every corner; start bench at fast_hot
   * - 19
     - A timeout trigger needs 19 to 22 ms at the slowest clock
     - 2048 cycles at 108 kHz is 19 ms
     - medium
     - The peak detector was built instead, so no long run is needed
     - start_works, start_first_flip
   * - 20
     - 1 uW at fast_hot is tight
     - 556 nA at 1.8 V against about 480 nA of listed parts before the bias grows
     - medium
     - The leakage items were brought down (finding 14)
     - quiescent_power_fast_hot
   * - 21
     - Net charge within 2 ms is negative at typical and fast_hot at any load
     - Conduction returns 2.09 and 2.69 ms after the zero crossing
     - medium
     - Already handled: the locked charge rows stand at slow_cold only; elsewhere the figure is printed
     - charge_into_cl_slow, charge_into_cl_slow_loaded
   * - 22
     - Wiring estimates on the active diode's inner nets were low
     - Extraction puts 32 fF on bg, 29 fF on c and 26 fF on gd, against 3, 3 and 10 fF estimated
     - low
     - The loop margin at typical falls from 84.8 to 79.8 degrees; every bench now simulates the
       extraction
     - ad_stability
   * - 23
     - A flat drawn cell has no seam at which to break the loop
     - The loop bench broke gd between two subcircuits
     - medium
     - ad is one subcircuit, and the loop bench opens the pass gate in the netlist that it is given, the
       extraction or the schematic
     - ad_stability
   * - 24
     - A linear threshold gradient across the comparator would add a fixed offset
     - With the devices side by side, the in side's centroid would sit 16.5 um from xm2
     - medium
     - xm1a, xm2 and xm1b in three equal wells in that order, and the mirror units interleaved, so every
       centroid coincides
     - comparator_offset (extracted, 30 samples); doc/layout.rst
   * - 25
     - Full-swing clock runts in the whole-IP benches, which the runt count missed
     - One time point high 0.1 us after a falling edge, four to eight times a run; one inside the flip
       broke the sequence on the schematic at typical
     - high
     - The trapezoidal rule is damped (xmu = 0.4) with 0.1 us steps, and a runt is now any phase under a
       quarter of the median, rising or falling
     - clock_runts in the window and start benches; pytest case of the pulse

Findings on the model, the sequencer bench and the flow
-------------------------------------------------------

The model, the sequencer's own bench and the flow were read against the plan, and each case below was
shown by a run.

.. list-table::
   :header-rows: 1

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 26
     - mode reached the trigger without a synchronizer
     - A change of mode at the trigger edge can load phase 0 with sshc low, which runs four shares and the
       short and stops without the returns
     - high
     - mode passes two flip-flops, so a change takes effect two cycles later
     - sequencer_bench (mode cases); doc/notes/sequencer.rst
   * - 27
     - flip_eff_net_pct is not the switch network alone
     - With nearly ideal blocks the model reads 65.4 %, not 66.7 %: motional charge that arrives during the
       shares goes on to the capacitors, and the figure takes all of it off V_after
     - low
     - Kept as a printed figure, described as a bookkeeping figure; the agreement row compares
       flip_eff_pct, which needs no correction
     - model_agreement; test of the ideal steady state
   * - 28
     - The window's presets held no leakage (finding 7)
     - An ideal steady state hides the flying capacitors' droop between flips
     - medium
     - The window is preset from the model's steady state at its corner, with the loops run's leakage
     - flip_efficiency, model_agreement at every corner
   * - 29
     - No Liberty exists at the IP's 1.2 V
     - The flow's slow corner is ss at 1.28 V and −40 C, so setup at 1.2 V and 0 C is not timed
     - low
     - None in the flow. The worst setup slack is 2238 ns of a 5000 ns period at the fastest clock, far more
       than the cells can slow down by from 1.28 V to 1.2 V
     - sequencer_setup_slack

Findings on the built specification
-----------------------------------

The landed design was run on a clean clone and read again: netlists, benches, model and measurement code.
Each case below was shown by a run of the project's own benches with one line changed, or by an
independent calculation.

.. list-table::
   :header-rows: 1

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 30
     - The out-of-reach record of the loaded charge row leaned on a model that read 4.5 nC low
     - Model −12.0 nC against −7.5 nC on transistors at slow_cold, R_L = 100 kOhm, with the flip
       efficiencies within half a point; its ideal-block −3.9 nC was therefore no bound
     - medium
     - The record cites an ideal-switch calculation (−4.0 nC at best, −7.1 nC with the flip's 416 us,
       +0.7 nC with eight capacitors). The model's error was a diode that turned on again right after its
       turn-off, which delayed the flip by 180 us; a diode now turns on only while the current flows its
       way. The window prints the model's net charge beside the transistors'
     - model_charge_agreement, model_charge_agreement_loaded (every corner); doc/notes/model.rst
   * - 31
     - The active diode's own benches ran from an ideal 20 nA bias
     - The bias cell gives 15.4, 19.9 and 26.7 nA over the corners, and cond's last fall moves by up to
       24 us with it
     - medium
     - ad_falling and offset take ib from the bias cell, as ad_loop did, so the model's diode figures and
       the offset row come from the real bias
     - ad_falling, ad_falling_mismatch, ad_reverse_mismatch, comparator_offset, model
   * - 32
     - No whole-IP run had the regulator at its application point
     - Whole-IP benches hold the regulator's knee above vrec, so the shunt never conducts in them
     - low
     - One window at typical with vref = 0.75 V, which prints the regulator's charge (q_reg_nc). The
       datasheet states the quiescent condition and plots the regulator's current against vrec at each
       corner
     - works_vref; doc/datasheet.md
   * - 33
     - The switch stress bench closes the ka switch with its lower terminal at 0 V only
     - In steady state the lower terminal sits at 1/6 to 2/3 of V_before when the switch closes
     - low
     - tg_stress loops over 0, 1/6, 1/3, 1/2 and 2/3 of vdd + 20 mV. The driver's 1.944 V was the
       trapezoidal rule ringing at en's edges; with Gear the worst is 1.864 V (fast_hot, ent against
       xoff) and 1.862 V at ff, 0 C, 1.8 V, the switch side 1.855 V (doc/notes/tg.rst)
     - tg_stress, tg_stress_drawn
   * - 34
     - A bias start-up that fires once might leave the core dead after a shallow dip
     - Dips to 0.3 to 1.1 V for 0.6 ms all recovered; no fault was found
     - low
     - The brown-out bench sweeps the dip from 0.3 V to vdd − 0.1 V in 0.1 V steps and reports the worst
       recovery
     - bias_brownout, bias_brownout_current
   * - 35
     - The README no longer opened with its results
     - A reader of the front page saw no number
     - low
     - The README opens with the IP, its block diagram and a table of results, generated by
       tools/results.py from the same run as the datasheet's
     - README
   * - 36
     - The README's main command ended in an error
     - ``make window`` ran the window at typical, printed works = 1, then failed, because signoff sim at
       one corner also judges the slow_cold charge rows there
     - medium
     - The main job's exit status comes from the window's own figures at typical, and it ends with a short
       summary of the flip, the sequence, the net charge and the waveform file
     - README's first command on a clean clone
   * - 37
     - The whole sign-off run cost 407 to 489 minutes of core time, against 180
     - A window run costs about 500 Newton iterations a clock cycle, the ro bench spent its time on a
       50 ns step and the quiescent bench on a 20 ns step
     - high
     - Device bypass and KLU in the whole-IP benches, KLU and a 100 ns step in the quiescent and ro
       benches, each compared with the plain solver (doc/notes/window.rst). Bypass stalled the lone bias
       start-up and stays out of the block benches
     - CI's core time line: 121.9 minutes in Run E
   * - 38
     - The switch stress figure was partly the integrator's
     - Under the trapezoidal rule en and enb rang from point to point after each edge of en, which read
       as 60 mV of gate stress (1.944 V at ff, 0 C, 1.8 V) at any step size
     - medium
     - tg_stress integrates with Gear, and the worst is 1.864 V (doc/notes/tg.rst)
     - tg_stress, tg_stress_drawn
   * - 39
     - A drawn switch's ent coupled to its neighbours
     - tgboost's first floorplan ran ent between enb and xoff (15.7 fF), which pulled ent 0.19 V below
       vss when en rose: 1.993 V of gate stress at fast_hot
     - high
     - ent's spine and tracks sit beside quiet nets: 1.854 V on the extracted block
     - tg_stress_drawn
   * - 40
     - Extracted switches read gmin as leakage
     - The extraction gives one device a finger, and ngspice's 1e-12 S across each junction added 1.2 to
       1.8 pA a finger, ten times the plain switch's channel leakage at slow_cold
     - low
     - The switch bench sets gmin to 1e-15 S. The loops bench keeps the default: its leakage reads
       0.026 nA at slow_cold against 0.009 nA on the schematic, which moves no flying capacitor by a
       millivolt between flips
     - tg_off_leakage; loops
   * - 41
     - The switches' diffusion contacts are simulated nowhere
     - 29 licons a column at 185 Ohm add about 3.0 Ohm to a bootstrapped switch and 1.6 Ohm to a plain
       one; the kit's model and the capacitance-only extraction both leave them out
     - medium
     - Counted with the drawn metal in doc/layout.rst: 7.1 to 7.4 Ohm a loop before the macro's straps
       and pins, under the loops bench's 10 Ohm stand-in, which stays until the macro is drawn
     - loop_resistance_slow; doc/layout.rst
   * - 42
     - The peak detector's rise dropped in mid-rise after a flip
     - After a flip h starts empty and catches up with the new high node; where it arrives, h overshoots and
       rise_n fell for 79 us (102 us with device bypass) in a window at typical while n still rose, with
       the idle trigger armed: 16 quiet cycles, 150 us at 107 kHz, would have started a flip against the
       current
     - high
     - The sequencer ignores rise for 127 cycles after each flip, 1.0 to 2.0 ms against the catch-up's
       0.5 ms at 1.5 V (about 0.6 ms at 1.8 V, estimated from its slew); the peak detector is unchanged (doc/notes/pkd.rst,
       doc/notes/sequencer.rst)
     - sequencer_bench, case 10; the window's waveforms at typical

Findings before the macro and the modes
---------------------------------------

With every leaf drawn and extracted, the landed design was run on a clean clone (CI green in 1327 s on 8
cores, 156.6 minutes of core time) and the plan's sections on the macro and the modes were read against
the landed netlists and benches. Findings 45, 47, 48 and 50 concern power-good and cold start, which are
built next, so their lines give the fix that they will take.

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 8 22 14

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 43
     - The out-of-reach records could not be read
     - signoff reads a locked row's out_of_reach as the names of three record files, and stopped the loaded
       charge row with 'there is no file', because the lock held three sentences
     - medium
     - The lock names doc/notes/charge_loaded/attempt_1.rst to attempt_3.rst, one file an attempt. The third
       holds our own ideal-switch calculation (``python3 -m solflip.ideal_charge``, run by a test) beside
       the ideal-block model rerun with the diode fixed
     - charge_into_cl_slow_loaded, noted by signoff as out of reach and listed in signoff/pending
   * - 44
     - The drawn ring ran slow
     - 107.5 kHz at typical against 125 kHz, and 70.5 kHz (64.0 to 78.8 kHz over 10 mismatch samples) at
       the ff, high-passives crossing against the 80 kHz floor, because the drawn ring nodes carry 2.8 to
       3.9 fF of wiring where 2 fF was estimated
     - medium
     - The ring is resized on its extraction: low-Vt n switches at 0.42/0.5 um, p switches at 0.42/1 um,
       and p sources three times the n, so that the fast 1.2 V and the fast, high-passives corners fit the
       range together. It reads 125.3 kHz at typical and 91.5 to 193.5 kHz over the corners, crossings and
       mismatch samples, at 57.2 nA (doc/notes/ro.rst)
     - ro_frequency, ro_frequency_mismatch, ro_frequency_drawn, the crossings (doc/crossings.md)
   * - 45
     - Power-good's first threshold window suited neither the switches nor a loaded bridge
     - With vth_on at 1.00 V and 50 mV of hysteresis, flips run at 0.95 V at slow_cold, where the ka
       switch's gate sits at the slow threshold; with vth_on near 1.19 V and R_L = 100 kOhm the bridge
       alone stalls near 1.13 V and pg never rises
     - high
     - Mended with power-good, which is built next: vth_off 1.05 to 1.18 V, vth_on 80 mV above it and at
       most 1.40 V, the load off while pg is low, and a window at 1.05 V at the slow corner
     - pg's own bench and the 1.05 V window, once pg is built
   * - 46
     - The extracted macro could pass neither LVS nor its window
     - solflip_core held three zero-volt sense sources, which LVS refuses and the flat extraction loses, and
       the deck's own include of cells/solflip.spice could stand in for the extraction
     - high
     - The diodes' outputs and the regulator leave the core on vrec_p, vrec_n and vrec_reg, joined to vrec
       at C_L in the benches through their sense sources. Under the macro's configuration the window
       takes solflip_core from signoff's netlist alone and checks that it is one flat extraction; under
       the whole-IP configuration it checks that the netlist holds none (doc/benches.rst)
     - solflip_core.toml: lvs and flip_efficiency_macro
   * - 47
     - Power-good could start flips with no working clamp
     - With vref still at 0 V the shunt sinks about 1 uA while flips harvest about 20 uA, so vrec on 10 uF
       passes 1.8 V about 0.15 s after pg and keeps rising
     - high
     - Mended with power-good, which is built next: pg also holds the sequencer in reset above vth_ov
       (1.85 to 1.95 V), where the bridge alone stays under 1.5 V
     - a run from just below vth_ov with vref at 0 V, once pg is built
   * - 48
     - A cold-start run built on the whole-IP benches could not fail
     - Device bypass stalls the lone bias cell's start-up, and the d_cosim sequencer starts in a defined
       reset state, so no switch edge before pg would hold by construction
     - medium
     - Mended with power-good, which is built next: a power-up bench of pg, bias, ro and the kit-cell
       sequencer without bypass, and a separate whole-IP release run from just below vth_on
     - the power-up bench and the release run, once pg is built
   * - 49
     - The new benches would overrun CI's core time
     - 156.6 minutes against 180, and three macro windows of 4 ms, three capacitor-count windows and a
       14 ms cold start add 50 to 65 minutes
     - medium
     - The macro's window stops 0.5 ms after the flip that the model predicts, and its core time was
       measured before it landed: Run H read 153.4 minutes of core time in all, of which the macro's three
       runs took 12.8 minutes of real time. The start bench ends at 4 ms instead of 5, after the other
       diode's onset at 3.1 to 3.4 ms
     - CI's core time line
   * - 50
     - Benches inside power-good's hysteresis would start with the IP off
     - Every whole-IP bench starts at the corner's vrec with the blocks at rest; at 1.2 V, inside the
       hysteresis, pg would start low and no flip would run
     - medium
     - Mended with power-good, which is built next: such benches start pg high by an initial condition
     - window, start, once pg is built
   * - 51
     - The hand figures of the ideal-switch calculation read low
     - Our own calculation of the loaded transducer with ideal switches and diodes at 1.2 V
       (``python3 -m solflip.ideal_charge``) gives −2.4 nC for an instantaneous flip at the zero crossing
       and −3.8 nC with the flip ending 416 us after it, against −4.0 and −7.1 nC by hand, and +8.2 nC
       with eight capacitors and their 672 us flip, against +0.7 nC. The ideal-block model reads −3.94 nC
       with its flip ending 430 us after the crossing, where the calculation gives −4.03 nC
     - low
     - The row stays out of reach with four capacitors. The records and the datasheet give the
       calculation's figures, and the eight-capacitor case is left open, not closed by the record
     - charge_into_cl_slow_loaded; tests/test_ideal_charge.py
