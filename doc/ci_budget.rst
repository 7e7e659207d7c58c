CI time budget
==============

CI runs ``make test`` on a clean clone within 60 minutes on a machine with 2 cores. Each stage below was timed with two cores of this machine. The whole ``.ci/run`` took 1910 s (31 min 50 s) on a clean clone of commit 9724d02 with an empty HOME and the locked files beside it (``CI=true HOME=$(mktemp -d) taskset -c 2,3 bash .ci/run``, while another job used two other cores), and ``make test`` inside it 1907 s.


.. list-table::
   :header-rows: 1

   * - Stage
     - Budget
     - Measured on 2 cores
     - Run
   * - installs (pip, packages already present)
     - 5 min
     - under 3 s
     - ``.ci/run`` pip step, commit 9724d02
   * - gm/ID tables (18 sweeps with their noise points), the design step and the views
     - 5 min
     - about 300 s
     - ``make test`` at commit 9724d02, less the tests and the sign-off
   * - own tests and RTL
     - 5 min
     - 136 s
     - ``python3 -m pytest -q`` inside ``.ci/run``, commit 9724d02 (409 tests, the Icarus testbenches and the refine tests among them)
   * - signoff opamp1 with faults, R and C
     - 25 min
     - about 1454 s
     - ``signoff run signoff/opamp1.toml`` inside ``.ci/run``, commit 9724d02: drc 20 s, lvs 3 s, pex 20 s, spec 1264 s (twelve benches), three faults 127 s
   * - placement and symmetry checks
     - 1 min
     - under 5 s
     - ``make matching`` inside ``.ci/run``, commit 9724d02
   * - signoff integrator1 with faults
     - 10 min
     - not in CI
     - one run of the integrator1 bench at tt on the R and C netlists took 24.5 minutes of ngspice on one core (``signoff sim`` on a scratch copy of signoff/integrator1.toml, with a deck that differs from the one of commit 9bf80aa only in comments). The whole sign-off runs the bench at three corners and reruns it at three corners for each of the four faults, fifteen runs: ``signoff run signoff/integrator1.toml`` at commit 9bf80aa took 85.6 minutes on 8 cores and 414.6 minutes of processor time (SIGNOFF PASS), about 3.5 hours on 2 cores, so it does not fit the budget and CI leaves it out
   * - reserve
     - 9 min
     - 
     - 

A clean-clone run of ``.ci/run`` at commit 94b9596 was green in 2879 s, with ``make test`` at 2879 s and the opamp1 spec stage at 1932 s, but it shared the machine with a run of signoff/integrator1.toml (three to eight ngspice processes on the other cores and not pinned away from CI's two), so those times are not a 2-core measurement.

The spec stage grew from 519 s at commit 813d869 to 1264 s. The R and C netlist of the common-centroid layout has 2492 wiring resistors (1043 in the first RC trial at commit 748d4ab), and the power-up benches, which take most of the stage, slowed down with it: in the run above the two 1 ms ramps took 974 s of ngspice time (382 s at 813d869) and the other power-up benches 488 s (194 s). The refine step is not part of CI; its tests are (about 2 minutes of the test stage, with two batches of real ngspice runs). On a new machine the pip step downloads numpy, scipy, jinja2, klayout and pytest, which has not been timed here. The apt step installs only what is missing from the machine image.
