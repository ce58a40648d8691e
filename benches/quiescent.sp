* Solflip quiescent power: whole IP at rest, oscillator running, sequencer as kit cells in transistors
.include ../cells/solflip.spice
.include ../cells/tgbank.spice
.include ../build/synth/sequencer.spice

.param vref_level = {(vdd + 0.06) / 2}

* supply and load
vsupply vrec_source 0 {vdd}
vmeter vrec_source vrec 0
ccl vrec 0 10u

* transducer at rest
vdrive dr0 n 0
rm dr0 dr1 30k
lm dr1 dr2 478
cm dr2 p 5.3n
cpeh p n 100n

* flying capacitors
cfly1 c1a c1b 100n
cfly2 c2a c2b 100n
cfly3 c3a c3b 100n
cfly4 c4a c4b 100n

vvref vref_source 0 {vref_level}
rvref vref_source vref 100k

xcore p n vrec vrec_p vrec_n vrec_reg 0 c1a c1b c2a c2b c3a c3b c4a c4b vref clk cond_p cond_n rise_p rise_n hold
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 solflip_core
* The diodes' outputs and the shunt join vrec here. With these sources ahead of xcore the run at typical
* took over 20 minutes of CPU against 4, for the same circuit: KLU's pivots follow the element order.
vsense_adp vrec_p vrec 0
vsense_adn vrec_n vrec 0
vsense_reg vrec vrec_reg 0
xsequencer clk_seq en mode cond_p cond_n rise_p rise_n hold s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16
+ vrec 0 sequencer_cells

* clock to the sequencer through a bridge pair and a kit buffer
* The bridge re-times the ring oscillator's own edges, so the integrator puts a breakpoint on each one.
* Without that, a clock edge made inside the circuit falls within one step of a nanosecond or more, far
* longer than the flip-flops' internal nodes, and Newton can settle several latches in the wrong state.
xclk_load clk 0 0 vrec vrec clk_load sky130_fd_sc_hd__buf_1
aclk_in [clk] [d_clk] clk_to_logic
.model clk_to_logic adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1n fall_delay=1n
aclk_out [d_clk] [clk_bridged] clk_to_analog
.model clk_to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=1n t_fall=1n
xclk_seq clk_bridged 0 0 vrec vrec clk_seq sky130_fd_sc_hd__buf_1

* system pins
ven en_source 0 pwl(0 0 5u 0 5.02u {vdd})
ren en_source en 1k
vmode mode_source 0 {vdd}
rmode mode_source mode 1k

* The operating point can leave the ring balanced at mid-rail, where it stayed at fast_hot once its
* wire estimates were gone, so r1 is held low for the operating point and released at the start.
.ic v(xcore.xro.r1)=0

* KLU solver, and a 100 ns maximum step: the bridge puts a breakpoint on every clock edge, so the step
* only spans the quiet logic between edges. At typical 100 ns read 0.3658 uW against 0.3669 at 20 ns, in
* 3148 points against 10953, with no edge at any corner; 200 ns read 0.393. Device bypass read 5 % high
* at fast_hot and stays off.
.option klu

* power averaged over this span
.csparam avg_from = 100u
.csparam avg_to = 200u

.control
set num_threads=1
save i(vmeter) v(clk) v(clk_seq) v(vrec_source) i(vsense_reg)
+ v(hold) v(s0) v(s1) v(s2) v(s3) v(s4) v(s5) v(s6) v(s7) v(s8) v(s9) v(s10) v(s11) v(s12) v(s13) v(s14) v(s15) v(s16)

tran 20n $&avg_to 0 100n
meas tran supply_avg avg i(vmeter) from=$&avg_from to=$&avg_to
let p_uw = supply_avg * v(vrec_source)[0] * 1e6
let i_na = supply_avg * 1e9
echo "p_uw = $&p_uw"
echo "i_na = $&i_na"

* regulator's draw beside the power: divider, OTA and shunt
meas tran reg_avg avg i(vsense_reg) from=$&avg_from to=$&avg_to
let i_reg_na = reg_avg * 1e9
echo "i_reg_na = $&i_reg_na"

* the oscillator must be running while the power is taken
let half = v(vrec_source)[0] / 2
meas tran clock_start when v(clk)=$&half rise=2 from=$&avg_from
meas tran clock_stop when v(clk)=$&half rise=4 from=$&avg_from
let clock_khz = 2 / (clock_stop - clock_start) * 1e-3
echo "clock_khz = $&clock_khz"
meas tran sequencer_start when v(clk_seq)=$&half rise=2 from=$&avg_from
meas tran sequencer_stop when v(clk_seq)=$&half rise=4 from=$&avg_from
let sequencer_clock_khz = 2 / (sequencer_stop - sequencer_start) * 1e-3
echo "sequencer_clock_khz = $&sequencer_clock_khz"

* every edge of hold and the switch drives after reset; the power holds only where there are none
let awake = time gt 6u
let edges = 0
foreach signal hold s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16
  let high = v($signal) gt half
  let last = length(high) - 1
  let moved = abs(high[1,last] - high[0,last - 1]) * awake[1,last]
  let edges = edges + floor(mean(moved) * last + 0.5)
end
echo "edges = $&edges"
.endc
