Bias pmos pair straps
=====================

The first cut of layout/bias.py failed DRC in `signoff run signoff/bias.toml --only drc,lvs -j 2`
(commit 76503bd plus working-tree changes): KLayout's m2.2 and Magic's met2.2 found 0.12 um of
met2 spacing at the pmos pair (XM4 and XM5). The drain strap of PREF ran 0.95 um above the
pair's centre line and the strap on its top gate contacts, also PREF, 1.57 um above it.

Cause: the strap check of the shared drawing module compares only straps of different nets, so
two straps of one net passed it 0.12 um apart. Metal spacing holds within a net too.

Fix: the drain strap of PREF at 1.1 um, where it overlaps the gate strap and the two merge. The
same run then passes DRC and LVS.
