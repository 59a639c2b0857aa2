Op-amp range scan of the characterisation stops on some mismatch samples
========================================================================

Symptom
-------

In the CI run's selftest_mismatch bench, 6 of the 90 samples (ss_cold samples 8, 10, 12 and 26,
ff_hot samples 18 and 25) stopped in the block characterisation with "no servo point for 1.4 V
after 60 steps" (1.5, 1.65, 1.8 and 0.35 V in the others). The nominal runs at every corner, and
every sample of an earlier run with the previous fixture, passed this step.

Cause
-----

To find the op-amp's output range, giamix/blocks.py steps the output target outward and, for each
target, steps the input source from Python until the output meets it. This replaced a B-source
servo in the deck, which cost a thousand Newton iterations at every operating point. Near the end
of the range the output moves little with the input, and with some mismatch draws the stepping
does not settle within its 60 steps, so the scan stops instead of ending the range there.

Fix
---

Not made yet. A target that the stepping cannot reach should end the range as a pinned input
does, and the step count should be set by the resolution asked for rather than fixed. The
mismatch self-test row stays in the pending list until then.
