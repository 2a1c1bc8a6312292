# Test mux

In normal mode (tm low or floating) rajvga_tmux passes outp_i and outn_i to outp and outn through transmission
gates and keeps the pad copy off. With tm high it opens the gates and sources a 1:1 copy of I_exp into tpad. The
copy is three pfet_01v8 units of W=20 L=20, as the I_exp master, and its gates are switched to vgexp in test mode
only. A pfet_01v8_lvt cascode (XMcas, W=100 L=0.5, body at vdd) passes the copy's current to the pad.

A small loop holds the copy's drain at dexp, the master's drain under its cascode, so that both work at the same
VSD. One follower shifts each of copy and dexp down by a gate voltage, a pfet_01v8 pair compares the two levels, and its
NMOS mirror load drives the cascode gate vcg. The followers' sinks and the pair's tail copy I_exp/12 from vgexp,
so the loop's bandwidth tracks the cascode's gm. The cell brings vcg out twice, as vcg_drive (the pair's output)
and vcg (the cascode gate), and rajvga.spice joins them with a wire. The pad_loop bench breaks the loop there.

## Tester's range

The copy's drain can only sit at its master's drain while the pad is below it. The master first had its drain on
sab, and at 1.62 V the lowest sab over the span (0.93 V at ss_cold_rlow, 0.85 V at sf_cold) is below the
tester's 1.0 V. There the pad cascode went into triode, the loop railed (vcg within 20 mV of ground) and pad_loop
found no loop gain, so pad_pm was missed at ss_cold and ss_cold_rlow. sab cannot simply rise, because the S_CD
copy's cascode in rajvga_expmir needs it low at ff_hot.

The I_exp master now has a cascode of its own (XPKE in rajvga_expmir, gate on vgcd_master, W/L 20 as the S_CD
cascodes), so the master's drain sits 0.33 to 0.45 V below vdd and above sab, and the loop holds the copy's
drain at the master's drain (the port dexp) instead of sab. The copy then sits 1.21 to 1.30 V above ground at
ss_cold, leaving the pad cascode at least 0.2 V with the pad at 1.0 V. At the bottom of the span at ff_hot sab
comes within 27 mV of dexp, and the master's cascode works as a resistor there. That costs nothing, because the
loop reads dexp itself. Because dexp is that close to vdd, the followers that shift
copy and dexp are regular-VT nfet_01v8 of W=0.5 L=8, which shift by about 0.3 V more than lvt devices and keep
the pair's tail clear of the rail at ss, 0 C.

## Results

Figures from `signoff run signoff/rajvga.toml` (extracted core, the other blocks from their schematics).

| figure | tt | ss_cold | ff_hot | ss_cold_rlow | ff_hot_rhigh |
|---|---|---|---|---|---|
| testpad pad_err_pct (worst of tpad 0, 0.5, 1.0 V) | 0.047 | 0.024 | 0.074 | 0.025 | 0.070 |
| testpad vcg clear of either rail (V) | 0.64 | 0.76 | 0.49 | 0.76 | 0.50 |
| pad_loop pm_deg | 72.7 | 73.5 | 72.2 | 73.3 | 72.5 |

With 10 mismatch samples, pad_err_pct is at most 0.67% at tt (the row pad_err_mc), 0.65% at fs_hot_rlow and
0.70% at sf_cold (`signoff sim benches/crossings/crossings.toml testpad --corner fs_hot_rlow --samples 10`, and
likewise for sf_cold). The copy's match against the master dominates it.

Before the master's cascode was added, a copy of the benches outside the project found that the cell draws 5.5 nA
in normal mode at ff_hot with the pad at 0 V, that the mirror loops keep at least 68.4 degrees in test mode, and
that the pad current is within 0.07% of the master's 20 us after tm rises. These were not rerun on this design.

## Power-up

The powerup bench ramps the supply, ibias, ic and the tester's pins from 0 in 10 us, at the bottom of the
span where the loops are slowest. It compares sab, scd, vgexp and the output common mode (vcg instead of the
common mode in test mode) 1 ms later with the operating point at the full supply, and reports when all of them
came within 1 mV of it. Every corner settles into the operating point's state within 90 us, and the supply
current 1 ms after the ramp is 38 to 40 uA.

## Design failures

The ss_cold operating point aborted with W=0.42 L=20 devices, whose ss model bin has a negative clm
parameter. The pull-down uses W=0.5 L=20.

Followers from sab driving the pad cascode directly tracked sab with a slope of about 0.6 (body effect), 1.2 to
2% of error at sab = 1.5 V. The copy's drain and sab therefore go through identical follower chains into a small
amplifier that drives the cascode gate.

The first loop railed at the slow, cold corners (vcg at 50 mV at ss_cold and 16 mV at sf_cold). A pfet_01v8
cascode with its body at vdd needs 1.01 V of VSG at ss, 0 C and 0.7 uA even at W/L 200, and the two follower
shifts left their sinks in triode below sab = 1.0 V (9 mV at ss_cold). Tying the cascode's body to its source
saves only 0.15 V (vcg 0.12 V at ss_cold, 25 mV at sf_cold). The cascode is now pfet_01v8_lvt with its body at
vdd (0.52 V of VSG at ss, 0 C), and each level takes one follower.

With one follower an lvt pair left vcg only 38 mV below the pair's tail at ff_hot, where the follower's VGS is
largest. The pair went into triode and the copy sat 35 mV below sab. A pfet_01v8 pair keeps 0.24 V there and
still leaves the tail 0.15 V below the rail at ss_cold.

With a W=10 L=2 pair the phase margin was 62.7 degrees at the top of the span at tt, because the pair's gates
put the followers' pole near 2 MHz against a crossover of 0.7 MHz. A W=4 L=1 pair gives 72 degrees.

In normal mode the lvt cascode, with its gate at vdd and 2 V across its short channel, passed 0.34 uA into a pad
at 0 V at ff_hot. A switch in series with the copy's sources cut that, but its 0.9 kOhm dropped 0.65 mV, which
cost the weak-inversion copy 1 to 2.6% of its current. The copy's gates are now switched instead (to vgexp in
test mode, to vdd in normal mode), which carries no current.

In the powerup bench, trapezoidal integration rang in the master gates' charge currents, so the master's probe
read 35% away from the pad current while every node voltage had settled. The bench uses Gear integration. A 300
us run also ended before a slow tail at ss_cold_rlow had settled (0.6 mV on sab, gone by 0.6 ms), so the run is
1 ms long, and a state that has not settled reports the run's length as its settling time.
