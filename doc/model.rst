Real-number model
=================

The model (``model/solflip_model.sv``) is the analog part of Solflip written as its equations in
SystemVerilog reals, for Icarus. It holds the loaded Van Dyke transducer with C_peh, the bridge of two
active diodes over the NMOS pair, the 17 switches with the four 100 nF flying capacitors, the shunt
regulator on vrec, the peak detector and the ring oscillator. The sequencer is not modelled: the harness
(``model/model_tb.sv``) runs the RTL of ``rtl/sequencer.sv`` around the model, so the model sees the
same hold and s that the chip makes. We use it for what the transistor benches cannot reach in CI time,
the steady state after a few hundred milliseconds and the power into C_L over whole vibration periods.

Equations
---------

Time advances in fixed steps, 0.25 us while hold is high and 1 us otherwise. Each step applies, in
order:

.. list-table::
   :header-rows: 1

   * - Element
     - Equation
   * - motional branch
     - L di/dt = A sin(2π·100 Hz·t) − R i − v_cm − v_peh, C_m dv_cm/dt = i (semi-implicit Euler); A
       gives an open-circuit amplitude of 1.5 V across C_peh
   * - switch network
     - every closed pair joins C_peh to a flying capacitor through its loop resistance, seen at p − n with
       sign +1 (ka-p with kb-n) or −1 (ka-n with kb-p); s0 joins p to n through the short's resistance.
       Backward Euler on the star gives v_peh = (C_peh v_peh + i dt + Σ g_k σ_k v_k) / (C_peh + Σ g_k) with
       g_k = (dt/R_k) / (1 + dt/(R_k C_k)), so charge is conserved exactly
   * - bridge
     - with no switch closed and hold low, a diode turns on once |v_peh| passes vrec by the comparator's
       turn-off offset while the motional current flows its way, and stays on until that current
       reverses; |v_peh| is then held at
       most one forward drop above vrec and the excess charge goes to vrec. At each turn-off the diode's
       reverse charge is taken from vrec, and cond falls one cond delay after the current's zero
   * - leakage
     - every flying capacitor loses the worst terminal's off-leakage toward 0 V
   * - vrec
     - held at a given level, or C_L dv/dt = i_diodes − i_idle − v/R_L − i_shunt with
       i_shunt = max(0, (v − v_reg)/r_reg)
   * - peak detector
     - rise_p is high while p − n is positive and rising, rise_n likewise, both low during hold
   * - clock
     - square wave at the ring oscillator's frequency

The one switch resistance per loop is the worst over the signal range, as the loops bench reports it.
At 29 Ohm a share settles in about 1.5 us against 24 us closed, so the level dependence does not show in
the flip efficiency.

Parameters
----------

The model reads one parameter file, ``name value`` per line, and stops with ``$fatal`` on a missing,
repeated, unknown or garbled entry. A run for the flip alone (``+flips_only``, vrec held) may leave out
the last three, which feed only the power balance, and prints no power; the window bench runs the model
that way with the idle run and without the regulator's run, so that its net charge counts the IP's own
draw. ``solflip/model.py`` writes it from block runs that it makes at the
corner through the header and netlist that signoff hands the bench, the active diode extracted:

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block run
     - Figure
   * - r_share1_ohm … r_return4_ohm, r_short_ohm
     - loops (benches/loops.sp)
     - worst loop resistance of each pair over 0 to vdd, and of s0 over 0 to vdd/4, the most that is
       left on C_peh after four shares
   * - leak_na
     - loops
     - worst off-leakage of any capacitor terminal over 5 ms
   * - f_khz
     - ro (benches/ro.sp, 1.5 ms instead of 6.3 ms)
     - clock frequency over 100 cycles
   * - drop_mv, cond_delay_us, q_rev_nc
     - ad_falling
     - mean forward drop, delay of cond's fall after the current's zero, reverse charge
   * - offset_mv
     - offset
     - comparator turn-off offset, nominal
   * - i_idle_na
     - idle (benches/idle.sp: the whole IP at rest, sequencer in Icarus, 120 to 160 us after en)
     - supply current of the idle IP, without the sequencer's own (about 42 nA at typical: 212 against
       254 nA from the quiescent bench's kit cells)
   * - vreg_v, r_reg_ohm
     - regulator
     - vrec at no input current, and its rise over 60 uA

Runs
----

The harness starts from rest with the flying capacitors empty and en released after 20 us. The flips are
steady once the means of V_before, V_after and the four capacitor voltages over the last sixteen flips
are within 200 uV of the sixteen before. Single flips scatter by up to a millivolt, because the trigger
falls on the clock grid, which slides against the drive; at slow_cold the pattern repeats every 20 flips.
A run that does not settle in 250 drive periods, or 400 flips, stops with ``$fatal``. The flip figures
are then means over the p-side flips of four whole periods, and power is measured over the same periods:

- p_net_uw is the diodes' forward energy into vrec, less their reverse charge and the IP's idle current,
  over the time.
- p_ratio (model bench) is p_net_uw in SSHC over Switch-only, both with vrec held at 1.5 V.
- q_cl_2ms_nc is the net charge into C_L over the 2 ms after the next p-side zero crossing, as the window
  counts it: the diodes' forward less reverse charge, less the idle current and a load of vrec/R_L
  (+rl) over those 2 ms.
- The window bench asks for the state 0.5 ms ahead of the zero crossing that ends the next p-side
  conduction, which it writes as the transistor window's presets.

Agreement
---------

The window bench runs the block runs, the model at the corner's vrec, and then the whole IP in
transistors from the model's state. model_error_pp is the distance between the two flip efficiencies,
and must be within 2 points at every corner. Run B reads 0.15, 0.18 and 0.14 points at typical,
slow_cold and fast_hot (doc/datasheet.md).

With nearly ideal blocks (1 Ohm loops, no leakage, drop or offset), the capacitors settle at 2/3, 1/2,
1/3 and 1/6 of V_before (a test checks this), and flip_eff_net_pct reads 65.4 %, not 66.7 %. The motional
charge that arrives during the share phases is shared with the capacitors, so taking all of it off
V_after overstates the correction, and flip_eff_net_pct is a bookkeeping figure rather than the switch
network's own efficiency.

The same blocks at 1.2 V with R_L = 100 kOhm give −3.94 nC of net charge within 2 ms, the flip ending
430 us after the zero crossing. The ideal-switch calculation of "Attempt 3: ideal switches and diodes"
gives −4.09 nC for the same flip timing with vrec held, a separate check of the model's transducer,
flip and diode bookkeeping.

The window also prints the model's net charge within 2 ms beside the transistors' (model_q_cl_nc and
q_cl_nc), and model_charge_error_nc, their distance, must be within 2 nC at every corner with R_L open
and at 100 kOhm. Until the diode's turn-on took the current's direction, the model read 4.5 nC low at
slow_cold with R_L = 100 kOhm (doc/notes/model.rst). With the fix, and the same block runs, it reads
−6.2 nC before the idle draw against the transistors' −7.5 nC, and the flip starts 184 us after the zero
crossing against the transistors' 195 us. In Run B, with the drawn blocks extracted, the net charges differ by 0.0002, 1.03
and 0.06 nC at typical, slow_cold and fast_hot with R_L open, and by 0.04, 0.73 and 0.003 nC at
100 kOhm. At typical and fast_hot conduction returns after the 2 ms, so there both figures are the IP's
own draw and the load; slow_cold, where the diode conducts for the last 0.3 ms, is the real test.

Limits
------

- The diode is a clamp with one drop and one offset. The transistors' drop grows with current, and their
  reverse charge is one figure per conduction.
- The loop resistance does not follow the signal level, and there is no charge injection.
- The peak detector has no lag or threshold.
- The model's clock has no jitter. Its phase against the drive slides, which is what makes the flips
  scatter.
