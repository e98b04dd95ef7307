=============
Design review
=============

1 Findings
==========

The plan was reviewed before design work by reading and hand calculation, and
a second reading found one more case in the bit timing. Each finding below was
worked as a failing case. The table gives its severity, the fix carried by the
design, the run that covers it and the figure of that run. Every figure is a
schematic figure at the typical corner (tt, 1.8 V, 27 C) unless the row says
otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Run and figure
@@ROWS@@

2 Status
========

@@STATUS@@
