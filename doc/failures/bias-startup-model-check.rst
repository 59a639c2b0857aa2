Start-up pull-up trips a BSIM4 parameter check
==============================================

Symptom
-------

A plain ngspice run at ss and -20 C stopped with ``Fatal: Pclm = -0.00102272 is not positive`` on the
start-up pull-up ``xm_st_pu`` (``pfet_01v8``, W/L = 0.42/20). Runs through ``signoff`` did not show it,
because its init file sets ``ng_nomodcheck``.

Cause
-----

The model bin that covers L = 20 um gives a negative Pclm at that temperature, and ngspice treats
this as fatal unless model checks are off.

Fix
---

The pull-up length was cut to 15 um. It passes the check at ss_cold and ff_hot and still carries
under 1 uA, which the core sinks through ``xm_st_sense`` once it runs.
