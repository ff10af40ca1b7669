Design review
=============

The plan of Renflux was reviewed before any circuit was built, by reviewers
who read only the specification and the plan and worked concrete cases
through it by hand. A second reading of the plan and the specification added
cases S1 and S2. The table keeps each finding with its failing case, its
severity, the fix, and the test or run that covers it. The status column
gives the state after the sign-off run named under it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 15 15

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
R_ROWS

Recorded runs
-------------

These runs stay outside CI because they repeat whole-circuit transients at
several codes. `make records` repeats them and writes build/records/.

RECORDS
