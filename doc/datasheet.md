# Solflip datasheet

Solflip is a full-bridge rectifier for a piezoelectric harvester, in SKY130 with 1.8 V devices only. At
every zero crossing of the transducer current it flips the voltage on the piezo capacitance C_peh with
four off-chip 100 nF flying capacitors (synchronized switch harvesting on capacitors, SSHC). C_peh shares
charge with each capacitor in turn, is shorted, and takes the capacitors back in reverse order and
polarity, so no charge is drawn from storage. With four capacitors equal to C_peh the ideal flip keeps
n/(n + 2) = 66.7 % of the voltage. The IP runs from its own output vrec, 1.2 to 1.8 V, and draws well
under 1 uW while idle.

Two active diodes over a cross-coupled NMOS pair rectify into C_L. A bank of 17 transmission gates runs
the flip, eight of them with bootstrapped NMOS gates so that they pass every level at 1.2 V. A
SystemVerilog sequencer clocked by a current-starved ring oscillator sets nine non-overlapping phases of
four cycles. While no diode conducts, for example when vrec sits at or above the open-circuit amplitude,
a peak detector on p and n starts a flip at each voltage peak instead. A shunt regulator holds vrec at
twice vref, and a beta-multiplier bias feeds every block.

## Operation

A flip starts 16 clock cycles after the conducting diode's cond falls. hold keeps both pass devices off
from the trigger until the last phase ends. Each phase lasts four cycles, and its switches close half a
cycle after it starts and open half a cycle before it ends.

| Phase | SSHC, p was high | Switch-only |
|---|---|---|
| 1 to 4 | share with C1 … C4: ka to p, kb to n | skipped |
| 5 | short p to n (s0) | short p to n (s0) |
| 6 to 9 | return C4 … C1 reversed: ka to n, kb to p | skipped |

When n was high, p and n swap. The polarity comes from the diode that conducted, and mode passes a
two-flop synchronizer and is taken at the trigger. en low opens every switch and resets the sequencer at
once. At 125 kHz a flip lasts 288 us. For 127 cycles after each flip the sequencer ignores rise_p and
rise_n, while the peak detector's hold capacitor catches up with the new high node (doc/notes/pkd.rst).

The flip below is Run H's window at typical (transistors with the drawn blocks extracted, preset from
the model's steady state), drawn by `tools/plots.py`. At the drawn ring's 125.3 kHz the flip lasts 287 us.
The clock is high for 64 % of its period at typical and 71 % at fast_hot, so its shortest half-period is
2.0 us there; the sequence and its gaps hold at every corner.

![Flip at a zero crossing](flip_waveform.png)

## Macro

solflip_core, the analog core, is one drawn macro (doc/layout.rst): the leaves, the switch bank and the 23
kit buffers placed and strapped by `layout/solflip_core.py`, 444.3 by 235.4 um (104,559 um², signoff's
`solflip_core.area_um2`), with 7,872 fF of extracted wiring. Its LEF is written by Magic. The flip on the
extracted macro (flip_macro in signoff/solflip_core.toml, a run from 0.2 ms before the zero crossing to
0.5 ms after the flip) against the window with the leaves extracted one by one (Run H, both from the
model's steady state):

| Corner | flip efficiency, macro | flip efficiency, leaves | reverse charge, macro (nC) | reverse charge, leaves (nC) |
|---|---|---|---|---|
| typical | 67.25 % | 67.25 % | 0.0145 | 0.0142 |
| slow_cold | 67.83 % | 67.82 % | 0.0084 | 0.0084 |
| fast_hot | 67.02 % | 67.01 % | 0.0405 | 0.0412 |

Both reverse charges are taken from the crossing to the end of the macro's run (0.98, 1.08 and 0.93 ms
after it), the leaves' from the window's waveforms over that same span. The macro's wiring moves neither
figure by more than 0.02 points or 0.001 nC. Only capacitance is extracted, so the straps' resistance,
counted at 9.2 Ohm a loop at most with the leaves (doc/layout.rst), stays in the loops bench's 10 Ohm.
In each of the three runs the flip shows 36 clock rises and 34 switch edges inside hold and none outside.
The run at slow_cold prints clock_runts = 1: a 0.14 us phase 12 ns into the run, while the ring starts
from rest and 2 us before en rises, so the sequencer is still in reset.

## Pins

| Pin | Type | Function |
|---|---|---|
| p, n | analog | piezo terminals |
| vrec | supply | rectified output and the only supply, 1.2 to 1.8 V; C_L = 10 uF and R_L (open to 100 kOhm) off-chip. Feeds the bias, ro, pkd, the switch drivers and the buffers |
| vrec_p, vrec_n | supply out | outputs of the p-side and n-side active diodes (the harvest); join to vrec at C_L's top plate |
| vrec_reg | supply | the shunt regulator's supply; joins to vrec at C_L's top plate |
| vss | ground | |
| c1a, c1b … c4a, c4b | analog | flying capacitor terminals, 4 × 100 nF off-chip |
| vref | analog in | reference, 0.75 V nominal; the regulator holds vrec at 2 × vref |
| en | digital in | enable and power-good; low resets the sequencer, drops hold and opens every switch |
| mode | digital in | 1 selects SSHC, 0 Switch-only; synchronized, and taken at each trigger |

## Specification and results

Each row below is a row of a sign-off configuration. The transistor benches simulate the eight drawn
analog leaves (ad, reg, bias, pkd, ro, tg, tgboost, nvc) as Magic's extraction (capacitance only). The model
rows run the real-number model with parameters from block runs at the same corner (doc/model.rst). The
sequencer rows are its own Icarus bench, in RTL and in kit cells, and the stock OpenROAD flow.

<!-- results: generated by tools/results.py, do not edit -->

Figures of Run H, CI's `signoff run` of every configuration in a fresh clone of commit 2c204c5. A range is the least and greatest over mismatch samples or loads.

| Row | Limit | typical | slow_cold | fast_hot | Simulated | Status |
|---|---|---|---|---|---|---|
| works_typical | ≥ 1 | 1 |  |  | transistors, drawn blocks extracted, model presets | met |
| works | ≥ 1 | 1 | 1 | 1 | transistors, drawn blocks extracted, model presets | met |
| flip_efficiency | ≥ 58 % | 67.25 | 67.82 | 67.01 | transistors, drawn blocks extracted, model presets | met |
| flip_efficiency_stretch | ≥ 63 % | 67.25 |  |  | transistors, drawn blocks extracted, model presets | stretch, met |
| sequence_slow | ≥ 1 |  | 1 |  | transistors, drawn blocks extracted, model presets | met |
| no_overlap_slow | ≤ 0 |  | 0 |  | transistors, drawn blocks extracted, model presets | met |
| charge_into_cl_slow | ≥ 0.001 nC |  | 15 |  | transistors, drawn blocks extracted, model presets | met |
| charge_into_cl_slow_loaded | ≥ 0.001 nC |  | -8.698 |  | transistors, drawn blocks extracted, model presets | missed |
| reverse_charge | ≤ 3 nC | 0.0251 | 0.01559 | 0.05934 | transistors, drawn blocks extracted, model presets | met |
| loop_resistance_slow | ≤ 100 Ohm |  | 41.07 |  | transistors, drawn blocks extracted | met |
| comparator_offset | ≤ 4 mV | 3.131 |  |  | transistors, drawn blocks extracted | met |
| regulation | ≤ 3 % | 0.2692 to 1.558 | 0.2469 to 1.537 | 0.3471 to 1.602 | transistors, drawn blocks extracted | met |
| regulator_stability | ≥ 45 deg | 86.89 | 85.41 | 89.29 | transistors, drawn blocks extracted | met |
| ad_stability | ≥ 45 deg | 79.8 | 74.03 | 85.74 | transistors, drawn blocks extracted | met |
| bias_startup | ≤ 100 us | 3.391 | 7.156 | 1.094 | transistors, drawn blocks extracted | met |
| quiescent_power | ≤ 1 uW | 0.3844 |  |  | transistors, drawn blocks extracted | met |
| sshc_gain | ≥ 1.25 | 2 |  |  | model, block runs with the drawn blocks extracted | met |
| sshc_gain_stretch | ≥ 1.35 | 2 |  |  | model, block runs with the drawn blocks extracted | stretch, met |
| model_agreement | ≤ 2 pp | 0.1524 | 0.1884 | 0.1295 | transistors, drawn blocks extracted, model presets | met |
| sequencer_bench | ≤ 0 | 0 |  |  | RTL and kit cells, Icarus | met |
| sequencer_reset | ≤ 0 | 0 |  |  | RTL and kit cells, Icarus | met |
| sequencer_route | ≤ 0 | 0 |  |  | OpenROAD flow, kit cells | met |
| sequencer_setup_slack | ≥ 0 ns | 2239 |  |  | OpenROAD flow, kit cells | met |
| sequencer_hold_slack | ≥ 0 ns | 0.1055 |  |  | OpenROAD flow, kit cells | met |
| ro_frequency | 80 to 200 kHz | 125.3 | 102.9 | 143.7 | transistors, drawn blocks extracted | met |
| ro_current | ≤ 60 nA | 57.17 |  |  | transistors, drawn blocks extracted | met |
| pkd_current | ≤ 20 nA | 12.18 | 9.327 | 17.97 | transistors, drawn blocks extracted | met |
| pkd_lag | -300 to 100 us | 17.98 | 63.97 | -47.96 | transistors, drawn blocks extracted | met |
| pkd_spurious | ≤ 0 | 0 | 0 | 0 | transistors, drawn blocks extracted | met |
| ad_falling | ≤ 80 us | -54.49 | -57.27 | -54.49 | transistors, drawn blocks extracted | met |
| tg_stress | ≤ 1.95 V | 1.557 | 1.266 | 1.841 | transistors, drawn blocks extracted | met |
| sequence_loaded | ≥ 1 | 1 | 1 | 1 | transistors, drawn blocks extracted, model presets | met |
| idle_triggers | ≤ 0 | 0 | 0 | 0 | transistors, drawn blocks extracted, model presets | met |
| idle_triggers_loaded | ≤ 0 | 0 | 0 | 0 | transistors, drawn blocks extracted, model presets | met |
| works_vref | ≥ 1 | 1 |  |  | transistors, drawn blocks extracted, model presets | met |
| model_charge_agreement | ≤ 2 nC | 0.001094 | 1.137 | 0.08107 | transistors, drawn blocks extracted, model presets | met |
| model_charge_agreement_loaded | ≤ 2 nC | 0.04243 | 0.8385 | 0.01977 | transistors, drawn blocks extracted, model presets | met |
| start_works | ≥ 1 | 1 |  | 1 | transistors, drawn blocks extracted | met |
| start_first_flip | ≤ 10 ms | 1.167 |  | 1.08 | transistors, drawn blocks extracted | met |
| quiescent_idle | ≤ 0 | 0 | 0 | 0 | transistors, drawn blocks extracted | met |
| quiescent_power_fast_hot | ≤ 1 uW |  |  | 0.7742 | transistors, drawn blocks extracted | met |
| bias_brownout | ≤ 100 us | 0 | 0.3 | 0 | transistors, drawn blocks extracted | met |
| bias_brownout_current | ≥ 10 nA | 19.9 | 15.43 | 26.69 | transistors, drawn blocks extracted | met |
| ro_runts | ≤ 0 | 0 | 0 | 0 | transistors, drawn blocks extracted | met |
| ro_frequency_mismatch | 80 to 200 kHz | 114.7 to 139.9 | 91.47 to 116.2 | 133.1 to 154.1 | transistors, drawn blocks extracted | met |
| ad_falling_mismatch | ≤ 80 us | -72.52 to -44.48 | -70.53 to -49.49 | -77.08 to -40.5 | transistors, drawn blocks extracted | met |
| ad_reverse_mismatch | ≤ 3 nC | 0.01259 to 0.01498 | 0.006523 to 0.008965 | 0.02977 to 0.037 | transistors, drawn blocks extracted | met |
| bias_startup_mismatch | ≤ 100 us | 3.08 to 3.947 | 6.643 to 7.961 | 0.8648 to 1.519 | transistors, drawn blocks extracted | met |
| flip_efficiency_macro (macro) | ≥ 63 % | 67.25 | 67.83 | 67.02 | transistors, extracted | met |
| comparator_offset (ad alone) | ≤ 4 mV | 3.131 |  |  | transistors, extracted | met |
| regulation (reg alone) | ≤ 3 % | 0.2692 to 1.558 |  |  | transistors, extracted | met |
| regulation_corners (reg alone) | ≤ 3 % | 0.2692 to 1.558 | 0.2469 to 1.537 | 0.3471 to 1.602 | transistors, extracted | met |
| bias_startup (bias alone) | ≤ 100 us | 3.391 | 7.156 | 1.094 | transistors, extracted | met |
| pkd_peak_lag (pkd alone) | -300 to 100 us | 17.82 | 63.86 | -48.12 | transistors, extracted | met |
| ro_frequency_drawn (ro alone) | 80 to 200 kHz | 125.3 | 102.9 | 143.6 | transistors, extracted | met |
| tg_on_resistance (tg alone) | ≤ 10 Ohm | 5.565 | 8.475 | 5.205 | transistors, extracted | met |
| tg_off_leakage (tg alone) | ≤ 1 nA | 0.009586 | 0.0008697 | 0.1651 | transistors, extracted | met |
| tg_stress_drawn (tgboost alone) | ≤ 1.95 V | 1.559 | 1.256 | 1.854 | transistors, extracted | met |
| nvc_clamp_resistance (nvc alone) | ≤ 30 Ohm | 9.158 | 14.3 | 9.054 | transistors, extracted | met |

<!-- end of results -->

## Curves

Net power into C_L on the model at typical, with vrec held (left) and with vrec floating on C_L, R_L and
the shunt regulator (right), from `make sweeps` on commit 24ea6dc's model with the block runs of
`signoff sim signoff/solflip.toml model --corner typical` (the drawn blocks extracted). The table behind both, failed runs included
(none failed), is in doc/sweeps.md.

![Power against V_rec](power_vrec.png) ![Power against 1/R_L](power_load.png)

With vrec held at 1.5 V, SSHC delivers about twice the power of Switch-only. The ratio grows with V_rec.
After a short, each half-period's motional charge must first bring C_peh from 0 V to V_rec, while after an
SSHC flip it starts from about two thirds of V_rec on the right side, and what is left of the swing goes
to C_L. Against the load, SSHC keeps vrec at the shunt's 1.5 V down to 100 kOhm, with
27.1 uW into the vrec node throughout. Switch-only cannot hold 1.5 V below about 200 kOhm, and vrec falls
to 1.47 V at 150 kOhm and 1.35 V at 100 kOhm, where it delivers more only because the lower vrec suits it.

The quiescent figures hold with vrec below the regulator's knee, so that the shunt is off. That is the
state of an IP with no excitation, where vrec sags under 2 × vref, and the quiescent bench holds it by
setting vref 30 mV above half of vrec. At the knee the shunt alone can draw microamperes, as the curve
below shows. Quiescent power of the idle IP over the three corners, from Run H's quiescent bench
(transistors, the sequencer as kit cells, drawn blocks extracted):

![Quiescent power over corners](quiescent_corners.png)

The regulator's draw against a forced vrec with vref = 0.75 V, from the regulator bench's second sweep
on the extracted block in Run H's reg configuration, every one of the 30 mismatch samples at each corner
(divider and OTA included, 20 to 40 nA below the knee). The knee spreads by about ±20 mV over the
samples, as the regulation row's 1.6 % worst error implies:

![Regulator current against vrec](shunt_current.png)

## Known issues

- charge_into_cl_slow_loaded is missed: the net charge into C_L within 2 ms of the zero crossing at
  slow_cold with R_L = 100 kOhm stays negative (−8.7 nC in Run H). The load takes 24 nC in that time.
  With ideal switches and diodes the loaded transducer gives −2.4 nC for an instantaneous flip at the zero
  crossing and −3.8 nC with the flip ending 416 us after it (`python3 -m solflip.ideal_charge`), so the row
  is out of reach with four flying capacitors, and signoff notes it as such. The same calculation gives
  +8.2 nC with eight capacitors and their longer flip, so only that mode could meet it. The three attempts
  are recorded in doc/notes/charge_loaded.rst.
- tg_stress leaves 23 mV of margin at fast_hot and 6 mV at the fast, 0 C, 1.8 V crossing, set by edge
  overshoot in the switch driver.
- The ring oscillator reaches 193.5 kHz at the fast, 1.2 V crossing, 3 % under its 200 kHz ceiling, and
  its current is 57.2 nA at typical against 60 nA (52.8 to 60.8 nA over ten mismatch samples, which no row
  judges). Its duty cycle is 64 to 71 %.
- The macro is 0.105 mm², over the 0.08 mm² aimed at, because the bias cell's 232 um strip lies along the
  inner edge. Cut into shorter segments it would fit beside the regulator, near 0.083 mm².
- The extractions hold capacitance only. The loops' wire and contact resistance is counted by sheet
  resistance in doc/layout.rst and stands in the loops bench as 10 Ohm a loop.
- The comparator's offset sigma has about 0.9 mV of margin.
- The flow's slow corner is ss at 1.28 V and −40 C, because the kit has no Liberty at 1.2 V. Setup has
  2238 ns of slack there. Hold has 0.10 ns at the fast corner (ff, 1.95 V, −40 C), just over the flow's
  0.1 ns repair margin.
- mode takes effect two clock cycles after it changes, through its synchronizer.
- The model's diode is a clamp with one drop and one offset, and each loop has one resistance, the worst
  over its signal range. Its net charge within 2 ms is held within 2 nC of the transistors' by the
  model_charge_agreement rows.
- The quiescent bench clocks the kit-cell sequencer through a bridge pair and a kit buffer, because edges
  made inside the circuit upset its latches numerically. The extra buffer's current is in the figure.
- The start bench releases en 50 us into the run, because the comparators' start-up pulse on cond would
  count as a conduction. Power-good and cold start are not built yet.
- The regulator's locked row takes its 30 mismatch samples at typical only; signoff/reg.toml adds
  regulation_corners, the same limit with 30 samples at every corner.

## Extracted against schematic

A drawn block has lost the estimated wire capacitors of its schematic, so the schematic figures below have
no wiring at all. Each block's own row, from `signoff sim signoff/CELL.toml BENCH --corner CORNER` with
and without `--schematic`, run on the working tree while the blocks were drawn, outside CI (Run C). Each
cell gives the schematic figure, then the extracted one:

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| regulation, worst of 30 samples (%) | 1.64 → 1.56 | 1.64 → 1.54 | 1.69 → 1.60 |
| bias start-up after the 10 us ramp (us) | 2.90 → 3.39 | 6.46 → 7.16 | 0.37 → 1.09 |
| pkd_peak lag (us) | −1.6 → +17.8 | +35.8 → +63.9 | −61.5 → −48.1 |
| ro frequency, 1.5 ms run (kHz) | 154.4 → 107.0 | 168.2 → 108.4 | 134.0 → 95.4 |
| ro current (nA) | 55.2 → 56.2 | 36.4 → 36.9 | 94.8 → 98.3 |

The ring was then resized on its extraction (doc/notes/ro.rst). The resized ring reads 212.7 → 125.3,
190.5 → 102.9 and 244.0 → 143.6 kHz over the same 1.5 ms runs (`signoff run signoff/ro.toml` and
`signoff sim signoff/ro.toml ro --schematic` on the working tree of commit 6d412e5, outside CI), because
wiring is now about 40 % of a ring node's charge.

The window at typical, all blocks as schematics without wiring (Run D: `signoff sim signoff/solflip.toml
window --corner typical --at rl=1e12 --schematic` on the working tree between commits bb55f92 and eb8a63b,
outside CI), against Run B's window with the drawn blocks extracted:

| Figure | schematic (D) | extracted (B) |
|---|---|---|
| works | 1 | 1 |
| flip_eff_pct | 67.10 | 67.39 |
| model_error_pp | 0.15 | 0.15 |
| q_cl_nc | −0.42 | −0.43 |
| clock_khz | 155.4 | 107.4 |
| trigger_lag_us | 160 | 216 |
| onset_ms | 2.079 | 2.111 |
| works at vref = 0.75 V, q_reg_nc | 1, 36.0 | 1, 15.0 |

The ring's wiring slows the clock by 31 %, which lengthens the trigger's wait and the flip, and the flip
efficiency rises by 0.3 points with the longer phases. The regulator's charge at vref = 0.75 V depends on
where its knee falls against 1.5 V in the nominal run, and was not looked into further. The peak
detector's sense node r delays the fall of rise by about 1.6 us for each fF, which the pkd rows still
hold with 36 us to spare at slow_cold.

### Switches and NMOS pair, extracted against schematic

Run E (CI on commit 1de2064) simulated tg, tgboost and nvc as schematics and every other block as its
extraction. Run F (CI on commit 84efab4) simulates all eight analog leaves as their extractions, with the
same benches but for tg_stress and loops, whose control blocks were rewritten in between. tg_stress's
schematic figures therefore come from the rewritten bench on the schematic (`signoff sim
signoff/tgboost.toml tg_stress --corner CORNER --schematic`, on the working tree of 84efab4, outside CI).
Each cell gives the schematic figure, then the extracted one:

| Figure | typical | slow_cold | fast_hot | Runs |
|---|---|---|---|---|
| flip_eff_pct (window) | 67.40 → 67.39 | 67.70 → 67.70 | 67.27 → 67.27 | E, F |
| q_rev_nc (window) | 0.0254 → 0.0253 | 0.0156 → 0.0156 | 0.0599 → 0.0597 | E, F |
| r_loop_ohm (loops, in the window's block runs) | 28.63 → 29.15 | 39.43 → 41.07 | 29.59 → 29.78 | E, F |
| r_short_ohm (loops) | 20.40 → 20.40 | 43.55 → 43.90 | 17.29 → 17.27 | E, F |
| leak_max_na (loops) | 0.017 → 0.038 | 0.009 → 0.026 | 0.165 → 0.196 | E, F |
| p_uw (quiescent) | 0.3657 → 0.3658 | 0.2149 → 0.2149 | 0.6757 → 0.6878 | E, F |
| stress_max_v (tg_stress) | 1.551 → 1.557 | 1.254 → 1.266 | 1.864 → 1.841 | schematic as above, F |

The bootstrapped switch's gate carries 44 fF of wiring, which takes about 2 % off its boost and raises the
loop resistance by up to 1.6 Ohm at slow_cold. The loops bench's leakage rises by 17 to 31 pA, as the plain
switch's own bench showed from ngspice's gmin across the junction of each extracted finger (1.2 to 1.8 pA
a finger), and that moves no flying capacitor by a millivolt between flips. The flip efficiency moves by
0.01 points or less. Only capacitance is extracted, so none of these figures holds the drawn metal's
resistance (doc/layout.rst).

### Active diode, extracted against schematic

These figures come from commit 7487959, before the window was preset from the model: the same benches
with the diode's schematic in place of its extraction (Run D:
`signoff sim signoff/solflip.toml BENCH --schematic` for window, ad_falling and ad_loop, and `signoff sim
signoff/ad.toml offset --samples 200`, with and without `--schematic`, outside CI). Each cell gives the
schematic figure, then the extracted one from that commit's CI run (P) or its ad configuration (Q).

| Figure | typical | slow_cold | fast_hot | Runs |
|---|---|---|---|---|
| flip_eff_pct (window) | 66.99 → 66.99 | 67.02 → 67.04 | 66.99 → 67.00 | D, P |
| q_rev_nc (window) | 0.021 → 0.026 | 0.015 → 0.016 | 0.054 → 0.060 | D, P |
| cond_lead_us (ad_falling) | −49.7 → −54.5 | −37.8 → −43.5 | −74.6 → −78.8 | D, P |
| q_rev_nc (ad_falling) | 0.013 → 0.014 | 0.010 → 0.010 | 0.023 → 0.037 | D, P |
| ad_falling_mismatch, 10 samples | −75.7 to −38.7 → −65.5 to −45.5 | −54.8 to −29.8 → −50.5 to −36.6 | −116.7 to −55.6 → −100.5 to −65.7 | D, P |
| ad_stability pm_deg | 84.8 → 79.8 | 80.8 → 74.0 | 88.8 → 85.7 | D, P |
| comparator_offset, sigma of 30 samples (mV) | 2.69 → 3.11 | | | D, Q |
| the same over 200 samples (mV) | 3.19 → 3.04 | | | D |

The flip efficiency does not move. The reverse charge grows by up to 0.014 nC, which leaves it fifty
times under its limit, and the cause was not looked into. cond falls 4 to 6 us later, and the loop
margin falls by 3 to 7 degrees. The extraction puts ten times the estimated capacitance on the
comparator's inner nets bg and c, which we take to be the cause of both, though it was not isolated. The offset's sigma over the row's 30 samples rises from 2.69 to
3.11 mV. The nominal offsets agree (12.65 and 12.55 mV), and over 200 samples the sigmas are 3.19 and
3.04 mV, so the change over 30 samples comes from the draws landing on devices in another order in the
extracted netlist, not from the layout. About 3.1 mV against the 4 mV limit is the margin either way.

