# S_CD copy at its master's VSD

sab follows I_exp through the weak-inversion I_exp master and its follower, while scd stays put, so over the span
sab moves about 100 mV against scd. At I_C = 0.6 uA the S_CD copy into sab, strong-inversion strings at the
edge of saturation, then missed its master by 25% at the bottom of the span at ff_hot, where I_exp is 65 nA
against 3.2 uA of S_CD.

- Cascodes with their gates on the master gate and W/L 100 left no room: at ff_hot they sat at 18 mV of VSD and
  the error stayed at 27%. The summing nodes were only 0.41 V below the rail there.
- With the scd follower shortened to W = 3 L = 4 and the sab follower widened to W = 200 L = 1, both nodes sit
  about 0.1 V lower, and the master and copy strings went from three to two units in series (W/L 1.5), which
  cuts their VDSAT. Cascodes of W = 80 L = 4 on their own n-wells then keep both strings at one VSD.

conv_law now prints the master against S_AB - S_CD at both values of I_C as mirror_err_pct, the project's row
mirror_copy: 0.34 to 1.65% over the five corners on the schematic (`signoff sim signoff/rajvga.toml conv_law`).
The strings keep 2,400 um2 each, so under mismatch the copy error at the bottom of the span at 0.6 uA reaches
about 2.7% at tt (10 samples); the row binds the nominal figure only.

## At the fs crossing

At fs, 1.62 V and 70 C with res and cap low, outside CI, mirror_err_pct reached 3.54% at the bottom of the span at
0.6 uA (`signoff sim benches/crossings/crossings.toml conv_law --corner fs_hot_rlow --samples 0`, extracted core).
The fast PMOS sits at a lower VSG, so the copy's cascode drain node cdc sits lower and the copy's cascode comes
close to triode with sab 98 mV above scd. A second sab follower (XFA doubled, sab about 25 mV lower) brought it
to 1.93%, but raised conv_err by 0.13 to 0.18 points at ss_cold, ff_hot and fs_hot_rlow, so it was not kept.

The followers then changed for supply rejection (see the note on supply rejection): each now sits in its own
p-well with its body on its source, the sab follower is a regular-VT W=100 L=1 device and the scd follower W=2
L=6, both at 1 uA, which moved both summing nodes. The same crossing run (`signoff sim
benches/crossings/crossings.toml conv_law --corner fs_hot_rlow --samples 0`, in the crossings run of the README) gives mirror_err_pct 1.82% at fs_hot_rlow, bottom of the span at 0.6 uA, within the 2%, with
conv_err 4.80% there. The case is closed; the margin is 0.18 points.
