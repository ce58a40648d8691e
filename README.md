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

Figures are from the schematics (no block is drawn yet) and name the run that printed them. Rows that
are not met are listed in `signoff/pending` with their figures.

| Row | Limit | typical | slow_cold | fast_hot | Run |
|---|---|---|---|---|---|
| bias_startup (start_us) | ≤ 100 us | 2.09 | 4.89 | 0.41 | `signoff sim signoff/solflip.toml startup`, schematic |
| regulation (error_pct, worst of 30 samples) | ≤ 3 % | 1.77 | 1.76 | 1.81 | `signoff sim ... regulator --samples 30`, schematic |
| regulator_stability (pm_deg) | ≥ 45° | 87.0 | 86.0 | 88.7 | `signoff sim ... regulator_loop`, schematic |
| ro_frequency (f_khz) | 80 to 200 kHz | 123.9 | 129.0 | 108.9 | `signoff sim ... ro`, schematic |
| ro_current (i_na) | ≤ 60 nA | 46.3 | | | `signoff sim ... ro`, schematic |

The other rows are listed in `signoff/pending`, with the figures that their last runs printed.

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
- The ka switches do not yet meet the 100 Ohm loop at slow_cold. The boosted switch is in progress, and
  `signoff/pending` gives the loop figure of the plain gate.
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
