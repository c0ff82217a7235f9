========================
crest-delay design review
========================

1. Findings of the plan review
==============================

The plan was reviewed against the specification before design work, by
reading and hand calculation. The table keeps each finding with its failing
case, its severity, the fix now in the design and the test or run that covers
it. The status column says whether that run has been made on the present
design, and names the run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, status
REVIEW_ROWS

2. Cases of the second review
=============================

A second reading of the plan and the specification raised the case below. It
was worked by the shortest simulation that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Fix
     - Run, result
SECOND_ROWS
