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

## Status

Every row of the specification is built and run in CI, with the active diode drawn and simulated as its
extraction. The figures, corner by corner, with what each one simulates and the run that made it, are in
the datasheet, `doc/datasheet.md`, together with the pins, the main curves and the known issues.

Run A is CI's run on commit 0aaf365 in a fresh clone with an empty HOME. Its 63 tests passed,
`signoff run signoff/ad.toml` ended SIGNOFF PASS, and `signoff run signoff/solflip.toml` ended SIGNOFF
OPEN with 42 of 43 rows met and its one failure on `signoff/pending`. The four planted faults were caught:
the layout fault by LVS, the regulator's swapped inputs by regulation, the plain switch's swapped PMOS drive
by the model's power ratio (0.95 against 1.25) and the short quiet count by the sequencer's bench. The
run took 1853 s on 8 cores, against an aim of 30 minutes. The longest single runs were the start bench
(636 s), the peak detector's bench (549 s) and the quiescent bench (486 s); each window run takes its
block runs and the model (about a minute in Run A) before the transistors (7 to 9 minutes).

`signoff/pending` lists what is not met: charge_into_cl_slow_loaded, the net charge within 2 ms at
slow_cold with R_L = 100 kOhm (−7.5 nC in Run A, transistors with the active diode extracted). A model study and three recorded attempts show it out of
reach with four flying capacitors (doc/notes/charge_loaded.rst).

The window bench runs the block runs and the real-number model at its corner, and starts the transistors
from the model's steady state (doc/model.rst). The sequencer has its own self-checking bench in Icarus
and goes through the kit's stock OpenROAD flow (`flow/`).

## Use

Two commands do all the set-up on a fresh machine. The first runs the main job, the window bench at the
typical corner, and prints its figures. The second passes the tests.

    sh tools/setup.sh && make window
    sh tools/setup.sh && make test

The project needs `signoff`, the sign-off tool installed on the machine, together with ngspice, Icarus
Verilog, Yosys, OpenROAD with its flow scripts under `$FLOW_HOME`, and the SKY130 kit under `$PDK_ROOT`.
`make signoff` runs `signoff run signoff/solflip.toml`. `make layout` draws the active diode into `build/gds/ad.gds`, and `signoff run
signoff/ad.toml` checks it (DRC in Magic and KLayout, LVS in netgen, extraction and the offset row on
the extracted block). Only a last line of SIGNOFF PASS is signed off. CI (`.ci/run`) runs the tests,
then every sign-off configuration, and prints `signoff/pending`.

Outside CI, `make sweeps` runs the model bench at typical and sweeps power against V_rec and 1/R_L in
both modes (doc/sweeps.md and its plots), `make datasheet RUN="..."` draws the datasheet's flip waveform and
quiescent power and fills its results table from the last `make signoff`, `make flow` runs the flow alone, and `make crossings` runs the block
benches at the corner crossings (doc/crossings.md).

## Layout of the repository

| Folder | Content |
|---|---|
| cells/ | leaf blocks (ad, nvc, tg, tgboost, ro, reg, bias, pkd) and the levels above them (tgbank, solflip) |
| rtl/ | sequencer, its d_cosim wrapper, its own testbench and the Yosys script |
| model/ | the real-number model of the analog part and its steady-state harness |
| flow/ | the sequencer's settings and constraints for the stock OpenROAD flow |
| benches/ | ngspice decks, one per bench |
| solflip/ | measurement code, the transducer's open-circuit state, block runs and model runs |
| layout/ | the active diode's layout script (gdstk) and the PNG renderer (KLayout) |
| tools/ | gm/ID tables and their generator, sequencer netlister, set-up, the crossings configuration and its table writer, sweeps, datasheet plots and results table |
| doc/ | datasheet, design review, bench rules, the model, design notes, the layout note, the crossings table and the sweeps (both generated) |
| signoff/ | sign-off configurations (solflip, and ad for the drawn active diode), the locked limits and the pending list |
