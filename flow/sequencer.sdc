# Constraints of the event sequencer (rtl/sequencer.sv) for the kit's stock OpenROAD flow
# (flow/sequencer_flow.sh). Units: ns and pF, those of the kit's Liberty.
#
# Each input edge is its own clock (disc, pf, stop) and RST an asynchronous clear, so there is no
# clock period: one event, with the least intervals between its edges, is laid on one timeline
# that repeats with EVENT_NS. A path between two of these clocks is then timed against the least
# interval between their edges, and a flip-flop's own feedback (armed, found) against the hold
# time of its next edge.
#
#   disc  rises at 0: the discriminator fires (the timeline's origin).
#   pf    rises 100 ns after disc: the peak is found at least about 100 ns after the threshold
#         crossing (a fast small pulse at 0.5 us; 1 us pulses and larger ones come later).
#         It falls after RST, once the peak detector has come back down to vsh; laid at RST's
#         rise. A disc edge that meets pf's fall is a race that the sequencer settles by arming
#         only while pf is low (doc/design_review.rst, R2-1): either outcome is a defined state.
#   stop  rises 100 ns after pf. STOP, the chip's common stop, comes up to 3.5 us after pf, or
#         before it (then the TAC stays at rest and VALID low); the upper end binds nothing here,
#         and at the lower end a STOP inside the flip-flop's window around pf gives VALID either
#         way, which no constraint removes: the timeline lays it one disc-to-pf interval after pf.
#   rst   high from 300 to 600 ns: RST follows STOP and lasts at least 0.3 us.
#   next  disc at 1600 ns: the channel's rows take events from 1 us after a 0.3 us RST (rearm
#         rows), so RST's release (the flip-flops' recovery) has 1 us before the next disc.
# The falling edges of disc and stop clock nothing; they are laid inside their pulses.
set EVENT_NS 1600.0

create_clock -name disc -period $EVENT_NS -waveform {0 50}     [get_ports disc]
create_clock -name pf   -period $EVENT_NS -waveform {100 300}  [get_ports pf]
create_clock -name stop -period $EVENT_NS -waveform {200 250}  [get_ports stop]
create_clock -name rst  -period $EVENT_NS -waveform {300 600}  [get_ports rst]

# Edges. disc and pf come from the discriminator's and the peak detector's output inverters
# (cells/disc.spice, cells/pkd.spice), which drive the sequencer's pins directly. In the main
# job's 50 fC event at 1 us (benches/event.sp, run with disc saved as well), the 20-80% rise of
# disc took 4.2 ns at ss_cold and 5.1 ns at ff_hot (its fall 1.9 and 2.4 ns): the comparator's
# second stage slews slowly into the inverter, and the rise slows near 1.05 V while the
# armed flip-flop switches. pf, after two inverters, rose in 0.9 and 0.7 ns. Taken as 5.5 ns and
# 1 ns. RST and STOP reach the channel from sources with 1 ns edges through a kit buffer
# (sky130_fd_sc_hd__buf_2), as in the channel benches' fixture.
set_input_transition 5.5 [get_ports disc]
set_input_transition 1.0 [get_ports pf]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X \
    -input_transition_rise 1.0 -input_transition_fall 1.0 [get_ports {stop rst}]

# Loads: trk and hld go to the peak detector's switches and hld inverter, tac_run and clr to the
# TAC's switches, each with 15 fF of estimated wire in the channel top (cells/kazan_anode.spice)
# and a few fF of gates; FLAG and VALID to the kit buffer of the chip's outputs.
set_load 0.020 [get_ports {trk hld tac_run clr}]
set_load 0.010 [get_ports {flag valid}]

# Each output follows the edge that moves it within 20 ns, the channel bench's window for trk
# after disc (measure/function.py); the analog blocks need no finer timing from the logic (the
# sequencer's delay to tac_run is the same for every event, so it adds no walk).
set OUT_NS 20.0
set_max_delay $OUT_NS -from [get_clocks disc] -to [get_ports trk]
set_max_delay $OUT_NS -from [get_clocks pf]   -to [get_ports {hld flag tac_run}]
set_max_delay $OUT_NS -from [get_clocks stop] -to [get_ports {tac_run valid}]
set_max_delay $OUT_NS -from [get_clocks rst]  -to [all_outputs]

# 5% derate: late paths 5% slower and early ones 5% faster at each corner (slow and fast).
set_timing_derate -early 0.95
set_timing_derate -late 1.05
