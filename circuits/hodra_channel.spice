* Hodra channel

.subckt hodra_channel inp inn outp outn vcm ibias clk rst_n long freeze
+ member0 member1 member2 member3 member4 member5 member6 member7
+ offset0 offset1 offset2 offset3 offset4 gain0 gain1 gain2 gain3 sample vdd vss

* logic inputs
* clk is an event node that goes straight into the sequencer. An analog clock through a bridge
* restarts the time step at both ends of every ramp, and ngspice was seen to lose the end of a
* ramp late in long decks, which made chip edges up to 100 ns late.
ain [rst_n long freeze member7 member6 member5 member4 member3 member2 member1 member0]
+ [rst_n_d long_d freeze_d member7_d member6_d member5_d member4_d member3_d member2_d
+ member1_d member0_d] hodra_logic_in

* sequencer
* make rtl builds the library. signoff resolves $ROOT in this included file as in a deck, but a
* command bench or a plain ngspice run must include a copy with $ROOT replaced by the project's
* path. Run one analysis a deck, because a second one was seen to find the co-simulation spent.
asequencer [clk rst_n_d long_d freeze_d member7_d member6_d member5_d member4_d member3_d
+ member2_d member1_d member0_d]
+ [straight_d cross_d reset_nd sample_d phi_a_d phi_b_nd precharge_nd] hodra_sequencer_cosim

* logic outputs
* reset, phi_b and precharge arrive inverted and pass a bridge with swapped levels, so
* the operating point, taken before d_cosim reports, holds the integrator in reset.
aout [straight_d cross_d sample_d phi_a_d]
+ [straight_in cross_in sample_in phi_a_in] hodra_logic_out
aoutn [reset_nd phi_b_nd precharge_nd]
+ [reset_in phi_b_in precharge_in] hodra_logic_out_inverted

* buffers
xbstraight straight_in vss vss vdd vdd straight sky130_fd_sc_hd__buf_2
xbcross cross_in vss vss vdd vdd cross sky130_fd_sc_hd__buf_2
xbreset reset_in vss vss vdd vdd reset sky130_fd_sc_hd__buf_2
xbsample sample_in vss vss vdd vdd sample sky130_fd_sc_hd__buf_2
xbphia phi_a_in vss vss vdd vdd phi_a sky130_fd_sc_hd__buf_2
xbphib phi_b_in vss vss vdd vdd phi_b sky130_fd_sc_hd__buf_2
xbprecharge precharge_in vss vss vdd vdd precharge sky130_fd_sc_hd__buf_2

* analog cells
xmix inp inn xp xn straight cross vdd vss hodra_mixer
xint xp xn outp outn outp outn vcm ibias reset phi_a phi_b precharge
+ offset0 offset1 offset2 offset3 offset4 gain0 gain1 gain2 gain3 vdd vss hodra_integrator

* wire load estimates
cwstraight straight vss 5f
cwcross cross vss 5f
cwreset reset vss 5f
cwsample sample vss 5f
cwphia phi_a vss 5f
cwphib phi_b vss 5f
cwprecharge precharge vss 5f

* models
.model hodra_sequencer_cosim d_cosim simulation="$ROOT/build/rtl/hodra_sequencer_cosim.so"
.model hodra_logic_in adc_bridge in_low={vdd/2} in_high={vdd/2}
.model hodra_logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
.model hodra_logic_out_inverted dac_bridge out_low={vdd} out_high=0 out_undef={vdd/2}

.ends hodra_channel
