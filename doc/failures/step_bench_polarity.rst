Step bench polarity
===================

The first run of the step bench stopped with an output step of -0.498 V where +0.5 V was
expected.

Cause: the differential test source in the bench fixture was written from the bridge node to
INP, so a positive value lowered INP.

Fix: the source now runs from INP to the bridge node. The step post script checks the sign and
size of the step and fails on any other, so the bench can't measure a step that was not applied.
