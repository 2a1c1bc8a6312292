# Phase margin of the scd loop

The S_CD master and copy are 3,600 um2 each in strong inversion, about 40 pF of gate on vgcd. With 43 pF on scd
and the follower at 2 uA, mirror_loop on stand-in copies gave 50 to 56 deg against 60.

A capacitor bridging the follower helped less than the same area on the node. The fix is a 4 uA follower and
68 pF on scd, which gives 64.9 deg at ff_hot and more elsewhere. Moving the follower to lvt to keep scd level
with sab (see the note on summing-node levels) took 5 deg, which the last 14 pF restored.
