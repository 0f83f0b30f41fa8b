# Each corner's nominal codes are the codes that the trim search lands on
# there, on running edges, and each entry names the run that gave them.
# high is the wake bench's case at a code of 32 or more.
set nominal_codes {
    tt      {ch1 23 ch2 29 high 32 run "trim bench at tt, k_ring 0.970, 2026-12-24"}
    ss_hot  {ch1 45 ch2 55 high 45 run "trim bench at ss_hot, k_ring 0.970, 2026-12-24"}
    ff_cold {ch1 7 ch2 12 high 32 run "trim bench at ff_cold, k_ring 0.970, 2026-12-24"}
}

# Fixed step of every pulse transient, and the tap buffer node that the
# enable must lead.
set pulse_step 5e-12
set pulse_enable_input xcomb.xbuf1.tn
