# Test mux

The ss_cold operating point aborted with W=0.42 L=20 devices, whose ss model bin has a negative clm
parameter. The pull-down uses W=0.5 L=20.

Followers from sab driving the pad cascode directly tracked sab with a slope of about 0.6 (body effect), 1.2 to
2% of error at sab = 1.5 V. The copy's drain and sab now go through identical follower chains into a small
amplifier that drives the cascode gate. A W/L 40 cascode could not bring the copy's drain down to 1.0 V, so it
is W/L 200, and the followers are lvt so that they keep headroom at sab = 1.0 V.
