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

The search is gone. Each op-amp deck (benches/char_tia.sp, char_int1.sp, char_int2.sp) closes the
amplifier with an ideal feedback of its own output and ramps the drive in one transient, 400 or
500 even points over 10 ms, so the output walks from rail to rail whatever the draw. The incremental gain
is the derivative of output over input along the ramp, and each end of the range is
read by a measure where it falls to a tenth of the gain at the centre. Nothing iterates, so no
sample can run out of steps, and the ramp costs under a second of one core.

A DC sweep of the same loop was tried first. With signoff's ngspice settings (ngbehavior=hsa)
the int_opamp fell back to dynamic gmin stepping at almost every point, and a sweep cost 5 to
13 s, so the transient ramp was kept. Its offset is not read off the ramp, because the ramp's
rate adds about 2 uV at the input. The deck takes it from two operating points and the AC gain
instead.

The first ramp spanned only the rails. The closed loop multiplies a sample's input offset by 100
to 200 at the output, so on 9 of 90 mismatch samples one end of the range was never reached and
its measure failed. The ramp now spans about twice the rails, and every sample of the next CI run
measured both ends.
