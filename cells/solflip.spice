* Solflip analog core: the leaf blocks, the switch bank and the kit buffers at the sequencer's edge
* Included by the benches; the sequencer itself is a d_cosim instance or its kit-cell netlist beside it.

.subckt solflip_core p n vrec vrec_p vrec_n vrec_reg vss c1a c1b c2a c2b c3a c3b c4a c4b vref clk cond_p cond_n rise_p rise_n hold s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16

* rectifier
* The diodes' outputs and the regulator leave on pins of their own, joined to vrec at C_L outside the
* core, so the harvest and the shunt current stay out of the quiet blocks' strap and a bench can sense each.
xadp p vrec_p vss ib_adp hold_sw cond_p_ad ad
xadn n vrec_n vss ib_adn hold_sw cond_n_ad ad
xnvc p n vss nvc

* flip switches
xbank p n c1a c1b c2a c2b c3a c3b c4a c4b sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8 sw9 sw10 sw11 sw12 sw13 sw14 sw15 sw16 vrec vss tgbank

* housekeeping
xbias vrec vss ib_adp ib_adn ib_ro ib_reg ib_pk bias
xro clk_ro vrec vss ib_ro ro
xreg vrec_reg vss vref ib_reg reg

* idle trigger, reset while hold is high
xpkd p n vrec vss ib_pk hold_sw rise_p_pk rise_n_pk pkd

* sequencer inputs
xbuf_clk clk_ro vss vss vrec vrec clk sky130_fd_sc_hd__buf_1
xbuf_cond_p cond_p_ad vss vss vrec vrec cond_p sky130_fd_sc_hd__buf_1
xbuf_cond_n cond_n_ad vss vss vrec vrec cond_n sky130_fd_sc_hd__buf_1
xbuf_rise_p rise_p_pk vss vss vrec vrec rise_p sky130_fd_sc_hd__buf_1
xbuf_rise_n rise_n_pk vss vss vrec vrec rise_n sky130_fd_sc_hd__buf_1

* sequencer outputs
xbuf_hold hold vss vss vrec vrec hold_sw sky130_fd_sc_hd__buf_1
xbuf_s0 s0 vss vss vrec vrec sw0 sky130_fd_sc_hd__buf_1
xbuf_s1 s1 vss vss vrec vrec sw1 sky130_fd_sc_hd__buf_1
xbuf_s2 s2 vss vss vrec vrec sw2 sky130_fd_sc_hd__buf_1
xbuf_s3 s3 vss vss vrec vrec sw3 sky130_fd_sc_hd__buf_1
xbuf_s4 s4 vss vss vrec vrec sw4 sky130_fd_sc_hd__buf_1
xbuf_s5 s5 vss vss vrec vrec sw5 sky130_fd_sc_hd__buf_1
xbuf_s6 s6 vss vss vrec vrec sw6 sky130_fd_sc_hd__buf_1
xbuf_s7 s7 vss vss vrec vrec sw7 sky130_fd_sc_hd__buf_1
xbuf_s8 s8 vss vss vrec vrec sw8 sky130_fd_sc_hd__buf_1
xbuf_s9 s9 vss vss vrec vrec sw9 sky130_fd_sc_hd__buf_1
xbuf_s10 s10 vss vss vrec vrec sw10 sky130_fd_sc_hd__buf_1
xbuf_s11 s11 vss vss vrec vrec sw11 sky130_fd_sc_hd__buf_1
xbuf_s12 s12 vss vss vrec vrec sw12 sky130_fd_sc_hd__buf_1
xbuf_s13 s13 vss vss vrec vrec sw13 sky130_fd_sc_hd__buf_1
xbuf_s14 s14 vss vss vrec vrec sw14 sky130_fd_sc_hd__buf_1
xbuf_s15 s15 vss vss vrec vrec sw15 sky130_fd_sc_hd__buf_1
xbuf_s16 s16 vss vss vrec vrec sw16 sky130_fd_sc_hd__buf_1
.ends solflip_core
