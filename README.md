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

The active diode is drawn (doc/layout.rst), and every bench that uses it (window, start, quiescent,
offset, ad_loop, ad_falling) simulates Magic's extraction of it, capacitance only, with every other block
as its schematic. The other benches simulate schematics alone. The Netlist column says which. Run A is
CI's run of `signoff run signoff/solflip.toml` in a fresh clone, on commit 7487959. Run C is the same
CI's `signoff run signoff/ad.toml`. Run B is `make crossings`, outside CI, on the same commit with the
crossings table's own text as the only change; its table is doc/crossings.md. Rows that are not met
are listed in `signoff/pending`; samples are fixed-seed mismatch samples.

| Row | Limit | typical | slow_cold | fast_hot | Netlist | Run |
|---|---|---|---|---|---|---|
| works_typical, works | 1 | 1 | 1 | 1 | ext. ad | A |
| flip_efficiency (flip_eff_pct) | ≥ 58 % | 66.99 | 67.04 | 67.00 | ext. ad | A |
| flip_eff_net_pct, printed | | 65.00 | 64.23 | 65.31 | ext. ad | A |
| sequence_slow, no_overlap_slow | 1, 0 | | 1, 0 | | ext. ad | A |
| sequence_loaded (R_L = 100 kOhm), own row | 1 | 1 | 1 | 1 | ext. ad | A |
| idle_triggers, R_L open and 100 kOhm, own rows | 0 | 0, 0 | 0, 0 | 0, 0 | ext. ad | A |
| clock_runts in the window, printed | | 0 | 0 | 0 | ext. ad | A |
| charge_into_cl_slow (q_cl_nc) | > 0 | | 16.1 nC | | ext. ad | A |
| charge_into_cl_slow_loaded | > 0 | | −7.6 nC, missed | | ext. ad | A |
| reverse_charge (q_rev_nc) | ≤ 3 nC | 0.026 | 0.016 | 0.060 | ext. ad | A |
| loop_resistance_slow (r_loop_ohm) | ≤ 100 Ω | | 39.4 | | schematic | A |
| comparator_offset (sigma of 30 samples) | ≤ 4 mV | 3.11 | | | ext. ad | A, C |
| ad drc (Magic, KLayout), lvs (netgen), pex | pass | pass | | | layout | C |
| ad area, wiring capacitance | | 2788 um², 187 fF | | | layout | C |
| regulation (worst of 30 samples) | ≤ 3 % | 1.64 | 1.63 | 1.69 | schematic | A |
| regulator_stability (pm_deg) | ≥ 45° | 86.9 | 85.8 | 88.7 | schematic | A |
| ad_stability (pm_deg) | ≥ 45° | 79.8 | 74.0 | 85.7 | ext. ad | A |
| bias_startup (start_us) | ≤ 100 us | 2.9 | 6.5 | 0.56 | schematic | A |
| bias_brownout (recover_us), own row | ≤ 100 us | 0 | 0 | 0 | schematic | A |
| quiescent_power (p_uw), sequencer shown idle | ≤ 1 uW | 0.363 | 0.213 | 0.683 | ext. ad | A |
| quiescent_idle (edges of hold and s), own row | 0 | 0 | 0 | 0 | ext. ad | A |
| start_works, start_first_flip (ms), own rows | 1, ≤ 10 | 1, 1.15 | | 1, 1.10 | ext. ad | A |
| ro_frequency (f_khz), own row | 80 to 200 kHz | 123.4 | 128.7 | 109.6 | schematic | A |
| ro_runts over 500 cycles, 10 samples, own row | 0 | 0 | 0 | 0 | schematic | A |
| ro_frequency_mismatch, 10 samples, own row | 80 to 200 kHz | 107.1 to 131.8 | 113.6 to 137.1 | 95.7 to 116.4 | schematic | A |
| ad_falling_mismatch (cond_lead_us), 10 samples | ≤ 80 us | −65.5 to −45.5 | −50.5 to −36.6 | −100.5 to −65.7 | ext. ad | A |
| ad_reverse_mismatch (q_rev_nc), 10 samples | ≤ 3 nC | 0.013 to 0.015 | 0.010 | 0.032 to 0.035 | ext. ad | A |
| bias_startup_mismatch (start_us), 10 samples | ≤ 100 us | 2.7 to 3.3 | 6.2 to 7.1 | 0.45 to 0.92 | schematic | A |
| ro_current (i_na), own row | ≤ 60 nA | 53.6 | | | schematic | A |
| pkd_current, pkd_lag (us), pkd_spurious, own rows | ≤ 20 nA, −300 to 100, 0 | 12.1, 1.9, 0 | 9.2, 41.2, 0 | 17.6, −150.7, 0 | schematic | A |
| ad_falling (cond_lead_us), own row | ≤ 80 us | −54.5 | −43.5 | −78.8 | ext. ad | A |
| tg_stress (stress_max_v), own row | ≤ 1.95 V | 1.62 | 1.27 | 1.93 | schematic | A |
| every block row at the seven crossing corners | as above | all met | | | ext. ad | B |

### Extracted against schematic

The same benches on the same commit with the diode's schematic in place of its extraction (Run D:
`signoff sim signoff/solflip.toml BENCH --schematic` for window, ad_falling and ad_loop, and `signoff sim
signoff/ad.toml offset --samples 200`, with and without `--schematic`, outside CI). Each cell gives the
schematic figure, then the extracted one from Run A or C.

| Figure | typical | slow_cold | fast_hot | Runs |
|---|---|---|---|---|
| flip_eff_pct (window) | 66.99 → 66.99 | 67.02 → 67.04 | 66.99 → 67.00 | D, A |
| q_rev_nc (window) | 0.021 → 0.026 | 0.015 → 0.016 | 0.054 → 0.060 | D, A |
| cond_lead_us (ad_falling) | −49.7 → −54.5 | −37.8 → −43.5 | −74.6 → −78.8 | D, A |
| q_rev_nc (ad_falling) | 0.013 → 0.014 | 0.010 → 0.010 | 0.023 → 0.037 | D, A |
| ad_falling_mismatch, 10 samples | −75.7 to −38.7 → −65.5 to −45.5 | −54.8 to −29.8 → −50.5 to −36.6 | −116.7 to −55.6 → −100.5 to −65.7 | D, A |
| ad_stability pm_deg | 84.8 → 79.8 | 80.8 → 74.0 | 88.8 → 85.7 | D, A |
| comparator_offset, sigma of 30 samples (mV) | 2.69 → 3.11 | | | D, C |
| the same over 200 samples (mV) | 3.19 → 3.04 | | | D |

The flip efficiency does not move. The reverse charge grows by up to 0.014 nC, which leaves it fifty
times under its limit, and the cause was not looked into. cond falls 4 to 6 us later, and the loop
margin falls by 3 to 7 degrees. The extraction puts ten times the estimated capacitance on the
comparator's inner nets bg and c, which we take to be the cause of both, though it was not isolated. The offset's sigma over the row's 30 samples rises from 2.69 to
3.11 mV. The nominal offsets agree (12.65 and 12.55 mV), and over 200 samples the sigmas are 3.19 and
3.04 mV, so the change over 30 samples comes from the draws landing on devices in another order in the
extracted netlist, not from the layout. About 3.1 mV against the 4 mV limit is the margin either way.

flip_eff_pct is |V_after|/|V_before| as the circuit does it. About 3 nC of motional current flows into
C_peh during the 288 us flip, which adds about 2 points, so flip_eff_net_pct takes that charge off V_after
and gives the switch network alone. At typical the flip fires 195 us after the zero crossing and the
other diode conducts again 2.10 ms after it. A negative cond_lead_us means that cond falls after the zero
crossing. In the start bench, with vrec at or above the open-circuit amplitude and the flying capacitors
empty, the idle trigger flips 146 us (typical) and 98 us (fast_hot) after the first voltage peak, and
the other diode conducts 3.1 and 3.4 ms into the run. The whole-IP benches run the damped trapezoidal
rule at 0.1 us steps, because the undamped rule made clock runts (doc/notes/window.rst).

Run A took 1443 s in all on 8 cores: 9 s for signoff/ad.toml and 1423 s for signoff/solflip.toml. Its
longest single runs were the start bench (640 s), the peak detector's bench (496 s), the window (475 s)
and the quiescent bench (473 s).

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

- charge_into_cl_slow_loaded is missed (−7.6 nC at slow_cold, R_L = 100 kOhm), as the design review
  expects for four flying capacitors. No design attempt on it has been made yet
  (doc/notes/charge_loaded.rst).
- tg_stress leaves 23 mV of margin at fast_hot and 6 mV at the fast, 0 C, 1.8 V crossing, set by edge
  overshoot in the switch driver.
- At the fast-transistor, high-passives crossing (1.8 V, 70 C) the clock runs at 80.8 kHz, 1% above the
  80 kHz floor. Mismatch samples were not run at the crossings.
- The active diode's layout leaves area unused to the right of its small-device rows, because the mirror
  array sets the width. The comparator's offset has about 0.9 mV of margin on its sigma.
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
