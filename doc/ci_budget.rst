CI time budget
==============

CI runs ``make test`` on a clean clone within 60 minutes on a machine with 2 cores. ``make test`` builds every view, runs the own tests, then ``signoff run`` whole on every configuration (opamp1 and integrator1 for now) and the opamp model check. Two clean-clone runs of ``.ci/run`` with an empty HOME and the locked files beside it (``CI=true HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`` on an 8-core machine) were green, with SIGNOFF PASS for both configurations and the model check passing with its one listed miss. The first, of commit 6b9bc3a, took 3082 s (51.4 min); other cores of the machine were idle until its integrator1 fault stage, during which our own trial runs used four to six of the other six cores. The second, of commit 047d74f (faster gm/ID lookups and documents on top), took 3350 s (55.8 min) with nothing else running; its ngspice runs took 10% to 25% longer than the first run's, as in earlier runs on this machine. The stage times below give both, first and second, from the logs and from the times of the files that each stage wrote. The earlier runs, of commits f6a53ae (2339 s) and b2560b0 (2768 s), are given where a stage changed.

.. list-table::
   :header-rows: 1

   * - Stage
     - Budget
     - Measured on 2 cores
     - Notes
   * - installs (pip, packages already present)
     - 1 min
     - under 5 s
     - the apt step installs only what the machine lacks, and nothing was missing
   * - gm/ID tables (18 sweeps with their finger widths and noise points), the design step and the views
     - 8 min
     - 441 s, 541 s
     - the tables take about 417 s and 517 s; the finger-width sweeps added about a tenth to the sweep points (f6a53ae: 462 s)
   * - own tests and RTL
     - 8 min
     - about 450 s, about 350 s
     - 649 tests in 435 s and 327 s (the second with the faster lookups of narrow fingers), the Icarus testbenches and the d_cosim library of the control among them; the two refine tests take about 190 s of the first (f6a53ae: 532 tests in 229 s)
   * - signoff opamp1 with faults, R and C
     - 12 min
     - about 600 s, 626 s
     - spec 471 s and 531 s (now with the offset bench at nine points for the common-mode row), three faults 124 s and 123 s (f6a53ae: 594 s)
   * - signoff integrator1 with faults, opamp1 with C only
     - 30 min
     - 1550 s, 1769 s
     - spec 797 s and 831 s, four faults 751 s and 937 s; the pair benches run at ngspice's default reltol since commit 37073e4, about 1.5 times the run time of reltol 2e-3 (f6a53ae: 1041 s)
   * - model check (``make model-check``) and placement and symmetry checks
     - 2 min
     - about 55 s, about 80 s
     - the step bench on the extracted netlist takes most of it
   * - signoff behavioural_loop with faults
     - 7 min
     - not built
     - behavioural_loop:* in signoff/pending
   * - reserve
     - none
     - 
     - 

The second run left 4.2 minutes of the 60, and the lines add up to 68 minutes, eight more than CI has, so the behavioural loop does not fit beside the rest as they stand. Something must be made leaner before it comes: the integrator1 pair runs are the largest line, and a solver setting that is both faster and completes every run at every corner was not found (doc/integrator1.rst, section Run time and solver: reltol 2e-3 stopped at ff with and without abstol 1e-11, and at tt with KLU). The refine tests are the largest part of the own tests.

The opamp1 spec stage took 1904 s in the review's clean-clone run at commit f8115e7 (2 cores of a busy machine), 3,300 of its about 3,700 processor-seconds in the five power-up benches and the swing bench, and 479 s in the run of commit f6a53ae after those benches were made lean. doc/opamp1_sizing.rst (section Bench run time) gives what changed in them and the figures of the old and new decks at every point.

integrator1 runs 24 pair runs: four benches at three corners, and three corners of its own pair for each of the four faults. doc/integrator1.rst (sections Run time and solver, and R and C against C only) gives the measurements behind the four pair benches and their solver.
