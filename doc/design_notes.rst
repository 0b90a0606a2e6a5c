.. ===========================================================================
.. design_notes.rst   Design failures with their causes and fixes
.. ===========================================================================

======================
pectherm design notes
======================

Each note records a failure met while the first cut of the channel was
designed, with its cause and the fix that is now in the cells. Figures are
from schematic simulations at the corner named.

1 Changes to the plan
=====================

The plan's blocks and ports are kept. The changes below were made while the
cells were written.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Change
     - Reason
   * - The converter is split into ``converter_ota`` and ``converter_stage``
       under ``vbe_converter``.
     - The loop testbench breaks the loop at the OTA output, which needs the
       two halves as separate cells. ``vbe_converter`` only wires them.
   * - The fit table holds I_P, I_V and R_L over temperature.
     - The currents are read where the linearizer receives them, so the
       export mirrors' ratios are inside the fit. The ratios x = I_V/I_P and
       y = V/(2·R_L·I_P) are the same as the plan's voltage form.

2 Failures
==========

FAILURES
