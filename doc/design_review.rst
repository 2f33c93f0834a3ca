Design review
=============

The plan was reviewed twice by reading and hand calculation, before any circuit was designed: once for ordinary operation, limits, mode changes and budgets, and once more on the plan and the specification alone. Each finding is a failing case worked through the plan. The table gives the fix that the circuit or benches carry, the test or run that covers it, and its current result. Results name the run that made them and are schematic figures unless marked otherwise.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 18 14

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
RESULTS_FIRST

Findings of the second review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 18 14

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
RESULTS_SECOND

Architecture changes
--------------------

The first circuit adds cascodes that the plan did not show: one on each quad drain, whose gate sits one long-diode drop above each tail, and one on the second-stage sink. Both were checked against the same cases as the plan. At ss_cold each quad device keeps 160 mV of vds against 69 mV of vdsat, above the 50 mV margin, and the cascoded sink keeps the bias diode's own vds, so its current still tracks the tails. The amplifier also derives its cascode gate current from two nbias units through a local pfet_01v8_lvt mirror, which adds about 25 µA to the supply budget.
