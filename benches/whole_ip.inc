* Solflip whole-IP testbench body: transducer, flying capacitors, load, system pins, sequencer in Icarus
* The deck sets amp, phase_deg, im0, vcm0, vpeh0, vfly1 to vfly4 and en_delay before it includes this file.

* Damped trapezoidal rule: undamped, the clock buffer's output rang from point to point after an edge,
* into full-swing runts that the sequencer took as clock edges. Gear is no option with d_cosim.
* Device bypass and the KLU solver: a transistor whose terminals moved less than the tolerances keeps
* its last evaluation, and most of the core's transistors stand idle between flips. Together they cut the
* window at typical from 464 s to 228 s of CPU, with every figure of the seven windows within 0.17 nC and
* 0.01 points of the plain solver. Bypass stays out of the block benches: it stalled the lone bias
* cell's start-up. The options come before the core, whose macro run may set its own.
.option xmu=0.4 bypass=1 klu

.include ../cells/solflip.spice
.include ../cells/tgbank.spice

.param rl = 1e12
.param vref_level = {(vdd + 0.06) / 2}

* Van Dyke transducer
* The run starts from initial conditions (uic), because an operating point cannot hold the motional
* current, and step sources that preset it stalled the first time steps. The blocks start from rest.
vdrive dr0 n sin(0 {amp} 100 0 0 {phase_deg})
rm dr0 dr1 30k
lm dr1 dr2 478 ic={im0}
cm dr2 dr3 5.3n ic={vcm0}
vmotional dr3 p 0
cpeh p n 100n

* flying capacitors
cfly1 c1a c1b 100n
cfly2 c2a c2b 100n
cfly3 c3a c3b 100n
cfly4 c4a c4b 100n

* load and reference
vcl vrec cl_top 0
ccl cl_top 0 10u
rload vrec 0 {rl}
vvref vref_source 0 {vref_level}
rvref vref_source vref 100k

xcore p n vrec vrec_p vrec_n vrec_reg 0 c1a c1b c2a c2b c3a c3b c4a c4b vref clk cond_p cond_n rise_p rise_n hold
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 solflip_core

* The diodes' outputs and the shunt join vrec here, at C_L, each through its own sense source. The
* sources follow xcore, because ahead of it the quiescent bench's same circuit took five times its CPU
* (KLU's pivots follow the element order).
vsense_adp vrec_p vrec 0
vsense_adn vrec_n vrec 0
vsense_reg vrec vrec_reg 0

* system pins, en released en_delay into the run
ven en_source 0 pwl(0 0 {en_delay} 0 {en_delay + 20n} {vdd})
ren en_source en 1k
vmode mode_source 0 {vdd}
rmode mode_source mode 1k

* sequencer in Icarus
aadc [en mode rise_n rise_p cond_n cond_p clk] [d_en d_mode d_rise_n d_rise_p d_cond_n d_cond_p d_clk] to_logic
.model to_logic adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1n fall_delay=1n
aseq [d_en d_mode d_rise_n d_rise_p d_cond_n d_cond_p d_clk]
+ [d_hold d_s16 d_s15 d_s14 d_s13 d_s12 d_s11 d_s10 d_s9 d_s8 d_s7 d_s6 d_s5 d_s4 d_s3 d_s2 d_s1 d_s0] sequencer
* Icarus cannot step back. With the default 1 ns output delay, an accepted time point at fast_hot fell
* behind the co-simulator at clock edges that moved an output ("time reversal", which voids the run), so
* the model is declared irreversible and its outputs follow the clock edge by 30 ns. 10 ns still let the
* extracted macro's window at fast_hot fall 0.47 ns behind once.
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"] irreversible=1 delay=30n
adac [d_hold d_s0 d_s1 d_s2 d_s3 d_s4 d_s5 d_s6 d_s7 d_s8 d_s9 d_s10 d_s11 d_s12 d_s13 d_s14 d_s15 d_s16]
+ [hold s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=2n t_fall=2n

.ic v(p)={vpeh0} v(n)=0 v(vrec)={vdd} v(cl_top)={vdd}
+ v(c1a)={vfly1} v(c1b)=0 v(c2a)={vfly2} v(c2b)=0 v(c3a)={vfly3} v(c3b)=0 v(c4a)={vfly4} v(c4b)=0
