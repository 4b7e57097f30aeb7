Simulation budget
=================

Sign-off of the VCO quantizer takes about 41 ngspice runs per kit of the extracted block. These
are seven corners of the quantizer and levels benches, 20 mismatch samples and seven fault runs.
The plan allows 75 s per run and 60 minutes of CI on 2 cores. The block is not drawn yet, so we
timed ngspice on the extracted ring core, which holds the fast ring that sets the time step, and
projected the block from it.

Every figure below comes from the timing runs of 2026-12-20 (ngspice 45, one thread, the sign-off
.spiceinit), each named in the tables. The run folders were scratch space and are not kept.

The runs timed the first draw of the ring core: one row under both MIMs, sized with the third
review's 2.5 fF of wiring on each ring node. Its stage outputs carried 10 to 15 fF, so its ring ran
far below the prediction, as the first table shows. The ring core was then redrawn, with the ring
stages in a row of their own, and sized again (doc/design_review.rst, Ring core). The drawn core
now holds 313 transistors. The cost per ring cycle per transistor, on which the projection rests,
does not depend on which draw was timed. The convergence figures were taken on the first draw's
real ring periods.

Method
------

We ran the ring bench deck (kawcap.bench.ring and benches/ring/ring_core.sp, stage 0 skewed by
its .ic) on ring_core as the sign-off tool extracts it. The netlist holds 287 transistors, 2 MIM
capacitors and 609 parasitic capacitors. The extraction, the ss_cold and ff_hot model headers and
sizing.json were copied once and held for every run. The deck runs four transients, I_CM with
PHI3 low and codes 0, 32 and 63 with PHI3 high. Each transient is timed by the CPU time of the
ngspice process between transients, and the time-point and iteration counts come from rusage.
Many other jobs shared the 8 cores, so we compare settings by their iteration counts, which do not
depend on load, and quote CPU seconds as measured. The 800-step references were stopped from
outside part way and finished transient by transient (ss_r800m from ss_r800 and ss_r800_c63,
ff_r800m from ff_r800 and ff_r800_c0, _c32 and _c63). Each transient starts from its own operating
point, and repeated runs gave the same figures to every digit, so the parts stand for one run.

The extracted ring runs at 14 to 46 % of the sizing's prediction with wiring, while the schematic
runs 1.5 to 2.9 times faster than the prediction.

.. list-table:: Ring frequency in MHz, measured (predicted with wiring)
   :header-rows: 1

   * - Netlist, corner
     - Run
     - I_CM
     - Code 0
     - Code 32
     - Code 63
   * - Extracted, ss_cold
     - ss_r800m
     - 0.090 (0.634)
     - 10.6 (44.9)
     - 46.7 (155.9)
     - 71.5 (253.6)
   * - Extracted, ff_hot
     - ff_r800m
     - 0.448 (1.49)
     - 29.0 (78.0)
     - 106.5 (237.5)
     - 166.8 (366.8)
   * - Extracted, tt
     - tt_s200b
     - 0.149 (0.922)
     - 15.5 (58.0)
     - 67.7 (191.5)
     - 103.0 (306.0)
   * - Schematic, tt
     - sch_tt_s200b
     - 1.74 (0.922)
     - 166.8 (58.0)
     - 335.3 (191.5)
     - 458.8 (306.0)

The bench sizes each transient and its step from the predicted period. On the extracted core its
windows therefore hold too few ring cycles, and the bench stops with "rising crossings" at tt,
ss_cold and ff_hot. The tt figures above come from the last cycles that were simulated. For the
convergence study we replaced the predicted frequencies by the measured ones, so every transient
holds 15 settling and 10 measured cycles of the real ring, and "steps per cycle" counts real
periods. The reference is 800 steps per cycle with the same options. A setting passes when every
frequency and every rail stays within 0.5 % of the reference at both corners.

At ff_hot the restorer's clock missed all 10 measured cycles at codes 32 and 63 in every run,
the reference included. This is a result of the circuit, not of the step.

Convergence
-----------

The deltas are in percent of the reference. The rail column gives the largest rail delta of the
four transients. Iterations and CPU seconds are the sums over the four transients.

.. list-table:: ss_cold, against ss_r800m (416 830 iterations, 970 s)
   :header-rows: 1

   * - Steps per cycle, options
     - Run
     - I_CM
     - Code 0
     - Code 32
     - Code 63
     - Rail
     - Iterations
     - CPU s
     - Result
   * - 200, trtol=2 (bench default)
     - ss_r200
     - -0.26
     - -0.18
     - +0.01
     - +0.01
     - 0.01
     - 119 053
     - 308
     - pass
   * - 100, trtol=2
     - ss_r100
     - -0.20
     - -0.19
     - +0.07
     - +0.03
     - 0.02
     - 76 138
     - 198
     - pass
   * - 50, trtol=2
     - ss_r50
     - -2.70
     - -0.61
     - +0.07
     - +0.08
     - 0.08
     - 81 447
     - 166
     - fail
   * - 200, trtol=1
     - ss_t1
     - -0.27
     - -0.12
     - +0.01
     - +0.01
     - 0.01
     - 121 609
     - 248
     - pass
   * - 200, trtol=2 klu
     - ss_klu
     - -0.21
     - -0.18
     - +0.01
     - +0.01
     - 0.01
     - 119 477
     - 260
     - pass
   * - 200, trtol=2 bypass=1
     - ss_byp
     - -0.25
     - -0.64
     - -2.58
     - -3.11
     - 0.53
     - 118 923
     - 269
     - fail
   * - 200, trtol=2 method=gear
     - ss_gear
     - -0.11
     - +0.10
     - +0.20
     - +0.10
     - 0.03
     - 126 322
     - 307
     - pass
   * - 100, trtol=2 klu (chosen)
     - ss_r100k
     - -0.25
     - -0.09
     - +0.07
     - +0.03
     - 0.02
     - 75 348
     - 115
     - pass
   * - 2 (LTE only), trtol=2
     - ss_r2
     - -2.38
     - -0.22
     - -0.51
     - -1.17
     - 0.07
     - 92 260
     - 171
     - fail
   * - 2 (LTE only), trtol=0.3 klu
     - ss_r2t03
     - -0.68
     - -0.08
     - +0.09
     - +0.03
     - 0.03
     - 147 872
     - 235
     - fail
   * - 2 (LTE only), trtol=2 reltol=1e-4 klu
     - ss_r2rel
     - -0.41
     - -0.05
     - +0.03
     - +0.04
     - 0.02
     - 166 365
     - 256
     - pass

.. list-table:: ff_hot, against ff_r800m (413 442 iterations, 757 s)
   :header-rows: 1

   * - Steps per cycle, options
     - Run
     - I_CM
     - Code 0
     - Code 32
     - Code 63
     - Rail
     - Iterations
     - CPU s
     - Result
   * - 200, trtol=2 (bench default)
     - ff_r200
     - -0.08
     - +0.06
     - -0.00
     - -0.02
     - 0.01
     - 108 725
     - 290
     - pass
   * - 100, trtol=2
     - ff_r100
     - -0.26
     - +0.06
     - -0.01
     - -0.09
     - 0.04
     - 65 577
     - 149
     - pass
   * - 50, trtol=2
     - ff_r50
     - -0.87
     - -0.02
     - +0.01
     - -0.36
     - 0.16
     - 42 030
     - 97
     - fail
   * - 200, trtol=1
     - ff_t1
     - -0.08
     - +0.03
     - -0.00
     - -0.02
     - 0.01
     - 110 455
     - 229
     - pass
   * - 200, trtol=2 klu
     - ff_klu
     - -0.08
     - +0.06
     - -0.00
     - -0.02
     - 0.01
     - 108 772
     - 240
     - pass
   * - 200, trtol=2 bypass=1
     - ff_byp
     - +0.30
     - -0.05
     - -0.09
     - -0.59
     - 0.24
     - 108 596
     - 249
     - fail
   * - 200, trtol=2 method=gear
     - ff_gear
     - -0.24
     - +0.10
     - -0.02
     - -0.08
     - 0.03
     - 111 543
     - 223
     - pass
   * - 100, trtol=2 klu (chosen)
     - ff_r100k
     - -0.26
     - +0.06
     - -0.01
     - -0.09
     - 0.04
     - 65 565
     - 105
     - pass
   * - 2 (LTE only), trtol=2
     - ff_r2
     - -2.19
     - -0.22
     - -0.42
     - -0.34
     - 0.17
     - 55 721
     - 112
     - fail
   * - 2 (LTE only), trtol=0.3 klu
     - ff_r2t03
     - -0.63
     - +0.04
     - +0.02
     - -0.14
     - 0.07
     - 87 884
     - 151
     - fail
   * - 2 (LTE only), trtol=2 reltol=1e-4 klu
     - ff_r2rel
     - -0.45
     - -0.00
     - -0.06
     - -0.10
     - 0.03
     - 103 017
     - 146
     - pass

The slow I_CM ring is the first figure to move. At 50 steps per cycle it reads 2.7 % low at
ss_cold, and the restorer misses three cycles that the reference does not. Steps of 10 per cycle
and the LTE control alone (2 per cycle) give the same I_CM error. At 50 steps the I_CM transient
also rejects so many steps that the ss_cold run costs more iterations than at 100.

The options behave as follows.

- trtol=1 gives the same figures as trtol=2, because the maximum step and not the truncation
  error sets the step at 100 and 200 steps per cycle.
- KLU took effect ("Using KLU as Direct Linear Solver" in the log, the default in this build is
  Sparse 1.3) and gives the same figures. ngspice's breakdown puts matrix factor and solve at
  12 to 13 % of the analysis with KLU against 16 to 19 % with Sparse. Run side by side, the KLU runs
  took 19 to 22 % less CPU (ss_r100k 115 s against ss_r100s 147 s, ff_r100k 105 s against
  ff_r100s 129 s), but most of that difference lies in device load time and so in the machine.
- bypass=1 took effect (the iteration counts change) and moves code 63 by 3.1 % at ss_cold, so
  it is ruled out.
- Gear passes but costs a few percent more iterations than trapezoidal.

The bench as written, with steps from the predicted period and its figures read over the last
cycles simulated, moved by at most 0.016 % between 200 and 800 steps (ss_cold_s200 against
ss_cold_s800, ff_hot_s200 against ff_hot_s800). On the extracted core its 200 predicted steps are
440 to 1 410 real steps per cycle. That result
says nothing about 200 real steps per cycle.

We chose 100 steps per cycle with trtol=2 and KLU. It holds 0.25 % at ss_cold and 0.26 % at
ff_hot, with 37 to 40 % fewer iterations than the bench default.

Cost
----

Device evaluation dominates. ngspice puts 68 to 72 % of the analysis in the device load, 12 to
19 % in factor and solve and 3 to 4 % in truncation error. The cost per us is the iteration count
per us times the CPU time per iteration. The iteration count is fixed by the setting and the
ring frequency, and at 100 steps per cycle a phi3 transient takes 338 to 480 iterations per ring
cycle (395 on average, settling included). The CPU time per iteration was 1.41 to 1.76 ms in the
chosen runs (1.59 ms on average, 5.5 us per transistor), and up to 2.9 ms in runs that shared a
core with other jobs.

.. list-table:: Cost of one ngspice thread at 100 steps per cycle, trtol=2, KLU
   :header-rows: 1

   * - Corner, transient
     - Run
     - Ring MHz
     - Simulated us
     - Iterations
     - Per ring cycle
     - CPU s
     - s per us
     - ms per us per transistor
   * - ss_cold, I_CM
     - ss_r100k
     - 0.090
     - 199.8
     - 12 777
     - 712
     - 18.4
     - 0.092
     - 0.32
   * - ss_cold, code 0
     - ss_r100k
     - 10.6
     - 4.73
     - 24 143
     - 480
     - 34.1
     - 7.2
     - 25
   * - ss_cold, code 32
     - ss_r100k
     - 46.8
     - 1.04
     - 19 543
     - 403
     - 29.4
     - 28.3
     - 99
   * - ss_cold, code 63
     - ss_r100k
     - 71.5
     - 0.653
     - 18 885
     - 405
     - 33.2
     - 50.8
     - 177
   * - ff_hot, I_CM
     - ff_r100k
     - 0.446
     - 40.2
     - 9 122
     - 509
     - 13.7
     - 0.34
     - 1.19
   * - ff_hot, code 0
     - ff_r100k
     - 29.0
     - 1.80
     - 20 894
     - 401
     - 33.0
     - 18.4
     - 64
   * - ff_hot, code 32
     - ff_r100k
     - 106.5
     - 0.488
     - 17 551
     - 338
     - 27.2
     - 55.7
     - 194
   * - ff_hot, code 63
     - ff_r100k
     - 166.6
     - 0.315
     - 17 998
     - 343
     - 31.2
     - 99.0
     - 345

In phi3 the cost is proportional to the ring frequency. It comes to 2.2 ms per ring cycle per
transistor, or 0.25 s per us per transistor at 115 MHz. The I_CM ring costs 0.3 to 1.2 ms per us
per transistor.

Model loading is small. The combined SKY130 library alone parses in 0.22 to 0.26 s of CPU, and the
library with the ring core through its operating point takes 0.83 to 1.0 s of CPU (1.1 to 1.5 s
wall). The bench runs reached their first transient after 1.2 to 2.6 s wall.

We scale linearly with the number of transistors. On the tt deck as written, run side by side,
the extracted core took 1.84 ms per iteration (tt_s200b, 287 transistors, 192 s) and the
schematic 0.60 ms (sch_tt_s200b, 145 device instances, several with m above 1, no parasitics,
87 s). That is 6.4 and 4.1 us per instance and iteration, so the extracted parasitics add about
half to the cost of each device. The block's added cells are extracted too, so we take the
extracted ring core's cost per transistor for the whole block.

Projection
----------

.. list-table:: Inputs
   :header-rows: 1

   * - Input
     - Value
     - Source
   * - Transistors in the block
     - 480 (400 to 500)
     - 287 in the ring core, 77 in seven StrongARM latches, 56 in seven SR latches, about 60 in
       the counter, register and flip-flops
   * - Simulated time per run
     - 2.75 us (2.5 to 3), of which 30 % in phi3
     - a few search codes of 0.3 us and four conversions of 333 ns
   * - Ring frequency in phi3
     - 115 MHz
     - the sizing's start-up frequency, 110 to 117 MHz at the seven corners (an advance of
       1.5 windows of 112 levels in 100 ns)
   * - Cost in phi3
     - 0.25 s per us per transistor
     - 395 iterations per cycle at 1.59 ms, over 287 transistors
   * - Cost outside phi3
     - 0.3 to 1.2 ms per us per transistor
     - the I_CM transients
   * - Model loading
     - 2 s per run
     - first transient reached after 1.2 to 2.6 s
   * - Runs
     - 82 on 2 cores
     - 41 per kit, SG13G2 at the SKY130 cost per transistor

We have no SG13G2 data. Its MOS model differs from SKY130's BSIM4, so the cost per transistor may
differ too.

.. list-table:: Seconds per run and CI minutes on 2 cores (480 transistors, 2.75 us)
   :header-rows: 1

   * - Setting
     - Per run
     - Range
     - CI, 82 runs
   * - 200 steps per cycle, Sparse (bench default), step bounded only in phi3
     - 177 s
     - 134 to 200 s
     - 121 min
   * - 100 steps per cycle, KLU, step bounded only in phi3
     - 103 s
     - 78 to 116 s
     - 70 min
   * - 100 steps per cycle, KLU, step bounded over the whole run
     - 334 s at most
     - 253 to 379 s
     - 228 min
   * - LTE only, trtol=2 reltol=1e-4, KLU
     - 188 s
     - 143 to 214 s
     - 129 min
   * - Plan budget
     - 75 s
     -
     - 51 min

Phi3 makes up 100 s of the 103 s. The LTE-only row takes 1.9 times the phi3 iterations of the
chosen setting (735 against 395 per cycle), but it needs no step bound, so the slow phases stay
cheap without one. The range follows 400 to 500 transistors and 2.5 to 3 us. The clock edges of
the samplers, counter and register outside phi3 are not in the I_CM transients, and we have no
figure for them, but that part of the run would have to grow tenfold to add 10 s.

Verdict
-------

The whole sign-off misses the budget. At the chosen setting a run takes about 103 s against
75 s, and 82 runs take about 70 minutes on 2 cores against 60. Each lever of the plan does the
following at 480 transistors and 2.75 us.

.. list-table::
   :header-rows: 1

   * - Lever
     - Effect per run
     - State
   * - Step control (c)
     - 100 steps per cycle instead of 200 cuts the phi3 iterations by 40 % (177 to 108 s).
       A step bound that holds only in phi3 saves a further 231 s against one bound over the
       whole run. 50 steps per cycle and the LTE control at trtol=2 fail.
     - taken, provided the bench can bound the step in phi3 alone
   * - Solver options (d)
     - KLU saves 3 to 7 % in factor and solve (108 to 103 s) and gives the same figures.
       bypass=1 fails (3.1 %). trtol=1 and Gear save nothing.
     - taken
   * - Few transistors at the ring's rate (b)
     - Every device is evaluated at every iteration, so each 100 transistors cost about 21 s.
       Only 343 transistors would meet 75 s at 2.75 us.
     - not enough alone
   * - A short bench (a)
     - Each 0.1 us of phi3 costs about 12 s, and a search code of 0.3 us at the 30 % share
       about 11 s
     - closes the rest
   * - Left over
     - 28 s per run, which is 0.23 us less phi3 (0.60 us in all) or a mix such as 450
       transistors and 0.62 us of phi3 (73 s)
     - open

If the search holds PHI3 high as the on-chip calibration does, its 0.3 us per code runs at the
fast rate and costs about 36 s per code, so the search length then decides the budget.

Ring bench settings
-------------------

kawcap/bench/ring.py now takes ``.option trtol=2 klu`` and 150 steps per predicted ring cycle.
The study found 100 real steps a cycle within 0.26 % and 50 outside 0.5 %. The bench counts steps
per predicted cycle, and on the redrawn core the ring runs up to about 40 % faster or slower than
the prediction at the seven corners (build/sky130/verify_extracted.md), so 150 keeps at least 100
real steps a cycle. The transients also run three times the predicted length at I_CM and twice in
phi3, so that a slow ring still fills its windows. A transient length and step taken from a first
short run that measures the ring would serve a model that is further off.
