# Each corner's nominal codes are the codes that the trim search lands on
# there, on running edges, and each entry names the run that gave them.
# high is the wake bench's case at a code of 32 or more.
set nominal_codes {
    tt      {ch1 19 ch2 25 high 32 run "trim bench at tt, k_ring 0.960, 2026-12-23"}
    ss_hot  {ch1 39 ch2 48 high 39 run "trim bench at ss_hot, k_ring 0.960, 2026-12-23"}
    ff_cold {ch1 6 ch2 10 high 32 run "trim bench at ff_cold, k_ring 0.960, 2026-12-23"}
}

# Fixed step of every pulse transient, and the tap buffer node that the
# enable must lead.
set pulse_step 5e-12
set pulse_enable_input xcomb.xbuf1.tn
