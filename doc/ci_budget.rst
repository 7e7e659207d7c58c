CI time budget
==============

CI runs ``make test`` on a clean clone within 60 minutes on a machine with 2 cores. Each stage below was timed with ``taskset -c 0,1`` on this machine. The whole ``.ci/run`` took 339 s on a clean clone of commit 2a8c97c with an empty HOME (``taskset -c 0,1 bash .ci/run``).

.. list-table::
   :header-rows: 1

   * - Stage
     - Budget
     - Measured on 2 cores
     - Run
   * - installs (pip, packages already present)
     - 5 min
     - 1 s
     - ``.ci/run`` pip step, commit 44cad3e
   * - gm/ID tables (18 sweeps with their noise points) and the design step
     - 5 min
     - 195 s and 29 s
     - ``make gmid`` and ``make design``, commit 2a8c97c
   * - own tests and RTL
     - 5 min
     - 5.0 s
     - ``python3 -m pytest -q``, commit 2a8c97c (104 tests and one listed miss, no RTL yet)
   * - layout and views
     - 2 min
     - 1.2 s
     - ``make views``, commit 44cad3e
   * - signoff opamp1 with faults
     - 25 min
     - 117 s
     - ``signoff run signoff/opamp1.toml``, commit 6c4b6d0 (spec 73 s, three faults 41 s)
   * - mixed-signal runs
     - 10 min
     - none yet
     - 
   * - reserve
     - 8 min
     - 
     - 

On a new machine the pip step downloads numpy, jinja2, klayout and pytest, which has not been timed here. The apt step installs only what is missing from the machine image.
