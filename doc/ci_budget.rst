CI time budget
==============

CI runs ``make test`` on a clean clone within 60 minutes on a machine with 2 cores. ``make test`` builds every view, runs the own tests and then ``signoff run`` whole on every configuration, opamp1 and integrator1 for now. The whole ``.ci/run`` took 2339 s (39 min) on a clean clone of commit f6a53ae with an empty HOME and the locked files beside it (``CI=true HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`` on an 8-core machine with nothing else running), green, with SIGNOFF PASS for both configurations. ``make test`` inside it took 2335 s. A second clean-clone run the same way, of commit b2560b0 (only documents, signoff/pending and one test changed), was green in 2768 s (46.1 min), ``make test`` 2765 s. Its ngspice runs took the same time points but 30% to 60% longer each on the same idle machine, so the stage times below give both runs, first and second, read from their logs and from the times of the files that each stage wrote.

.. list-table::
   :header-rows: 1

   * - Stage
     - Budget
     - Measured on 2 cores
     - Notes
   * - installs (pip, packages already present)
     - 3 min
     - under 5 s
     - the apt step installs only what the machine lacks, and nothing was missing
   * - gm/ID tables (18 sweeps with their noise points), the design step and the views
     - 6 min
     - 462 s, 422 s
     - over its line by 1.7 and 1.0 minutes; the tables take 447 s and 411 s of it
   * - own tests and RTL
     - 4 min
     - 229 s, 187 s
     - 532 tests, the Icarus testbenches, the d_cosim library of the control and the refine tests among them
   * - signoff opamp1 with faults, R and C
     - 15 min
     - 594 s, 699 s
     - first run: drc 29 s, lvs 4 s, pex 27 s, spec 479 s (887 processor-seconds over twelve benches), three faults 114 s; second: spec 539 s (1006), faults 159 s
   * - signoff integrator1 with faults, opamp1 with C only
     - 20 min
     - 1041 s, 1448 s
     - first run: spec 534 s (twelve pair runs, 1042 processor-seconds, 70 to 100 s a run), four faults 506 s (twelve pair runs), drc 109 s beside them; second: spec 777 s (1530 processor-seconds, 103 to 164 s a run), faults 669 s, so this line ran 4.1 minutes over its 20
   * - placement and symmetry checks
     - in the reserve
     - under 5 s
     - ``make matching``
   * - signoff behavioural_loop with faults
     - 7 min
     - not built
     - behavioural_loop:* in signoff/pending
   * - reserve
     - 5 min
     - 
     - 

The stages took 39 and 46 minutes, so the 7 minutes of the behavioural loop fit beside them, with 14 and 7 minutes left for the reserve. The gm/ID line ran over its budget in both runs and the integrator1 line in the second, and the opamp1 line left 5.1 and 3.4 minutes of its 15.

The opamp1 spec stage took 1904 s in the review's clean-clone run at commit f8115e7 (2 cores of a busy machine), 3,300 of its about 3,700 processor-seconds in the five power-up benches and the swing bench. In the run above those six benches took 478 processor-seconds (powerup 79, powerup_slow 124, powerup_slow_vcm 120, powerup_fast 23, powerup_late_bias 27, swing 106). The loop and cmloop benches are now the largest (127 and 139), and nothing was done to them. doc/opamp1_sizing.rst (section Bench run time) gives what changed in the power-up and swing benches and the figures of the old and new decks at every point.

integrator1 ran 24 pair runs: four benches at three corners, and three corners of its own pair for each of the four faults. The earlier six-copy bench took 414.6 processor-minutes for its fifteen runs at commit 9bf80aa, with opamp1 extracted with R and C. doc/integrator1.rst (sections Run time and solver, and R and C against C only) gives the measurements behind the four pair benches, C only and reltol 2e-3.
