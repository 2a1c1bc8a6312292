# Summing-node levels at ff_hot

At ff_hot the master's drain current differed from S_AB - S_CD by 5 to 8%. sab sat only 0.37 V below the rail,
and about 0.1 V away from scd, so the strong-inversion S_CD copy was near its knee and at another VSD than its
master.

The sab follower is now a wide lvt device in weak inversion and the scd follower an lvt device at 8 uA/sq, which
keeps scd level with sab over the span. The difference is 0.55, 0.46 and 2.27% at tt, ss_cold and ff_hot. The
rail-side headroom at ff_hot stays the weakest point of the mirror.
