Simulation budget
=================

The plan sets the sign-off budget of the VCO quantizer in counts: at most 400 device instances
in the extracted block on each kit, 12,000 accepted time points in a corner run of the quantizer
bench and 8,000 in a mismatch sample run, 34 runs per kit (seven corners, 20 mismatch samples and
the fault's seven), and CI within 60 minutes on two cores. A time measured on these shared
machines moves by a factor of two with the load, so no row of the specification bounds one.
Times are benchmarks, run on a quiet machine beside a fixed reference deck and quoted as a ratio
to it (Benchmark, below).

The block is not drawn yet, so we measured ngspice on the extracted ring core, which holds the
fast ring that sets the time step, and projected the block from it. Method, Convergence and Cost
come from the timing runs of 2026-12-20 on the first draw of the ring core (ngspice 45, one
thread, the sign-off .spiceinit), each named in the tables. Those run folders were scratch space
and are not kept. Counts, Benchmark and Two cores come from the core with one unit source a
trim LSB that ``make demo`` draws today, and each names its runs.

The first draw had one row under both MIMs and was sized with the third review's 2.5 fF of wiring
on each ring node. Its stage outputs carried 10 to 15 fF, so its ring ran far below the
prediction, as the first table shows. The ring core was then redrawn, with the ring stages in a
row of their own, and sized again (doc/design_review.rst, Ring core). The drawn core holds 313
transistors and 2 MIM capacitors. The cost per ring cycle per transistor, on which the projection
rests, does not depend on which draw was timed. The convergence figures were taken on the first
draw's real ring periods.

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

Counts
------

The first extracted ring core held 315 device instances when each of its 89 unit sources had a
switch of its own, and 238 with one switch for each trim bit. Sized on the wiring of its own
drawn layout, its trim LSB became two 1 um sources and the core 343 devices, 170 of them unit
sources. Each trim LSB is now one device of a width that the device tables hold exactly (2 um on
SKY130), and the core holds 232 device instances (230 transistors and 2 MIM capacitors) and 585
parasitic capacitors in the netlist that the sign-off run of this change simulates (its
netlists/ring_core.spice). The groups below are counted in the schematic netlist that the LVS
matches, cell by cell, and add up to the extracted count.

.. list-table:: Extracted ring core devices by group, SKY130
   :header-rows: 1

   * - Group
     - Devices
     - Before (343)
     - What sets the count
   * - Tail sources
     - 82
     - 170
     - 19 base and 63 trim LSBs, one device each
   * - Tail switches
     - 12
     - 11
     - each bit's units share one switch of 1.26 um a unit, in fingers of at most 13 um
   * - Enable gates
     - 28
     - 28
     - a NAND of PHI3 and the bit for each of the base and six trim bits
   * - Bias
     - 7
     - 25
     - one replica, one I_CM stack of 5 and the VB decoupling MIM
   * - Ring stages
     - 56
     - 56
     - seven stages of two drivers and two keepers a side
   * - Restorer
     - 17
     - 23
     - 3 tail and 3 boost units of the replica device, the boost switch, the pfet pair and its
       loads, and two inverters
   * - Level shifter
     - 30
     - 30
     - C_F, the VIN, VCM and hold switches, and the gates that make EN and the phases

The tail sources cannot shrink further without a wider unit, which would lower the density and
widen the tail (Extraction). The ring stages and the enable gates are the circuit itself, except
that the base tail's enable gate, whose two inputs are both EN, could be an inverter, two devices
fewer.

The phase sampler and the cycle counter are drawn as cells of their own, and their extracted
netlists hold 15 and 108 devices (N = 3), so the block comes to 445 with the ring core.

.. list-table:: Extracted sampler and counter devices by group, SKY130, N = 3
   :header-rows: 1

   * - Group
     - Devices
     - What sets the count
   * - StrongARM latches
     - 63
     - seven latches of nine devices: tail, pfet pair, cross-coupled pairs and two clearing switches
   * - SR latches
     - 42
     - seven latches of six devices: two writing nfets and a pair of inverters
   * - Counter A
     - 54
     - three toggle flip-flops of 18 devices: two static latches with clocked feedback
   * - Register B
     - 24
     - three static latches of 8 devices, written through a transmission gate
   * - Count latches
     - 24
     - six clocked inverters, which hold only while CLK is high
   * - Clock inverters
     - 6
     - CKA twice for the first stage, and CLK inverted for the samplers and the count latches

Extraction
----------

Magic writes one device for each drawn channel, and signoff's netlist keeps them as Magic writes
them. We drew four 1/0.5 um pfets in parallel on separate diffusions, the same four as fingers of
one diffusion, the fingers again with their gates joined in poly, and one 4/0.5 um pfet, and ran
``signoff extract`` on each. The first three gave four device lines of w=1 each and the last one
line of w=4. No line carries m or nf. signoff's LVS merges parallel devices and compares their
total width, so it accepts a schematic of w=1 m=4 against all four drawings. Only a wider finger
removes devices from the simulated netlist.

A wider finger does not carry the current of the narrow ones. At the tail's gate drive
(benches/review/tail_width.sp, 0.95 V, L = 0.5 um, tt) a pfet of 32 um carries 0.32 times the
current per um of a 1 um one at 27 C, 0.22 times at -40 C and 0.57 times at 125 C, and at 0.85 V
a 2 um pfet carries 0.54 times the current per um of a 1 um one at 27 C. A trim bit drawn as one
wide finger would therefore break the binary weights, by an amount that moves with temperature.
So the LSB is one device of the sizing's unit width, each bit 2^b of them, and the replica, the
I_CM stacks and the restorer's tail use the same device. The device tables sweep the pfet at 2,
2.5 and 3 um at the source length, and the sizing reads the unit's figures from the sweep of its
own width, so no unit is interpolated between widths. A 2 um unit lowered the SKY130 density from
the 384 nA/um that the gain allows to 364 nA/um, where the LSB needed 1.89 um. A 3 um unit would
have taken it to about 240 nA/um and widened the tail by half.

The ring bench prints the accepted time points and Newton iterations of its run, which do not
depend on the machine. At 150 steps per predicted ring cycle its six transients hold 28,189 to
28,872 points, 3.2 to 3.3 iterations each, because the step is bounded over every transient, the
slow I_CM one included. The count of points follows the predicted periods and not the devices:
the core of 343 devices held 28,224 to 28,854.

.. list-table:: Ring bench counts on the core of 232 devices, from ``signoff run signoff/vco_quantizer_sky130.toml`` on the ``make demo`` build of this change
   :header-rows: 1

   * - Corner
     - Accepted time points
     - Iterations
   * - tt
     - 28 328
     - 91 459
   * - ss_cold
     - 28 189
     - 91 465
   * - ss_hot
     - 28 564
     - 91 053
   * - ff_cold
     - 28 360
     - 92 475
   * - ff_hot
     - 28 754
     - 91 049
   * - sf_cold
     - 28 274
     - 92 578
   * - fs_hot
     - 28 872
     - 94 663

Benchmark
---------

``benches/budget/ring.py RUN --pairs 3 --core C`` copies the ring bench deck, the header and the
extracted netlist of one corner of a finished sign-off run, with the run's ngspice start-up file,
and runs it in turn with benches/budget/reference.sp on one core. The reference is an 11-stage
inverter ring of 22 SKY130 devices at tt over 200 ns with a 5 ps step bound, 40,010 accepted time
points and 122,393 iterations. The script fails when a run's counts differ from the other runs or
from the sign-off run's, so it always times the work that signoff did. It reports CPU time,
because no other job shared the cores.

The three corners below ran at once on cores 5, 6 and 7 of an 8-core machine (Intel Xeon at
2.0 GHz), with nothing else running, on the runs of the Counts table (the core of 232 devices).

.. list-table:: Ring bench beside the reference, 3 pairs, CPU seconds (median, min to max)
   :header-rows: 1

   * - Corner
     - Ring bench
     - Reference
     - Ratio, pair by pair
   * - tt
     - 99.8 (94.7 to 116.1)
     - 17.3 (14.7 to 17.5)
     - 6.44 (5.77 to 6.63)
   * - ss_cold
     - 101.1 (100.2 to 125.3)
     - 13.4 (13.1 to 14.6)
     - 7.74 (7.45 to 8.56)
   * - ff_hot
     - 101.1 (97.3 to 119.9)
     - 13.3 (12.9 to 16.3)
     - 7.34 (7.31 to 7.82)

One run of the ring bench on this core costs about seven reference decks, against ten on the
core of 315 devices that the same script timed earlier on a machine of the same kind (186 to
188 s beside a reference of 17.7 to 18.3 s, at 28,051 to 28,524 points). The counts of points
and iterations barely moved, so the ratio follows the devices: 232 over 315 is 0.74, and 7.3
over 10.2 is 0.72. Both decks come to about 4.8 us per iteration and device on this machine
(1.11 ms per iteration over 232 devices, 0.109 ms over 22), so the 585 parasitic capacitors add
little. On a machine where the reference takes 17 to 20 s, the same is 6.3 to 7.4 us, and the
ring bench takes about 125 to 150 s a corner on one core.

Two cores
---------

``CI=true HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`` on a clean clone of 45104cf, the
commit of the core of 232 devices, passed in 2,073 s on cores 0 and 1, with nothing else running
on the machine's other cores. The same command on the core of 315 devices (e05d977) passed in
2,572 s:

.. list-table::
   :header-rows: 1

   * - Stage
     - 45104cf, seconds
     - e05d977, seconds
   * - venvs
     - 71
     - 96
   * - build
     - 188
     - 127
   * - datasheets
     - 0
     - 0
   * - signoff
     - 567
     - 844
   * - verify
     - 970
     - 1,245
   * - tests
     - 276
     - 259

The build now draws and extracts the ring core three times (``kawcap passes``). The sign-off
stage runs the ring, shifter and leakage benches at seven corners, two runs at a time on the two
cores. The verify stage is mostly the schematic ring check of both kits at seven corners, which CI
drops to tt once both kits' extracted predictions are signed off.

Projection
----------

The quantizer bench bounds the fine step only where PHI3 is high, at 100 steps a ring cycle on
SKY130, which held every figure of the ring core within 0.26 % (Convergence). The inputs and the
counts they give:

.. list-table::
   :header-rows: 1

   * - Quantity
     - Projection
     - Budget
   * - Devices in the extracted block
     - 445: 232 in the ring core, 105 in the seven samplers and 108 in the cycle counter, each
       as extracted (Counts). The estimate before the samplers and counter were drawn was about
       425
     - 400
   * - Accepted time points, corner run
     - about 9,500: 92 ring cycles with PHI3 high at 100 points, and a few hundred at I_CM.
       One bound over the whole transient would give 25,000 to 28,500
     - 12,000
   * - Accepted time points, sample run
     - about 7,000: 67 fast cycles at 100 points, and a few hundred at I_CM
     - 8,000
   * - Runs per kit
     - 34
     - 34

The cost per iteration and device is 6.3 to 7.4 us on a machine where the reference takes 17 to
20 s (Benchmark). At 3.2 iterations a point (the ring bench's) and 400 devices, a SKY130 corner
run then costs 77 to 90 s of one core and a sample run 56 to 66 s. With the seven fault runs at
the corner-run cost, one kit's 34 runs take 37 to 43 core-minutes. SG13G2 holds its frequency at
50 steps a cycle, half the points, but the plan measured 2.4 times the SKY130 cost per device on
the schematic ring (its PSP model runs through OSDI), which gives 44 to 52 core-minutes a kit.
Both kits come to 40 to 47 minutes on two cores at 400 devices, and 44 to 52 at the 445 drawn
now. The venvs, the build, the datasheets and the tests took 9 minutes in the two-core run of
45104cf (Two cores), and the schematic ring check at tt alone would take about 3, so CI comes to
about 56 to 64 minutes on such a machine at 445 devices, and 52 to 59 at 400. The sampler, offset
and counter benches of the cells themselves took the sign-off stage of the two-core CI from 687 s
(86dd5ab) to 885 s (0815109) on this machine; like the ring core's benches they leave the sign-off
configuration once the quantizer bench measures the same effects. We have no extracted SG13G2
figure yet, and the projection is to be redone from the extracted block before its bench is
tuned.

Verdict
-------

The time points close: about 9,500 and 7,000 against 12,000 and 8,000. The ring core closes its
own count at 232 devices, but with the samplers and the counter drawn the block holds 445 against
400. Dynamic flip-flops do not hold at 125 C at the I_CM rate, and ratioed latches were not
written at ss_cold (doc/design_review.rst, Phase samplers and cycle counter), so the 45 devices
must come from the SR latches (42, if Q is read while CLK is high as CA and CB are) or from the
plan. On a machine where the reference takes 17 to 20 s, CI then fits 60 minutes on two cores
only at the fast end: at 445 devices and the slow end it is about 4 minutes over, at 400 devices
it fits with about 1 minute to spare. The sign-off runs are 75 to 80 % of it, and
half of them are the specification's 20 mismatch samples a kit, which stay. The levers that
remain, with their effect on a corner run:

.. list-table::
   :header-rows: 1

   * - Lever
     - Effect
   * - Few devices at the ring's rate
     - every device is evaluated at every iteration, so each 100 devices cost about 20 s of a
       SKY130 corner run where the reference takes 17 to 20 s
   * - A short bench
     - each 0.1 us of PHI3 high holds about 11.5 cycles, 1,150 points and about 10 s
   * - The step in the slow phases
     - bounded only by the truncation error, so the I_CM phases stay at a few hundred points
   * - Solver options
     - KLU is taken; bypass=1 moved code 63 by 3.1 % and is ruled out

Ring bench settings
-------------------

kawcap/bench/ring.py now takes ``.option trtol=2 klu`` and 150 steps per predicted ring cycle.
The study found 100 real steps a cycle within 0.26 % and 50 outside 0.5 %. The bench counts steps
per predicted cycle, and on the redrawn core the ring runs up to about 40 % faster or slower than
the prediction at the seven corners (build/sky130/verify_extracted.md), so 150 keeps at least 100
real steps a cycle. The transients also run three times the predicted length at I_CM and twice in
phi3, so that a slow ring still fills its windows. A transient length and step taken from a first
short run that measures the ring would serve a model that is further off.
