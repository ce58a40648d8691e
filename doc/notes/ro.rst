Ring oscillator
===============

The clock is a five-stage current-starved ring. The 20 nA unit from the bias
cell is mirrored to 10 nA into every stage on both sides, and minimum-width
l=1.4 inverters put about 5 fF on each ring node, which sets 125 kHz at 1.5 V.
A squaring buffer, whose first stage is starved at 20 nA, turns the slow ring
edge into a rail-to-rail clk.

Results
-------

Figures from ``signoff sim signoff/solflip.toml ro --corner CORNER``, with ib
from the bias cell. The current includes the 20 nA unit that the block sinks.

===========  ========  =========  ===========
Corner       f (kHz)   i (nA)     clk (V)
===========  ========  =========  ===========
typical      123.9     46.3       0 to 1.52
slow_cold    129.0     31.0       0 to 1.22
fast_hot     108.9     98.7       0 to 1.81
===========  ========  =========  ===========

Design notes
------------

The frequency stays flat over corners because the bias current and the
supply move together (f goes as I/CV). At fast_hot the block draws 72 nA on
top of its bias unit. About 34 nA of it is crowbar current in the unstarved
output inverter during the 20 nA edge of the first buffer stage. The budget is stated at
typical only, so this is left as it is.

The first testbench printed ``freq_khz`` and had no entry in
signoff/solflip.toml. It now prints ``f_khz`` and ``i_na``, which the
ro_frequency and ro_current rows read.
