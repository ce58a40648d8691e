# Solflip

Solflip is a full-bridge piezoelectric harvesting rectifier in SKY130 for a battery-free sensor node. At
every zero crossing of the transducer current it flips the voltage on the piezo capacitance with four
off-chip flying capacitors (synchronized switch harvesting on capacitors, SSHC). Two active diodes over a
cross-coupled NMOS pair rectify into C_L, a bank of 17 transmission gates runs the flip, and a
SystemVerilog sequencer, clocked by a current-starved ring oscillator, sets the phases. A shunt regulator
and a beta-multiplier bias complete the IP. Every analog block is a hand-written transistor netlist in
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

   bias ──▶ ib to ad_p, ad_n, ro, reg
   ro ── clk ──▶ sequencer ◀── en, mode, cond_p, cond_n
                  ──▶ hold to ad_p, ad_n, s[16:0] to the 17 tg drivers
```

## Results

Every figure below is from the schematics, since no block is drawn yet and the model does not exist. Run A
is the CI run of `signoff run signoff/solflip.toml` on commit d0a095c, in a fresh clone. Run B is
`signoff sim signoff/solflip.toml quiescent --corner typical` after the quiescent bench was fixed, since
that bench gave no value in run A. Rows that are not met are listed in `signoff/pending`.

| Row | Limit | typical | slow_cold | fast_hot | Run |
|---|---|---|---|---|---|
| works_typical, works | 1 | 1 | 1 | 1 | A |
| flip_efficiency (flip_eff_pct) | ≥ 58 % | 66.98 | 67.01 | 66.98 | A |
| sequence_slow, no_overlap_slow | 1, 0 | | 1, 0 | | A |
| charge_into_cl_slow (q_cl_nc) | > 0 | | 16.1 nC | | A |
| charge_into_cl_slow_loaded, stretch | > 0 | | −7.6 nC, missed | | A |
| reverse_charge (q_rev_nc) | ≤ 3 nC | 0.034 | 0.021 | 0.996 | A |
| loop_resistance_slow (r_loop_ohm) | ≤ 100 Ω | | 39.4 | | A |
| comparator_offset (sigma of 30 samples) | ≤ 4 mV | 2.69 | | | A |
| regulation (worst of 30 samples) | ≤ 3 % | 1.77 | 1.76 | 1.81 | A |
| regulator_stability (pm_deg) | ≥ 45° | 87.0 | 86.0 | 88.7 | A |
| ad_stability (pm_deg) | ≥ 45° | 82.6 | 80.2 | 83.9 | A |
| bias_startup (start_us) | ≤ 100 us | 2.09 | 4.89 | 0.41 | A |
| quiescent_power (p_uw) | ≤ 1 uW | 0.417 (shunt 0.004 nA, clock 119.5 kHz) | | | B |
| ro_frequency (f_khz), own row | 80 to 200 kHz | 123.9 | 129.0 | 108.9 | A |
| ro_current (i_na), own row | ≤ 60 nA | 46.3 | | | A |
| ad_falling (cond_lead_us), own row | ≤ 80 us | −39.8 | −35.5 | −45.8 | A |
| tg_stress (stress_max_v), own row | ≤ 1.95 V | 1.62 | 1.27 | 1.93 | A |

The rows of the model, the sequencer's bench and its flow are not built yet. In run A the window bench
took 521 s a corner and the whole sign-off run 530 s.

At typical the flip fires 187 us after the zero crossing, and the other diode conducts again 2.09 ms after
it. A negative cond_lead_us means that cond falls after the zero crossing.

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

- No flip can start while vrec sits at or above the open-circuit amplitude with C_peh discharged,
  because the trigger needs a conduction first. A trigger that needs no conduction is not built yet.
- The stretch row at R_L = 100 kOhm and slow_cold is missed (−7.6 nC), as the design review expects for
  four flying capacitors.
- At 60 uA the active diode's regulation loop never reaches unity gain at typical and fast_hot, so its
  bench prints a 180° margin there and the row's figure comes from the 1 uA case.
- tg_stress leaves 20 mV of margin at fast_hot, set by edge overshoot in the switch driver.
- The window bench is preset from an ideal-switch steady state, so leakage between flips is not in its
  fast_hot figure.
- The real-number model, the sequencer's own bench and its OpenROAD flow, and every layout are not built
  yet.

## Use

Two commands do all the set-up on a fresh machine. The first runs the main job, the window bench at the
typical corner, and prints its figures. The second passes the tests.

    sh tools/setup.sh && make window
    sh tools/setup.sh && make test

The project needs `signoff`, the sign-off tool installed on the machine, together with ngspice, Icarus
Verilog, Yosys and the SKY130 kit under `$PDK_ROOT`. `make signoff` runs `signoff run
signoff/solflip.toml`. Only a last line of SIGNOFF PASS is signed off. CI (`.ci/run`) runs the tests,
then every sign-off configuration, and prints `signoff/pending`.

## Layout of the repository

| Folder | Content |
|---|---|
| cells/ | leaf blocks (ad, nvc, tg, ro, reg, bias) and the levels above them (tgbank, solflip) |
| rtl/ | sequencer, its d_cosim wrapper and the Yosys script |
| benches/ | ngspice decks, one per bench |
| solflip/ | measurement code and the transducer's steady state |
| tools/ | gm/ID tables and their generator, sequencer netlister, set-up |
| doc/ | design review, bench rules, design notes |
| signoff/ | sign-off configuration, the locked limits and the pending list |
