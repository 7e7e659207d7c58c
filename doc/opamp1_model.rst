opamp1 Verilog-A model
======================

models/opamp1.va is a fully differential macromodel of opamp1 for the behavioural loop and for anyone who wants the integrator without 196 transistors a copy. It has the pins of cells/opamp1.spice in the same order, so a deck moves from the transistor netlist to the model by changing one line:

.. code-block:: text

   .include cells/opamp1.spice          transistor netlist
   .lib $ROOT/models/opamp1.lib tt_27   the model at tt, 27 C

``make model`` compiles it with OpenVAF into build/models/opamp1.osdi. Each section of models/opamp1.lib holds a subcircuit opamp1 with the parameters of one point and loads the .osdi with ``pre_osdi``, with ROOT set to the repository in the environment. models/opamp1_model.spice is the same subcircuit with default parameters on its .subckt line, for decks that set their own.

What it holds
-------------

* a differential transconductor into a dominant pole pair, whose output conductance gives the DC gain, and a second pole before it; the two poles are solved from the gain, the unity-gain frequency and the phase margin, so that the open-loop response has exactly those figures
* a slew limit on each side, with one rate rising and another falling, independent of the load (opamp1 falls about 3.5 times slower than it rises, because its output sink is a fixed 6 uA)
* a soft output limit that puts the small-signal gain at 80 dB at the measured swing
* an output common mode that follows vcm through a first-order lag of the measured common-mode bandwidth
* the input capacitance from each input to vss
* the supply current, drawn from vdd and through ibias (a 0.88 V, 2 uA load), scaled with the reference current and turned on smoothly with vdd
* an input offset parameter vos, 0 in every section; benches plant offsets with their own sources

It leaves out noise (the loop adds trnoise sources), mismatch, the power-up behaviour, the output common-mode error of the transistor circuit (3.5 to 7.9 mV, doc/opamp1_sizing.rst) and the common-mode error amplifier, whose pins cmfb_out and cmfb_in are only kept so that decks which join them stay valid. Its outputs follow vcm and not the rails while the supply ramps.

Parameters
----------

``make characterise`` runs three own benches on the netlist that signoff extracted with R and C, at the nine points: benches/step.sp (the single-ended slew rates between 20% and 80% of each 0.5 V edge, and the 0.1% settling time of a 1 V differential step in unity feedback), benches/cm_bandwidth.sp (the output common mode following vcm, -3 dB) and benches/input_cap.sp (the current into inp under the open-loop differential drive of the ac bench at 10 kHz). No sign-off bench prints these. ``make model-params`` (opsizer.model) then takes the DC gain, unity-gain frequency, phase margin, swing and supply current from spec/values.csv of the last ``signoff run signoff/opamp1.toml`` and the rest from build/characterise/values.csv, and writes models/opamp1.params.toml and models/opamp1.lib. Both files say in their first lines that they are generated, by which command, from which files (with their sha256) and of which commit. A missing or garbled values file, a missing point, a missing figure or a figure in another unit stops the generator with exit 1 and a message that names it (tests/test_model_params.py).

The committed files come from the sign-off run of commit 7d3a98e (doc/opamp1_sizing.rst, section After extraction) and from ``make characterise`` on its extracted netlist, about 5.5 minutes on three cores. At the three corners:

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt, 27 C
     - ss, 85 C
     - ff, 0 C
   * - gain_db (dB)
     - 104.12
     - 103.45
     - 103.64
   * - ugb (MHz)
     - 4.608
     - 3.652
     - 5.502
   * - pm (deg)
     - 67.55
     - 68.91
     - 65.86
   * - swing (V, differential)
     - 5.656
     - 5.578
     - 5.687
   * - slew_rise (V/us)
     - 1.579
     - 1.514
     - 1.777
   * - slew_fall (V/us)
     - 0.443
     - 0.427
     - 0.461
   * - cm_bandwidth (MHz)
     - 0.711
     - 0.536
     - 0.945
   * - cin (fF)
     - 477
     - 451
     - 498
   * - idd (uA)
     - 73.41
     - 73.35
     - 73.54

The 0.1% settling time is measured with the slew rates, 1.148 to 1.186 us over the nine points, but it is no parameter of the model.

Comparison with the extracted netlist
-------------------------------------

``make model-check`` (opsizer.modelcheck, part of ``make test`` after the sign-off) runs the ac, loop, step, swing and supply benches at tt, 27 C on the model's tt_27 section and on the netlist that signoff extracted with R and C, with the same 5 pF loads, and compares each figure once. The swing bench seeds its later runs from the transistor netlist's internal nodes only where they exist, and reads the same figures on the transistor netlist as before. A run in the work tree on the extracted netlist of the design of commit 7d3a98e (45 s):

.. list-table::
   :header-rows: 1

   * - Figure
     - Model
     - Extracted
     - Tolerance
     - Result
   * - DC gain (dB)
     - 104.1
     - 104.1
     - 1 dB
     - agrees
   * - unity-gain frequency (MHz)
     - 4.613
     - 4.608
     - 10%
     - agrees (0.1%)
   * - phase margin (deg)
     - 67.45
     - 67.55
     - 3 deg
     - agrees
   * - slew rising (V/us)
     - 1.577
     - 1.579
     - 10%
     - agrees (0.1%)
   * - slew falling (V/us)
     - 0.434
     - 0.443
     - 10%
     - agrees (2.2%)
   * - 0.1% settling (us)
     - 0.972
     - 1.163
     - 10%
     - misses by 16%
   * - swing (V)
     - 5.641
     - 5.656
     - 10%
     - agrees (0.3%)
   * - supply current (uA)
     - 73.41
     - 73.41
     - 2%
     - agrees

The settling time misses. Both outputs follow the same course until the falling output ends its slew near 1.6 us after the step: there the transistor netlist overshoots the differential output by 7 mV and recovers within 0.1 us, while the model comes out of its slew limit without overshoot and enters the 1 mV band about 0.19 us earlier. opamp1's falling slew is set by its output sink, after the compensation, while the model's limit sits on its dominant pole. A limit after the dominant pole, with the dominant node allowed 1.2 times the rate, read 1.20 us in a trial outside the repository, but it also lowered the falling slew by 9%, and a factor fitted to one figure at one point is not a model of the circuit, so it was not taken. The check lists settle_us as a known miss: a listed figure that comes to agree fails it, and adc:view:veriloga stays in signoff/pending with this figure.

opsizer.modelcheck's own tests (tests/test_modelcheck.py) put each figure just inside and just outside its tolerance, halve and double the unity-gain frequency, swap the rising and falling slew rates, and leave out a figure or a file, and each of these fails. tests/test_model.py checks the model against its own parameters in the same benches: gain within 0.1 dB, unity-gain frequency within 1%, phase margin within 0.5 deg, slew rates within 5% (a factor of 2 or a swap fails), the swing's edges within 2 mV, and the common-mode bandwidth and input capacitance within 1%. It also checks that a plain ``.op`` with no starting guesses converges with the outputs at vcm, that a switched-capacitor integrator with ideal switches and 1 ns edges runs ten periods and transfers the ideal charge within 0.5%, and that a supply ramp of 10 us ends at vcm.

Run time
--------

One copy of the first integrator with its d_cosim control, 36 periods of 5.2 us at tt, 27 C (own runs of a deck built from benches/integrator1_pair.inc, outside the repository): the model took 17.5 s, opamp1 extracted with C only 90.3 s and with R and C 581.7 s, one run each, a ratio of about 5 and 33. The model's run takes about 14% more time points than the transistor netlist's, and most of its time goes to the network's transistors and the control. The machine was shared with other runs, and a model run with other parameters took 24.2 s.
