Window bench notes
==================

Preset of the motional branch
-----------------------------

The first window deck preset the inductor current and the C_m voltage with a current source across L_m
and a voltage source in series with C_m, both stepping to zero at 1 ns. With the whole IP in the deck
the first time steps stalled ("Timestep too small" at 2e-17 s), even when the steps were moved to
0.5 us. The transducer alone ran. The deck now starts from initial conditions (uic) with ic= on L_m and
C_m, and ``solflip.transducer`` writes the C_m voltage (vcm0) instead of the step. The blocks start from
rest 0.5 ms before the crossing.

Spikes in the pass-device current
---------------------------------

The first typical run flipped in order with 67% efficiency but read sequence_ok = 0 and an onset at the
end of the flip. Switching edges couple spikes of 50 uA for about a nanosecond into both pass devices,
and the rules tested single samples against 100 nA and 1 uA. The held-off rule now takes each diode's
charge over the flip (below 0.1 nC), and the onset needs 1 uA averaged over 10 us.
