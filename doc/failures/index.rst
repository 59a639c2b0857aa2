Design failures
===============

Each note gives one failure met while the design was built, with its cause and fix. Every
figure in them comes from ngspice runs of the schematic, in the testbench or run that the note
names, unless the note says that a block was extracted from its layout.

.. toctree::
   :glob:

   *
