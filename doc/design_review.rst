.. ------------------------------------------------------------------------------
.. design_review.rst -- review findings of the plan and their cover
.. ------------------------------------------------------------------------------

=====================
kerpa design review
=====================

1. Findings
===========

The plan was reviewed before any circuit work by reviewers who had only the specification and the
plan. Each worked concrete cases through it and reported faults with their failing case. Every
finding below was accepted and the plan was changed before design started. No requirement was
eased. The last column gives what has been run so far for each finding, with its result.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 16 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Run so far
PLACEHOLDER_TABLE
