# Solflip

Solflip is a full-bridge piezoelectric harvesting rectifier in SKY130 for a battery-free sensor node. At
every zero crossing of the transducer current it flips the voltage on the piezo capacitance with four
off-chip flying capacitors (synchronized switch harvesting on capacitors, SSHC). Two active diodes over a
cross-coupled NMOS pair rectify into C_L, a bank of 17 transmission gates runs the flip, and a
SystemVerilog sequencer, clocked by a current-starved ring oscillator, sets the phases. While no diode
conducts, as when vrec sits above the open-circuit amplitude, a peak detector on p and n starts a flip at
each voltage peak instead. A shunt regulator and a beta-multiplier bias complete the IP. Every analog block is a hand-written transistor netlist in
`cells/`.

```
           p ───┬─────────────┬────────────────────────────────────┐
                │         ┌───┴───┐    ┌───────────────────┐   ┌───┴────┐
  piezo      ┌──┴──┐      │ ad_p  ├───▶│ vrec              │   │ tgbank │
  Van Dyke   │ nvc │      └───────┘    │ C_L ∥ R_L off-chip│   │ 17 tg  ├── c1a … c4b
  (off-chip) │NMOS │      ┌───────┐    │ reg: divider, OTA,│   │        │   4 × 100 nF
             │pair │      │ ad_n  ├───▶│ NMOS shunt ◀ vref │   └───┬────┘   off-chip
             └──┬──┘      └───┬───┘    └───────────────────┘       │
           n ───┴─────────────┴────────────────────────────────────┘

   bias ──▶ ib to ad_p, ad_n, ro, reg, pkd
   pkd (peak detector on p, n) ── rise_p, rise_n ──┐
   ro ── clk ──▶ sequencer ◀── en, mode, cond_p, cond_n
                  ──▶ hold to ad_p, ad_n, pkd; s[16:0] to the 17 tg drivers
```

## Results

Every figure below is from the schematics, since no block is drawn yet and the model does not exist. Run A
is CI's run of `signoff run signoff/solflip.toml` in a fresh clone, on the commit that carries this
table. Run B is `make crossings`, outside CI, whose table is doc/crossings.md. Rows that are not met are
listed in `signoff/pending`; samples are fixed-seed mismatch samples.

| Row | Limit | typical | slow_cold | fast_hot | Run |
|---|---|---|---|---|---|
| works_typical, works | 1 | 1 | 1 | 1 | A |
| flip_efficiency (flip_eff_pct) | ≥ 58 % | 66.99 | 67.02 | 67.00 | A |
| flip_eff_net_pct, printed | | 64.96 | 64.34 | 65.28 | A |
| sequence_slow, no_overlap_slow | 1, 0 | | 1, 0 | | A |
| sequence_loaded (R_L = 100 kOhm), own row | 1 | 1 | 1 | 1 | A |
| idle_triggers, R_L open and 100 kOhm, own rows | 0 | 0, 0 | 0, 0 | 0, 0 | A |
| charge_into_cl_slow (q_cl_nc) | > 0 | | 16.3 nC | | A |
| charge_into_cl_slow_loaded | > 0 | | −7.5 nC, missed | | A |
| reverse_charge (q_rev_nc) | ≤ 3 nC | 0.022 | 0.015 | 0.053 | A |
| loop_resistance_slow (r_loop_ohm) | ≤ 100 Ω | | 39.4 | | A |
| comparator_offset (sigma of 30 samples) | ≤ 4 mV | 2.69 | | | A |
| regulation (worst of 30 samples) | ≤ 3 % | 1.64 | 1.63 | 1.69 | A |
| regulator_stability (pm_deg) | ≥ 45° | 86.9 | 85.8 | 88.7 | A |
| ad_stability (pm_deg) | ≥ 45° | 84.4 | 80.3 | 88.6 | A |
| bias_startup (start_us) | ≤ 100 us | 2.9 | 6.5 | 0.56 | A |
| bias_brownout (recover_us), own row | ≤ 100 us | 0 | 0 | 0 | A |
| quiescent_power (p_uw), sequencer shown idle | ≤ 1 uW | 0.365 | 0.214 | 0.668 | A |
| quiescent_idle (edges of hold and s), own row | 0 | 0 | 0 | 0 | A |
| start_works, start_first_flip (ms), own rows | 1, ≤ 10 | 1, 1.14 | | 1, 1.10 | A |
| ro_frequency (f_khz), own row | 80 to 200 kHz | 123.4 | 128.7 | 109.6 | A |
| ro_runts over 500 cycles, 10 samples, own row | 0 | 0 | 0 | 0 | A |
| ro_frequency_mismatch, 10 samples, own row | 80 to 200 kHz | 107.1 to 131.8 | 113.6 to 137.1 | 95.7 to 116.4 | A |
| ad_falling_mismatch (cond_lead_us), 10 samples | ≤ 80 us | −76.6 to −39.6 | −55.6 to −30.6 | −117.5 to −56.5 | A |
| ad_reverse_mismatch (q_rev_nc), 10 samples | ≤ 3 nC | 0.011 to 0.014 | 0.009 to 0.010 | 0.021 to 0.031 | A |
| bias_startup_mismatch (start_us), 10 samples | ≤ 100 us | 2.7 to 3.3 | 6.2 to 7.1 | 0.45 to 0.92 | A |
| ro_current (i_na), own row | ≤ 60 nA | 53.6 | | | A |
| pkd_current, pkd_lag (us), pkd_spurious, own rows | ≤ 20 nA, −300 to 100, 0 | 12.1, 1.9, 0 | 9.2, 41.2, 0 | 17.6, −150.7, 0 | A |
| ad_falling (cond_lead_us), own row | ≤ 80 us | −50.6 | −38.3 | −76.2 | A |
| tg_stress (stress_max_v), own row | ≤ 1.95 V | 1.62 | 1.27 | 1.93 | A |
| every block row at the seven crossing corners | as above | all met | | | B |

flip_eff_pct is |V_after|/|V_before| as the circuit does it. About 3 nC of motional current flows into
C_peh during the 288 us flip, which adds about 2 points, so flip_eff_net_pct takes that charge off V_after
and gives the switch network alone. At typical the flip fires 194 us after the zero crossing and the
other diode conducts again 2.10 ms after it. A negative cond_lead_us means that cond falls after the zero
crossing. In the start bench, with vrec at or above the open-circuit amplitude and the flying capacitors
empty, the idle trigger flips 144 us (typical) and 105 us (fast_hot) after the first voltage peak, and
the other diode conducts 3.1 and 3.4 ms into the run.

Run A took 1587 s in all (1576 s of sign-off) on 8 cores. Its longest single runs were the start bench
(654 s), the peak detector's bench (540 s), the quiescent bench (539 s) and the window (537 s).

## Pins

| Pin | Type | Function |
|---|---|---|
| p, n | analog | piezo terminals |
| vrec | supply | rectified output and the only supply, 1.2 to 1.8 V, with C_L = 10 uF and R_L off-chip |
| vss | ground | |
| c1a, c1b … c4a, c4b | analog | flying capacitor terminals, 4 × 100 nF off-chip |
| vref | analog in | reference, 0.75 V nominal; the regulator holds vrec at 2 × vref |
| en | digital in | enable and power-good; low resets the sequencer, drops hold and opens every switch |
| mode | digital in | 1 selects SSHC, 0 Switch-only; sampled at each trigger |

## Known issues

- charge_into_cl_slow_loaded is missed (−7.5 nC at slow_cold, R_L = 100 kOhm), as the design review
  expects for four flying capacitors. No design attempt on it has been made yet
  (doc/notes/charge_loaded.rst).
- tg_stress leaves 23 mV of margin at fast_hot and 6 mV at the fast, 0 C, 1.8 V crossing, set by edge
  overshoot in the switch driver.
- At the fast-transistor, high-passives crossing (1.8 V, 70 C) the clock runs at 80.8 kHz, 1% above the
  80 kHz floor. Mismatch samples were not run at the crossings.
- The quiescent bench clocks the kit-cell sequencer through an adc/dac bridge pair and a kit buffer,
  because edges made inside the circuit upset its latches numerically (doc/notes/quiescent.rst). The
  extra buffer's switching current is in the figure.
- The start bench releases en 50 us into the run. Released 2 us after the blocks start from rest, the
  comparators' start-up pulse on cond counted as a conduction and fired one early flip. A power-on reset
  is later work.
- The first cut's clock runts were seen only in the whole-IP run; the ro bench did not reproduce them, so
  ro_runts shows the new output stage clean but has not been shown to catch the old one.
- The window bench is preset from an ideal-switch steady state, so leakage between flips is not in its
  fast_hot figure.
- The real-number model, the sequencer's own bench and its OpenROAD flow are not built yet. The active
  diode is the only drawn block, and its extraction holds capacitance only, so wire resistance is in no
  figure.

## Use

Two commands do all the set-up on a fresh machine. The first runs the main job, the window bench at the
typical corner, and prints its figures. The second passes the tests.

    sh tools/setup.sh && make window
    sh tools/setup.sh && make test

The project needs `signoff`, the sign-off tool installed on the machine, together with ngspice, Icarus
Verilog, Yosys and the SKY130 kit under `$PDK_ROOT`. `make signoff` runs `signoff run
signoff/solflip.toml`. `make layout` draws the active diode into `build/gds/ad.gds`, and `signoff run
signoff/ad.toml` checks it (DRC in Magic and KLayout, LVS in netgen, extraction and the offset row on
the extracted block). Only a last line of SIGNOFF PASS is signed off. CI (`.ci/run`) runs the tests,
then every sign-off configuration, and prints `signoff/pending`.

## Layout of the repository

| Folder | Content |
|---|---|
| cells/ | leaf blocks (ad, nvc, tg, tgboost, ro, reg, bias, pkd) and the levels above them (tgbank, solflip) |
| rtl/ | sequencer, its d_cosim wrapper and the Yosys script |
| benches/ | ngspice decks, one per bench |
| solflip/ | measurement code and the transducer's steady state |
| layout/ | the active diode's layout script (gdstk) and the PNG renderer (KLayout) |
| tools/ | gm/ID tables and their generator, sequencer netlister, set-up, the crossings configuration and its table writer |
| doc/ | design review, bench rules, design notes, the layout note, the crossings table (generated by `make crossings`) |
| signoff/ | sign-off configurations (solflip, and ad for the drawn active diode), the locked limits and the pending list |
