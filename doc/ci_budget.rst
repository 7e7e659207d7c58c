CI time budget
==============

CI runs ``make test`` on a clean clone within 60 minutes on a machine with 2 cores. Each stage below was timed with ``taskset -c 0,1`` on this machine. The whole ``.ci/run`` took 924 s (15 min 24 s) on a clean clone of commit 813d869 with an empty HOME and the locked files beside it (``CI=true HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run``), and ``make test`` inside it 922 s.

.. list-table::
   :header-rows: 1

   * - Stage
     - Budget
     - Measured on 2 cores
     - Run
   * - installs (pip, packages already present)
     - 5 min
     - under 2 s
     - ``.ci/run`` pip step, commit 813d869
   * - gm/ID tables (18 sweeps with their noise points) and the design step
     - 5 min
     - 195 s and 37 s
     - ``make gmid`` at commit 2a8c97c (the sweeps have not changed since), and ``opsizer design`` at commit db86a61
   * - own tests and RTL
     - 5 min
     - 41 s
     - ``python3 -m pytest -q`` inside ``.ci/run``, commit 813d869 (239 tests, the Icarus testbenches among them)
   * - layout and views
     - 2 min
     - about 2 s
     - ``make views``, commit 813d869
   * - signoff opamp1 with faults, R and C
     - 25 min
     - about 625 s
     - ``signoff run signoff/opamp1.toml`` inside ``.ci/run``, commit 813d869: drc 16 s, lvs 8 s, pex 18 s, spec 519 s (twelve benches), three faults 62 s
   * - signoff integrator1 with faults
     - 10 min
     - none yet
     - 
   * - reserve
     - 8 min
     - 
     - 

In that run the ngspice runs of the spec stage added up to 980 s on two cores. The two 1 ms ramps took 382 s of it, the swing bench (28 operating points and ac runs at each point) 275 s, the other power-up benches 194 s and the ac, loop, cmloop, noise, supply and offset benches together 129 s. On a new machine the pip step downloads numpy, jinja2, klayout and pytest, which has not been timed here. The apt step installs only what is missing from the machine image.
