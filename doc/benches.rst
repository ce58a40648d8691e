Bench rules
===========

The figures of the window bench are computed by ``solflip/measure.py`` from the waveforms that
``benches/window.sp`` writes. Each rule is stated here once.

Window
------

The run starts 0.5 ms before the zero crossing of the motional current, with the transducer, C_peh and
the flying capacitors at their loaded steady state from ``python3 -m solflip.transducer`` and the p-side
diode conducting. It ends 3.5 ms after the crossing.

.. list-table::
   :header-rows: 1

   * - Figure
     - Rule
   * - zero crossing
     - first falling crossing of i(vmotional) through zero
   * - q_cl_nc
     - net charge into C_L from the crossing to 2 ms after it
   * - q_rev_nc
     - the larger of the two diodes' reverse charge over the same 2 ms
   * - flips
     - number of intervals with hold above vdd/2
   * - v_before_v, v_after_v
     - v(p) − v(n) where hold rises and where it falls
   * - flip_eff_pct
     - 100 × |v_after| / |v_before|
   * - trigger_lag_us
     - rise of hold less the crossing
   * - sequence_ok
     - every switch group inside the flip in the order of the polarity, each closed for 2.5 to 3.5 clock
       periods and spaced by 3.5 to 4.5, no group outside the flip, and less than 0.1 nC through each pass
       device over the flip
   * - overlaps
     - number of times that switches of two different groups are closed together
   * - onset_ms
     - first time after the flip that the other diode carries 1 uA averaged over the next 10 us, less
       the crossing
   * - works
     - exactly one flip, sequence_ok, v_after of the opposite sign to v_before, an onset within the run,
       and positive net charge into C_L over the whole run after the crossing
