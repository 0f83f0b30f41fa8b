# Each corner's nominal codes are the codes that the trim search lands on
# there, on running edges, and each entry names the run that gave them.
# high is the wake bench's case at a code of 32 or more.
set nominal_codes {
    tt      {ch1 20 ch2 26 high 32 run "provisional"}
    ss_hot  {ch1 40 ch2 50 high 40 run "provisional"}
    ff_cold {ch1 6 ch2 10 high 32 run "provisional"}
}

# Fixed step of every pulse transient, and the tap buffer node that the
# enable must lead.
set pulse_step 5e-12
set pulse_enable_input xcomb.xbuf1.tn
