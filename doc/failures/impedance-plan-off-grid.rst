Impedance testbench plan with LO off the bin grid
=================================================

Symptom
-------

The impedance testbench's plan (f_L 30 kHz, f_H 240 kHz, LO 260 kHz) is commensurate. The
planner with 1601 harmonics below half the clock puts the 25th and 27th harmonics of f_L,
moved by the third LO harmonic, exactly on the f_L bin. Moving LO a little off the 5 kHz grid
did not help: no LO between 250 and 280 kHz passed the two-bin rule at the 21st order.

Cause
-----

With f_L at 30 kHz, LO - 9 f_L and LO - 7 f_L must both stay two bins away from DC, f_L and
f_HD, which rules out every LO from 230 to 310 kHz unless it sits on the grid at 260 kHz.

Fix
---

A search over bins of f_L and f_HD and over LO (``giamix.planner`` with ``highest = 1601`` and
``max_frequency`` at half the clock) found f_L = 40 kHz (bin 8), f_HD = 10 kHz (bin 2) and
LO = 300.17 kHz. Every product to the 21st harmonic is two bins from DC, f_L and f_HD, and every
product to the 1601st below 5.12 MHz is one bin away. The post step checks both before it reads
the bitstream. f_H rose from 240 to 290.17 kHz, which raises the error of the TIA's finite gain
at f_H a little.
