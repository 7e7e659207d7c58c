Conversion filters
==================

The modulator delivers one bit per clock period, and a conversion lasts N = 2048 periods. Two filters turn that bit stream into a result. sum3 (rtl/sum3.v) forms the triple sum of equation (2) of the paper, which gives the plain incremental estimate of the input. sinc4 (rtl/sinc4.v) is the fourth-order sinc decimator of equation (4) with M = 512, whose notches at multiples of fs / M reject the line frequency. Both are cleared at the start of every conversion and then take one bit per period.

In both blocks a bit of 1 stands for +1 and a bit of 0 for -1, the sign of the reference that the DAC feeds back in that period. The Python model in opsizer/modulator.py uses the same mapping (``modulator.signs``).

sum3
----

sum3 is three accumulators in cascade. On every clock edge with ``step`` high, the first adds d_k, the second adds the value the first held before the edge and the third adds the value the second held before the edge. After n steps from ``clear``, ``total`` therefore holds exactly the triple sum of equation (2), the sum over m < n, l < m and k < l of d_k. The input estimate is

   Vin / Vref = 6 x total / ((n - 2)(n - 1) n)

which at n = 2048 means dividing by 1 429 559 296. For example, a stream of 2048 ones gives a total of 1 429 559 296 and an estimate of exactly +1. The 2/3 gain of the input stage is not taken out here, so the estimate is that of the loop input.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Function
   * - clock
     - input
     - 1
     - modulator clock, one edge per period
   * - clear
     - input
     - 1
     - synchronous clear of all three stages at the start of a conversion, wins over step
   * - step
     - input
     - 1
     - take the bit on data at this edge
   * - data
     - input
     - 1
     - modulator bit, 1 for +1 and 0 for -1
   * - total
     - output
     - 32, signed
     - the triple sum after the steps taken since clear

The widths are set by an all-ones or all-zeros stream, which drives each stage to its largest magnitude.

.. list-table::
   :header-rows: 1

   * - Stage
     - Largest magnitude after n steps
     - At n = 2048
     - Width (signed)
     - First n that wraps
   * - first
     - n
     - 2048
     - 13
     - 4096
   * - second
     - n(n - 1) / 2
     - 2 096 128
     - 23
     - 2897
   * - third (total)
     - n(n - 1)(n - 2) / 6
     - 1 429 559 296
     - 32
     - 2346

So a conversion may run up to 2345 periods before total can overflow.

sinc4
-----

sinc4 is a Hogenauer decimator with four integrators at the clock rate and four combs with a delay of one decimated sample. The four integrator adders are chained within one period instead of each stage being registered, so the filter has no extra latency. The result latched after exactly 4 M = 2048 steps from ``clear`` is then the first that has seen the whole impulse response (4 (M - 1) + 1 = 2045 taps), and ``valid`` is asserted with it. Every stage wraps modulo 2^WIDTH. This is harmless because the combs take differences, and the final value always fits the width.

The filter has a DC gain of M^4 = 2^36. No scaling hardware is built. The unity-gain value is result / 2^36, in other words the binary point sits 36 bits up, and the top bits can be taken as the output word when fewer are needed.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Meaning
   * - DECIMATION
     - 512
     - M, a power of two
   * - INPUT_WIDTH
     - 2
     - width of the signed sample, 2 for the bit stream mapped to +1 and -1
   * - WIDTH
     - INPUT_WIDTH + 4 log2(M)
     - local, 38 at the defaults

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Function
   * - clock
     - input
     - 1
     - modulator clock
   * - clear
     - input
     - 1
     - synchronous clear of integrators, combs, phase and flags, wins over step
   * - step
     - input
     - 1
     - take the sample at this edge
   * - sample
     - input
     - INPUT_WIDTH, signed
     - input sample, 2'b01 for a bit of 1 and 2'b11 for a bit of 0
   * - result
     - output
     - WIDTH, signed
     - decimated output, DC gain 2^36, updated every M steps
   * - strobe
     - output
     - 1
     - high for the one period after each new result
   * - valid
     - output
     - 1
     - high from the fourth result on, until clear

For example, a stream of all ones gives a fourth result of 68 719 476 736 = 2^36, which is +1 after scaling. The first three results come from a partly filled filter and are not conversion results.

Verification
------------

``python3 -m pytest tests/test_rtl_filter.py`` generates the inputs, compiles each testbench with ``iverilog -g2012`` in a temporary folder, runs it with ``vvp -N`` and compares its printed results with the numpy models in opsizer/modulator.py. Each testbench counts its checks with rtl/tb/check.vh, prints one line ``N passed, N failed`` and ends through ``$fatal`` when a check failed, so vvp exits with 1. The tests fail when iverilog, vvp, yosys or patch is missing, and when a run prints no count or more than one. Yosys synthesises sum3 and sinc4 and the test asserts that no latch is inferred and that the flip-flop count is the expected one (68 and 356).

.. list-table::
   :header-rows: 1

   * - Testbench
     - Inputs
     - Checks
   * - rtl/tb/sum3_tb.v
     - a random stream, all ones, all zeros and the loop streams of six DC inputs
     - total after every step against the Python triple sum, a clear with step high, three periods without a step
   * - rtl/tb/sinc4_tb.v at INPUT_WIDTH = 16
     - the constants 12345 and -32768, a sine at fs / M and one at fs / 2M (amplitude 100, rounded), random samples
     - every result against the integer convolution with the taps of equation (4), strobe after every step, valid, a clear and a pause of five periods
   * - rtl/tb/sinc4_tb.v at INPUT_WIDTH = 2
     - the loop streams at 0.5 and -0.3 and a random stream
     - as above
   * - rtl/tb/appendix_a_tb.v
     - fractal at its default order with L0 = 1, 4 and 64
     - equation (6) and the offset cancellation, see below

The loop model is the discrete-time low-distortion loop of equation (1) with three delaying integrators, b = c1 = c2 = 0.25, and feed-forward weights a1 = 3.2017, a2 = 4.6427 and a3 = 2.9018 into the quantizer, which also sees the input. These weights give a maximally flat noise transfer function with three zeros at DC and a gain of 1.5 at fs / 2 (poles at 0.661 and 0.769 +- 0.284j). The integrator states stay below 0.5 Vref for every DC input within +-2/3 Vref, so the third integrator is within Vref at the end of the conversion, which equation (3) assumes. The half LSB of equation (3) is then 4.48e-8 Vref at n = 2048, and the estimate from total must be within it.

.. list-table::
   :header-rows: 1

   * - Loop input (Vref)
     - total at n = 2048
     - Estimate error (Vref)
   * - 0
     - 0
     - 0
   * - 0.1234567
     - 176 488 678
     - 3.4e-9
   * - -0.3
     - -428 867 794
     - -3.6e-9
   * - 0.5
     - 714 779 656
     - 5.6e-9
   * - -0.62
     - -886 326 768
     - -3.1e-9
   * - 0.66
     - 943 509 140
     - 3.2e-9

For sinc4 the DC results must be exactly 12345 x 2^36 and -32768 x 2^36. The sine at fs / M must give a result of exactly 0, since the rounded sine repeats every M samples with a mean of zero. Both sine results must lie within 0.5 of the unrounded sine passed through H(z), because rounding moves a unity-gain filter with positive taps by 0.5 at most. At fs / 2M the gain is 0.164, so that result is clearly not in a notch. On the loop streams sinc4 is within 2^-20 of the input.

Appendix A check
----------------

appendix_a_tb.v drives three delay-free integrators in integer arithmetic with a unit offset. The offset is -1 in a period in which ``inv`` of fractal is high and +1 otherwise, and the integrators are v1(k) = v1(k - 1) + offset, v2(k) = v2(k - 1) + v1(k) and v3(k) = v3(k - 1) + v2(k) for periods k = 1, 2, and so on after clear. There are three fractal instances with L0 = 1, 4 and 64, each left at the default order, which is 3 in rtl/fractal.v. Each runs 2048 periods.

At L0 = 1 the first four periods must read v1 = 1, 0, -1, 0 and v2 = 1, 1, 0, 0, which is equation (6). S3 starts with S2, so these are the same values as those of the appendix. After every multiple of 8 L0 periods all three outputs must be zero, which gives 256, 64 and 4 points for the three hold lengths and 980 checks in all.

tests/faults/generator_s2.patch sets the default order of fractal to 2. The test applies it to a copy of fractal.v and the testbench in a temporary folder and runs the testbench there. With S2, v1 and v2 still cancel after every multiple of 4 L0 periods, but v3 keeps a residue that grows with every repetition (4 after 8 periods at L0 = 1, 4 194 304 after 2048 periods at L0 = 64). The test requires that the run fails with exactly the 324 v3 checks failed and no other.
