CI time budget
==============

CI runs ``make test`` on a clean clone within 60 minutes on a machine with 2 cores. Each stage below was timed with ``taskset -c 0,1`` on this machine. The whole ``.ci/run`` took 349 s on a clean clone of commit a5ccbfb with an empty HOME and a copy of shared/ beside it (``taskset -c 0,1 bash .ci/run``).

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
     - 10.6 s
     - ``python3 -m pytest -q`` inside ``.ci/run``, commit a5ccbfb (176 tests, the Icarus testbenches among them)
   * - layout and views
     - 2 min
     - 1.2 s
     - ``make views``, commit 44cad3e
   * - signoff opamp1 with faults
     - 25 min
     - 117 s
     - ``signoff run signoff/opamp1.toml``, commit 0c56a7b (spec 69 to 73 s, three faults 41 s)
   * - mixed-signal runs
     - 10 min
     - none yet
     - 
   * - reserve
     - 8 min
     - 
     - 

On a new machine the pip step downloads numpy, jinja2, klayout and pytest, which has not been timed here. The apt step installs only what is missing from the machine image.
