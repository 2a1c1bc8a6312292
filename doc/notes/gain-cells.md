# Gilbert cells

The pure Gilbert cells followed 40 log10(I_exp) only within 1.3 dB. The output pairs' gm/ID falls as I_exp rises
and their output conductance adds to it, so each cell compressed by about 1.2 dB. A 26 kOhm resistor in the
source of gain2's tail-mirror master makes that tail grow slightly faster than I_exp and cancels the compression
to 0.05 to 0.16 dB. At 40 kOhm the correction ran away at ss_cold and the gain collapsed, so it must stay near
its value.

A weak-inversion NMOS diode put gain1's interstage common mode above 0.4 V at ss_cold. Two PMOS copies of gain1's
diodes now feed 0.72 I_ref into a 120 kOhm resistor. A PMOS-diode bias for the output loads left gain2's output
pair without headroom at ss_cold, so rajvga_load uses a resistor divider at 0.75 VDD.

gain2's diodes set the noise at first (15 uVrms). Diodes of W=30 L=3 bring the chain to 11 to 14 uVrms.

With diodes of W=25 L=4, gain1 lost 12 dB at 1.0 V input common mode at ss_cold. Diodes of W=50 L=2 leave the
pair 74 mV of VDS and 0.5 dB of loss there, which is still marginal (listed in signoff/pending).
