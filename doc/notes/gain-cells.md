# Gilbert cells

Each cell is a source-degenerated input pair feeding diodes, whose voltages drive an output pair with a tail
copied from vgexp. The diodes and the output pair share device type, length and, at the bottom of the span,
current density, so the output pair copies the input pair's current ratio. A DC path of the same current as the
tail takes the output pair's bias out of the loads, so the loads carry signal only and the output common mode
stays put over the span.

| cell | input pair | linear input a = I_ref R_S | output pair and tail | load | DC path |
|---|---|---|---|---|---|
| rajvga_gain1 | nfet_01v8_lvt, 4 uA tail, R_S = 50 kOhm a side to one tail | 0.2 V | pfet_01v8 L=0.35 with cascodes, 8 I_exp | R_int = 300 kOhm a side | lvt sinks mastered from the loads' centre tap |
| rajvga_gain2 | pfet_01v8, two 1 uA tails, R_S = 300 kOhm between the sources | 0.3 V (I_ref R_S/2) | nfet_01v8_lvt with cascodes, 4 I_exp | R_out = 640 kOhm a side (rajvga_load) | pfet_01v8 copies of 2 I_exp a side from vgexp |

## Gain law for the model

A cell's voltage gain is A = I_tail R_L / (a + b), with a the linear input above and b = I_ref/gm of the
input devices, about 2 n U_T (70 mV). I_tail/I_ref and R_L/R_S are ratios of like devices, so only b moves the
gain with temperature, by an estimated 0.5 dB in gain1 and 0.4 dB in gain2 over 0 to 70 C. The modulation of the input pair,
m = v_in/(a + b), reappears unchanged at the output, so a cell's third harmonic is about (b/(a + b)) m^2/12.

Neither cell carries an expansion. Over I_exp = 0.16 to 0.72 uA (13.06 dB, twice that in the chain), gain1 rises
by 11.32 dB and gain2 by 12.26 dB at tt, from the design deck of the chain with an ideal I_exp master outside the
project (schematic). The loss is nearly a fixed fraction of the dB, so it shrinks the range and leaves gain_lin
alone. Most of gain1's part is the fall of the short pfet's gm/ID from 28.5 at 0.1 uA to 25.1 at 0.75 uA of
I_exp. The model should take each cell's slope in dB from its own block run at the same corner.

## Design failures

The plain weak-inversion pairs took only a few tens of mV, so 200 mVpp at the bottom of the span distorted
(R16 in the design review). The pairs are now degenerated, and gain2's degenerated tail master (R19) is gone.

With resistive loads alone the output common mode fell by the tail current times R_L/2, which grows with the
gain. DC paths of the tail's size now cancel it. gain1's sinks were first copied from vgexp through an NMOS
mirror. Their error against the PMOS tail pulled the interstage common mode to 0.15 V at ff_hot with I_exp at
1.8 uA, and gain1 then fell as I_exp rose. A diode on the loads' centre tap now masters the sinks, so they take
10/21 of the tail a side whatever the copy error, and the interstage common mode is one lvt VGS (0.23 to 0.43 V
over the span at the five corners, 0.49 V at 1.8 uA of I_exp and ss_cold).

The output conductance of the L=0.35 and L=1 output pairs shunted the loads more as I_exp rose, and each cell lost
about 2 dB at the top. PMOS cascodes with their wells at their sources (gain1) and lvt cascodes (gain2) hold the
output pairs' VDS.

With diodes in moderate inversion against a weak-inversion output pair, the output stage did not copy the input
ratio at large swing, and the bottom of the span gave -41.0 dB at tt. The diodes are now the output pair's device
at its current density at the bottom of the span, which gives -54.9 dB there and -45.3 dB at ss_cold_rlow, where
the converter puts the bottom of the span lowest (thd_bottom in `signoff run signoff/rajvga.toml`, extracted core,
the cells from their schematics). Such diodes leave the tail no VSD,
so they sit on a shared source resistor (0.37 V in gain1, 0.2 V in gain2), which carries no signal.

The noise first reached 32 uVrms at the top, mostly flicker of small diodes and sinks and the thermal noise of
gain1's diodes, sinks and output pair. Larger diodes and sinks removed the flicker. gain1 now runs 4 uA of
reference and a tail of 8 I_exp, and gain2's share falls with gain1's gain. Each of these thermal terms scales as
(a + b)/sqrt(I), so the linear input range is paid for in current.

gain2's PMOS tails lost their VSD at ss_cold when the interstage common mode reached 0.53 V at 2.4 times the top
of the span. A wider input pair, wider tails and a lower-VGS sink master gave them 50 mV above VDSAT there.

A pfet_01v8 of W=1200 L=0.35 has no model bin in the kit, so the short devices are repeated W=300 units.

At 1.0 V of input common mode and ss_cold, gain1's input pair runs out of VDS and the chain loses 6.4 dB, because
the diodes' source shift lowers the pair's drains. The input common mode of 0.6 and 0.75 V holds.
