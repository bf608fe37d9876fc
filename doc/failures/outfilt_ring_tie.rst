Output filter guard ring tie
============================

The first cut of layout/outfilt.py failed DRC in `signoff run signoff/outfilt.toml --only
drc,lvs,pex -j 2` (commit 0bf5eff plus working-tree changes): KLayout's m1.2 and Magic's met1.2
found 0.07 um of met1 spacing at (11.96, 4.77), at the lower right corner of the RF row. LVS
matched.

Cause: the met1 tie from the guard ring's right bar down to the VSS track was 0.5 um wide, more
than twice the bar, and ran 0.5 um up the bar. Its inner side came within 0.07 um of the met1 that
shorts the right dummy's bottom pad to the ring.

Fix: the tie overlaps the bar by 0.2 um, 0.37 um clear of the dummy's short. The same run then
passes DRC and LVS.
