Design failures
===============

Each note gives one failure met while the first cut was built, with its cause and fix. Every
figure in them comes from ngspice runs of the schematic, in the testbench or run that the note names. No
layout existed yet.

.. toctree::
   :glob:

   *
