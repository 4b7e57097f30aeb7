Design review
=============

These are the findings of the plan's design review, each with the case that failed, the fix taken
into the plan, and the test or sign-off run that now covers it. A finding whose covering test
belongs to a part that is not drawn yet says "not built yet", and the part stands on
signoff/pending until it is.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - The bench decoded d2 into [14, 28) by construction, so an advance of 30 levels read as 16
       and the halved-tail fault passed the overflow row at every corner.
     - serious
     - The overflow figure comes from the true advance, timed from crossings of a labelled stage
       output. A decode_errors row counts conversions whose decoded d2 disagrees with it. Stage
       outputs are labelled in the top cell.
     - Not built yet: the overflow and decode_errors rows and the halved-tail fault. The ring
       stage already labels OUTP and OUTN on metal (tests/test_layout.py).
   * - A start-up search on mean d2 locked onto the wrong number of cycles (ff_cold codes 1 and 10
       read 21 and 49.1 levels alike, ss code 0 read 20.1 for a true 6.1).
     - serious
     - The search reads the true ring frequency, never the wrapped advance. On chip this is a
       calibration mode with PHI3 held high and a fast CLK.
     - Not built yet: the search unit test on the aliasing numbers, and the overflow row at
       ss_cold and ff_hot.
   * - Node X could not be reset to VB in phi1 (tau of 0.76 us against 60 ns), so two +16 mV
       residues in a row overflowed.
     - serious
     - X is reset to VDD through a switch. A flying capacitor applies VB + G_LS v_res to the tail
       gates in phi3, and VB drives only the level shifter and the I_CM source.
     - The plan has since moved the reset and compare level to VCM. The level shifter cell
       precharges C_F's plate to VCM and holds T at VB, so VB drives only the shifter, the I_CM
       source and the restorer's tail (bias and level_shifter cells, DRC and LVS in signoff).
       The leakage bench drives VIN as a floating C_X, reset to VCM and moved over the whole
       excursion, on the extracted ring core. Not built yet: the quantizer bench with consecutive
       extremes of both signs.
   * - With the ring at full current in every phase, five levels of span needed gm/I_D of 49.6
       (SKY130) and 66 (SG13G2), above the weak-inversion ceiling.
     - serious
     - The ring runs on a small I_CM in phi1 and phi2, so about 18 of 21 levels accrue in phi3. The
       tool refuses a gm/I_D target above the 125 C table value.
     - kawcap size refuses a gm/I_D target above the 125 C table's ceiling and names it
       (tests/test_sizing.py, a target either side of the ceiling); on the default description
       N = 1 and 2 are refused this way on both kits. kawcap verify runs the ring check at all
       seven corners before layout.
   * - Four trim bits over a 2.93 times range left half a step of 1.56 levels, and the phase sum
       reached 7.56 levels against 7.
     - serious
     - The tool checks span + half a step + 3 sigma mismatch + 1 level against 7 levels at every
       corner and the predicted code. The trim has six bits (designs/cdc.toml, vco.trim_bits).
     - kawcap size checks the sum against W/2 at every corner and the start-up code, and names
       the failing term (tests/test_equations.py and tests/test_sizing.py, either side of W/2,
       both orders of corners and terms). Not built yet: the overflow_mismatch_extremes row.
   * - V_ring rises with current, so df/dI lies 5 to 15 % below f/I and the K_VCO prediction could
       not hold 15 %.
     - serious
     - f(I) uses V_ring(I) from the device tables, K_VCO comes from two current points with gm at
       the tail's real V_DS after the switch drop. The tail unit draws that switch in series with
       the source.
     - The hand calculation of K_VCO at tt against the sizing's own figure
       (tests/test_sizing.py, within 5 %) and kawcap verify against the schematic ring at
       every corner. Not built yet: the kvco_prediction row on the extracted block.
   * - 24 runs of 2 minutes per kit could not fit a 60-minute CI on 2 cores.
     - serious
     - One transient per run holds the search and the residue sequence, each run within 45 s,
       each CI stage with its own time-out.
     - .ci/run prints the time of each stage. The quantizer runs are not built yet.
   * - A background re-trim would move d_out by 2.3 to 6.6 LSB until G_D re-converged.
     - serious
     - The trim code changes only between measurements, G_D is rescaled by the ratio of enabled
       tail units and the averages restart.
     - kawcap model's centre study steps the trim code by one at tt between measurements. The
       corrected scheme moves a constant capacitor by at most 0.063 LSB (SKY130) and 0.155 LSB
       (SG13G2), against 1.3 and 1.2 LSB for the paper's scheme (doc/datasheets, from
       make demo; tests/test_model.py holds the corrected figure under 0.2 LSB). Not built
       yet: the calibration logic (cdc:calibration).
   * - The phases left 2.3 ns for all non-overlap gaps.
     - minor
     - 12 ns go to gaps and settling.
     - tests/test_description.py refuses phases longer than the sample period.
   * - At exactly 21 levels a 3 MHz CLK samples only two codes.
     - minor
     - The levels bench holds PHI3 high and clocks at a rate unrelated to the ring.
     - Not built yet: the phase_levels and phase_bubbles rows.
   * - Mismatch ran only at tt.
     - minor
     - overflow_mismatch_extremes runs five samples at ss_cold and ff_hot.
     - Not built yet: the overflow_mismatch_extremes row.
   * - The fault copy could not rebuild the netlist and layout, and halving the replica too would
       cancel the fault.
     - minor
     - The fault has a build step, and the patch halves the tail units only.
     - Not built yet: the halved-tail fault.
   * - signoff refuses a seed set in a deck.
     - minor
     - Benches set no seed.
     - The ring check deck (benches/ring/ring.sp) sets no seed. Not built yet: the quantizer
       benches.
   * - The plain-deck fallback was only in the README.
     - minor
     - Every run logs which netlister wrote each cell.
     - kawcap build names the netlister and package of every netlist it writes. No fallback is
       in use on either kit.
   * - The SG13G2 range bound is 4.4 times the matching bound, and a pair carries sqrt(2).
     - minor
     - The equations say so. The coefficients are read from the kits' mismatch models.
     - tests/test_kits.py reads 0.47 %um (SKY130) and 1 %um (SG13G2). kawcap size prints all
       three C_u bounds; tests/test_equations.py checks them by hand and either side of the
       point where the matching bound takes over.
   * - A whole sign-off takes tens of minutes per kit.
     - minor
     - One issue per cell and kit, with signoff run --only and signoff sim while designing.
     - The CI run.

Second review
-------------

A second reading of the plan and the specification found four more cases, without simulation.
Each was checked with the shortest run that shows it. None of the parts they concern is drawn
yet, so each rule below is what that part must meet when it is built, and each case stands on
signoff/pending under the next-release row it belongs to.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - At C_SENSE = 1 pF the MSB trial lifts X about 0.5 V above VDD. An off PMOS switch on X
       (gate and well at VDD) then conducts, and the DAC has no redundancy to absorb the loss.
       The quantizer bench drives VIN only within the residue span, so it cannot see this.
     - serious
     - Holds. An off 1/0.15 um pfet at ff with X at VDD + 0.5 V draws 2.5 uA at 27 C and
       10.8 uA at 125 C, 2.1 and 9.3 LSB of charge in one 19 ns SAR cycle. Rule: X stays between
       the rails in every trial (reset and compare near mid-rail, with C_F's input plate
       precharged to that level), and the quantizer bench drives VIN over the whole phi2 swing.
       The reset level changes the architecture, so it goes to a fresh review with the level
       shifter.
     - ngspice -b benches/review/x_above_vdd.sp. kawcap size now places VCM to centre the X
       excursion and refuses a design within 3 % of VDD of a rail at any corner
       (tests/test_equations.py, by hand and either side of the margin). The VIN switch is a
       1.5/0.5 um transmission gate, off with its gates at the rails while X stays inside them.
       The leakage bench moves X over the sizing's lowest and highest X at every corner on the
       extracted ring core, and the ring_core_input_leakage row holds the input_leakage bound of
       0.1 LSB there (signoff run). Not built yet: the input_leakage row on the whole block and
       the DAC and CDC bench that drive X over its swing (cdc:top:x_within_rails).
   * - Nothing sets a least VCO gain. For a constant input the OSR-3 mean telescopes to
       (q2[n] - q2[n-3]) / (3 G_D), so a low-gain ring adds no resolution and still passes
       every row.
     - serious
     - Holds. The OSR-3 error is 0.35 LSB rms at the paper's 0.41 level/LSB and 0.85 LSB at 0.1,
       against 0.29 LSB for the SAR alone. It falls below the SAR's at about 0.5 level/LSB, and
       the window allows at most about 0.71. Rule: the sizing engine derives a least gain from
       a target resolution at OSR 3, a row checks it at every corner, and a cycle counter is
       added if the window cannot hold that gain.
     - python3 benches/review/least_gain.py (fixed seed 1, 20,000 trials a gain). The
       description now holds the target (64.2 dB at OSR 3 over 5 pF), kawcap size derives
       1.65 level/LSB from it (tests/test_equations.py by hand) and holds the predicted G_A
       above the larger of that and the specification's 1.7, plus the 15 % prediction error,
       at every corner. kawcap model sweeps G_A from 0.1 to 4 level/LSB and finds the
       quantization share of the target met from 1.654 (SKY130) and 1.649 (SG13G2) level/LSB,
       within 0.3 % of the sizing's 1.653 (doc/datasheets, from make demo;
       tests/test_model.py holds it within 10 % and the OSR-3 error within 10 % of
       0.408 / (3 G_A) at 1, 1.7 and 3 level/LSB). Not built yet: the least_gain row on the
       extracted block.
   * - d_out = d1 + d2 / G_D divides the 21-level centre by G_D. G changes with C_SENSE (G_A
       from 0.41 at 5 pF to 0.63 at 1 pF), so the offset moves from 51 to 33 LSB as the averages
       settle, and a 5 % drift of the phi3 frequency reads as 2.2 LSB.
     - serious
     - Holds by arithmetic on the plan's own numbers. Rule: the calibration measures d2 at zero
       residue for the trim code in use, refreshes it, subtracts it before dividing by G_D, and
       scales G_D for C_SENSE from d1.
     - kawcap model's centre study: at C_SENSE stepping from 5 pF to 1 pF the paper's scheme
       moves a constant capacitor by 19.9 LSB (SKY130) and 19.9 LSB (SG13G2), the corrected
       scheme by 0.096 and 0.152 LSB. A 5 % drift of the phi3 frequency reads as 3.4 and
       2.7 LSB without the correction and 0.136 and 0.141 LSB with d2_0 refreshed
       (doc/datasheets, from make demo; tests/test_model.py). Not built yet: the calibration
       logic (cdc:calibration:centre).
   * - The on-chip search holds PHI3 high, so it sets only the phi3 rate and assumes 3 levels
       from I_CM. Over the 2.4 times spread and the bias tolerance those become 1.7 to 5.1
       levels, so the fast end centres at 23.1 and a 5-level excursion reaches 28.1. The bench
       search reads labelled stage outputs and does not meet this.
     - serious
     - Holds by arithmetic on the plan's spread. Rule: the search also clocks CLK at the sample
       rate with PHI3 low to measure the I_CM advance and aims phi3 at 21 minus it, and the
       bench search uses only the block's ports.
     - Not built yet: the start-up search and the quantizer bench
       (cdc:calibration:startup_search).

Third review
------------

The third review moved the reset and compare level of X to VCM, added a cycle counter and made
the gain a sizing output. The findings below name what covers each one now. The figures quoted
from the sizing come from `make build` on the default description (build/<kit>/sizing.json),
and those from the ring check from `make verify`.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - Two free-running counters power up with an unknown offset, and ngspice starts both from
       its operating point, so a bench would pass what silicon fails.
     - serious
     - B is a register that copies A on the pass through phase index 7.
     - Not built yet: the counters, the decode tests on each side of both exclusion zones and a
       bench start with unequal counter states (SKY130 quantizer issue).
   * - The level restorer was checked at the slowest corner, but the I_CM rail is lowest at
       ff_hot (0.54 V on SKY130 and 0.30 V on SG13G2 in the review's ring).
     - serious
     - kawcap size predicts the rail at I_CM at every corner, raises I_CM until every predicted
       rail is 1.6 times 6 n U_T (the full switching of the restorer's pfet pair, with n from
       that corner's table) and refuses a rail below 6 n U_T. The factor covers the model, which
       read the hot low-current rails up to 38 % high against the ring check. The default
       sizing puts the lowest rail at ff_hot on both kits, and on SG13G2 that corner sets I_CM,
       because the ring's own leakage takes most of it there.
     - The "rail at I_CM" rows of kawcap size, and the rail at I_CM that kawcap verify measures
       on the schematic ring at every corner. The restorer is a pfet pair with its own tail from
       VB and a boost tail while EN is high (restorer cell). The ring bench counts, at every
       corner on the extracted ring core, the ring cycles in which CKA does not rise exactly once,
       at I_CM and at codes 0, 32 and 63, and the restorer_edges row allows none (signoff run,
       kawcap verify --extracted). Not built yet: decode_errors.
   * - A 500-transistor block over about 5 us of bench projects to 15 to 25 minutes a run.
     - serious
     - The ring core is timed after extraction before the block is drawn. The fourth review
       then set the budget in counts of devices and accepted time points.
     - doc/budget.rst: the convergence study on the extracted ring core at ss_cold and ff_hot,
       the cost per ring cycle and device, the ring bench's counts at every corner, the budget
       benchmark beside the reference deck, and the projection of a whole sign-off in counts.
       Not built yet: the quantizer bench, whose runs the counts bound.
   * - Mode 2 counted a whole period of I_CM, but normal operation has only 233 ns of it.
     - serious
     - A_cm = f_cm (T - T_phi3), and a last normal-operation step corrects the code.
     - kawcap size computes A_cm that way at every corner. Not built yet: the search and its
       unit test.
   * - A disabled minimum-length tail switch leaked a fifth of its on current into the rail at
       125 C.
     - serious
     - The switch is sized by kawcap size: the shortest length (and, where a plain pfet cannot
       hold it, a high-threshold one on SKY130) whose disabled units add at most half the
       phase budget's margin to A_cm at every corner, with a drop under 0.1 V. A_cm includes
       what remains. The sizing of the default description (make demo) takes a plain pfet on
       both kits, 4/0.5 um on SKY130 and 0.3/2 um on SG13G2; the SKY130 high-threshold flavour
       is drawn and tested but starves at the cold corners.
     - The "tail switch" row of kawcap size, the high-threshold layout and LVS in
       tests/test_cells.py and signoff, and the I_CM point of kawcap verify, run with PHI3 low so
       every unit leaks as it will, on the schematic ring and, through the ring bench, on the
       extracted ring core with the drawn I_CM stacks and every disabled unit.
   * - The switched tail dumps charge on the rail and kicks node T at the PHI3 edges.
     - serious
     - kawcap size predicts the charge each enabled LSB gives the rail and counts its levels in
       the advance; it also prints the step T would take if it floated. The level shifter makes
       EN from PHI3 and releases T 3.5 to 5.5 ns after EN, through a hold switch wide enough for T
       to follow VB in that time, so the turn-on kick lands on VB and C_VB. kawcap size sizes
       C_VB for that kick and predicts the dip it leaves on T at each code.
     - The "PHI3 edge charge", "C_VB" and "VB dip at PHI3" rows of kawcap size. The shifter bench
       on the extracted ring core prints the step of T at each PHI3 edge, the VB dip and the kick
       per LSB against the prediction. Not built yet: kvco_prediction on the extracted block.
   * - The hand sizes gave 0.35 to 0.52 level/LSB.
     - serious
     - G_A is a sizing output held above the gain target at every corner.
     - The "G_A" rows of kawcap size, tests/test_sizing.py (either side of the target, both
       orders), and kawcap verify's K_VCO at the start-up code. Not built yet: least_gain on the
       extracted block.
   * - VB carries C_F and the tail gates, not a few hundred fF.
     - minor
     - VB gets its own decoupling capacitor, a MIM with VDD on its bottom plate.
     - kawcap size prints C_T, C_F and C_VB; the bias cell draws it (DRC and LVS in signoff).
   * - C_node from the device tables alone misses 2 to 3 fF of wiring per ring node.
     - minor
     - The ring model adds a wiring capacitance to every node: 10 fF on SKY130, taken from the
       extracted ring core, and the review's 2.5 fF on SG13G2 until its ring core is drawn.
     - kawcap verify compares the predicted frequency with the schematic ring, which has no
       wiring either. The extracted ring core showed the estimate three to four times short (see
       Ring core below), and kawcap verify --extracted now checks the estimate at every corner.
   * - The halved-tail fault fails only while the trim headroom at ss_cold stays below about
       1.5 times.
     - minor
     - kawcap size prints the headroom; the design is not changed for the fault.
     - The "trim headroom" row of kawcap size. Not built yet: the fault.
   * - At N = 3 the supply current comes to about 10 uA at tt.
     - minor
     - supply_current is a stretch row.
     - Not built yet: the quantizer bench.
   * - The hand column of the least-gain review script assumed independent phase errors.
     - minor
     - Above 1 level/LSB the difference is under 2 %, so the bound of 1.7 stands.
     - python3 benches/review/least_gain.py.

Behavioural model
-----------------

Building the model of the plan's converter turned up one more case.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - The plan writes d_out = d1 + (d2 - d2_0) / G_D. The dither then stays in d_out, which
       reads R_n (0.5 LSB on average, 0.5 LSB rms) on top of the capacitor, and the output leaves
       equation (1) of the 40 nm paper by R_n.
     - serious
     - d_out = d1 - R_n + (d2 - d2_0) / G_D. Equation (1) carries -R_n (1 - G_A / G_D), which
       holds only when the known dither is subtracted.
     - The equation_1 row in signoff (bench model). tests/test_model.py plants the plain sum in
       a copy of the package and the bench's residual rises to 1 LSB, above the 1e-6 LSB bound.

Ring core
---------

Drawing, extracting and simulating the SKY130 ring core turned up these cases. Schematic figures
come from `signoff sim signoff/vco_quantizer_sky130.toml shifter --schematic` and a transient of
the schematic ring core at tt with code 14, extracted ones from `signoff extract` and the ring and
shifter benches on each draw in turn.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - The shifter released T about 1 ns after EN, through a 0.42/0.15 um hold switch. T had not
       followed VB yet, so the whole turn-on kick stayed on T: 17.5 mV below VB at tt and
       code 14 on the schematic, about 26 % more tail current than the sizing assumed.
     - serious
     - A 4/0.15 um hold switch and a release two delay gates after EN. On the schematic T then
       starts 1.8 mV below VB, where the sizing predicts a 2.6 mV dip.
     - The shifter bench (t_step_rise_mv and its error against the predicted dip) at every
       corner on the extracted ring core.
   * - The plan sizes C_VB so that the charge T returns in phi1 moves VB by under a tenth of a
       level. The units' turn-off kick alone is about 15 fC and a tenth of a level about
       0.05 mV, so that rule asks for some 300 pF.
     - minor
     - The plate returns to VCM before T is held again, so the charge T returns does not depend
       on the residue, and the replica restores VB between conversions. C_VB is sized instead so
       that the turn-on kick moves the tail current by at most 10 % at the start-up code, and
       the sizing predicts the dip that remains at each code.
     - The "C_VB" and "VB dip at PHI3" rows of kawcap size (tests/test_sizing.py by hand) and the
       shifter bench.
   * - Drawn in one row under the MIMs, every stage output carried 10 to 12 fF of wiring (6 to
       8.5 fF with the MIMs at their shortest), against the 2.5 fF the ring model assumed. The
       extracted ring ran at 99.5 MHz at tt and code 32, against 191.5 MHz predicted and
       271.7 MHz with every parasitic capacitor removed.
     - serious
     - The ring stages and the restorer have a short row of their own beside the slow half,
       joined by RAIL, EN and IBIAS; each stage output now carries 4.6 to 7.9 fF, 1.2 to 2.0 fF
       of it against its complement. The ring model takes 7 fF a node on SKY130 and the design
       was sized again on it. Open: the redrawn ring still reads 0 to 40 % below the prediction
       in phi3 and 1 to 58 % below at I_CM, most at the cold corners, where the model already
       read 10 to 28 % fast on the schematic. No single wiring figure fits both ends (10 fF
       would leave -27 to +23 %), so part of the error lies in the ring model itself
       (Prediction from the drawn layout, below); signoff/pending says so under
       kvco_prediction.
     - kawcap verify --extracted at every corner (build/sky130/verify_extracted.md).
   * - Node T carried about 0.37 pF of wiring against 0.42 pF of tail gates, where the sizing
       allowed a tenth, so G_LS would have fallen from 0.8 to about 0.69.
     - serious
     - The sizing takes 0.8 times the tail gates as T's wiring on SKY130 and sizes C_F for
       G_LS = 0.8 on that.
     - The shifter bench's g_ls and its error at every corner.
   * - Each source sat beside its own switch, so T ran next to the switch gates, which swing rail
       to rail at every PHI3 edge, and the extracted T ended 26 mV below VB.
     - serious
     - A tail instance draws its sources first and its switches after them, so T and the switch
       gates take tracks over different parts of the row.
     - The shifter bench's step of T at each edge.
   * - EN came from a minimum inverter and took 6 ns to rise across the row, and C_F lay over the
       tail, where the rail (rising 0.4 V in phi3) and EN couple into its plate. The plate was
       21 mV off VCM when the shifter released it, and T started 17 to 22 mV below VB at every
       corner.
     - serious
     - EN has a 2/4 um driver, the precharge switches are 2 um wide, and each MIM lies over the
       devices of its bottom plate's net, so C_F lies over the shifter. T now starts 2 to 4 mV
       below VB (8 mV at ss_cold).
     - The shifter bench's t_step_rise_mv at every corner.
   * - With a 0.42/0.5 um VIN switch the plate behind C_F settled with a time constant of about
       8 ns, a tenth of phi3.
     - minor
     - The VIN switch is 6/0.5 um.
     - The shifter bench's G_LS, taken 10 to 20 ns after each step of VIN.
   * - At ss_cold the VIN transmission gate sits at VCM = 0.81 V with VDD = 1.62 V, where both its
       devices, with body effect, are near threshold. The plate settles over tens of ns and the
       extracted G_LS reads 0.53 against 0.8.
     - serious
     - Open. A low-threshold or bootstrapped VIN switch is needed; its leakage must stay within
       the input_leakage bound, which the standard devices meet by far (0.002 LSB).
     - The shifter bench's g_ls at ss_cold. The least_gain and kvco_prediction rows of the
       quantizer (SKY130 quantizer issue) will see it; signoff/pending says so.

Fourth review
-------------

The fourth review followed the first extracted ring core. Its measured findings and the ones its
reviewer worked by hand are below, with what covers each one now. Most belong to the ring core
fixes, the prediction from the drawn layout and the quantizer bench, which are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - With 7 fF a ring node the extracted core ran 0 to 40 % below the predicted frequency in
       phi3 and up to 58 % below at I_CM, and the schematic ring already read about -20 % at the
       cold corners and +20 % at the hot ones at code 0.
     - serious
     - The sizing reads the extracted capacitance of its own layout in passes (kawcap passes),
       and the temperature term of the ring model is found: the keeper holds the rising node at
       -40 C, and the drivers' Miller charge is counted twice (Prediction from the drawn layout,
       below). The model does not take the term in yet.
     - kawcap verify --extracted compares K_VCO, the frequency at the start-up code and at I_CM
       with the last pass's prediction (build/sky130/verify_extracted.md), and kawcap verify the
       schematic ring (build/KIT/verify.md). The kvco_prediction row stands on signoff/pending.
   * - The VIN transmission gate barely conducts at VCM at ss_cold (G_LS 0.531 against 0.8).
     - serious
     - The nfet of the VIN switch is a low-threshold 4/0.35 um device, the shortest that the
       lvtn rules allow, and the pfet stays a regular 6/0.5 um one. Low-threshold pfets were
       tried and leaked 0.37 to 1.7 LSB at ff_hot and fs_hot with X at its highest, against the
       0.1 LSB bound. The sizing takes G_LS less the plate's settling through the switch,
       averaged over phi3.
     - The shifter_gain row (shifter bench, G_LS within 10 % of the sizing's at every corner) and
       the ring_core_input_leakage row (leakage bench), both in signoff/vco_quantizer_sky130.toml.
       Figures in the closing note of the ring core fixes, from the sign-off run of `.ci/run`.
   * - The restorer missed every phi3 cycle at code 63 at ff_hot (233 MHz) and fs_hot (207 MHz).
     - serious
     - Two boost units (about 0.5 uA each) join the restorer's tail while EN is high, in place
       of one, and the first inverter's nfet is three times the minimum, which lowers its
       threshold. At ff_hot DN had peaked at 0.91 V, so CKB never fell. On copies of the
       previous core's extracted netlist with these devices this counted every cycle at code 63,
       with VIN 20 to 49 mV below VCM so that the ring ran 1.28 to 1.31 times faster, and at
       I_CM, at every corner, for about 0.4 to 0.5 uA more in phi3. Five boost units alone also
       counted every cycle there, for 1.3 to 1.6 uA more, and a first nfet four times the minimum
       alone let CKA fall only to 0.39 VDD in one cycle at sf_cold. The sizing prints the highest code the search
       may set, 63, with no cap, because ss_cold and sf_cold need the top of the range.
     - The restorer_top_code row (ring bench, restorer_missed_top, at most 0 at every corner) and
       restorer_edges at I_CM.
   * - 178 of the ring core's 315 extracted devices are the 89 unit sources and their switches.
     - serious
     - Each bit and the base share one switch, in the fewest fingers of at most 13 um (11 in
       all). The sources stay 1 um unit devices, because the extraction keeps every finger as a
       device and a wider finger carries 0.22 to 0.57 times the current per um of a 1 um one at
       the tail's gate drive (doc/budget.rst, Extraction).
     - The device count of the extracted core in doc/budget.rst, Counts, and the tail layout
       tests in tests/test_layout.py. The whole quantizer's 400 devices are not met yet.
   * - The bench_seconds row bounded the wall time of the ring bench, which read 160 to 297 s a
       corner on a shared machine and 68 to 78 s on two quiet cores for the same commit, so a
       met row would fail CI whenever the machine is busy.
     - serious
     - The row and the ring bench's ring_seconds figure are gone. The ring bench prints its
       accepted time points and Newton iterations, which do not depend on the machine, and
       benches/budget/ring.py times it beside a fixed reference deck on one quiet core and
       reports the ratio.
     - The budget benchmark, benches/budget/ring.py with benches/budget/reference.sp
       (tests/test_budget.py), and its two-core figures in doc/budget.rst. No row of
       signoff/vco_quantizer_sky130.toml bounds a time.
   * - One step bound over the whole transient costs two to three times the fast cycles, 25,000
       to 28,500 points a corner run.
     - serious
     - The fine step is bounded only where PHI3 is high, and a run is budgeted in accepted time
       points (12,000 a corner run, 8,000 a sample run).
     - Not built yet: the quantizer bench and its split comparison. The ring bench's counts are
       in doc/budget.rst.
   * - A fixed CLK period shows all 14 codes only inside a 0.5 % band of the ring period.
     - serious
     - The CLK period of the levels segment comes from the ring period measured earlier in the
       same run, and the segment fails when the achieved step leaves the covered range.
     - Not built yet: the quantizer bench, phase_levels and the post script's unit test.
   * - Wiring scales frequency and K_VCO alike, so a wiring fix that made the frequency exact at
       ss_cold would leave K_VCO 19 % low.
     - serious
     - The normalized gain K_VCO / f is predicted and checked on the schematic ring at every
       corner, and the frequency on the extracted core.
     - kawcap size prints K_VCO / f with its factors at every corner; kawcap verify compares it
       on the schematic ring of both kits against 8 % (tests/test_verify.py checks the simulated
       ratio and the target by hand). The same hold term that slows the cold corners moves it:
       not met.
   * - The highest start-up code is at sf_cold (47), not ss_cold (45), where the sizing printed
       the trim headroom.
     - minor
     - The headroom is printed at every corner.
     - The "trim headroom" rows of kawcap size, and the needed-against-predicted code table of
       kawcap verify --extracted.
   * - d2 = W + (phi mod W) maps every advance into the window, so a stalled ring is not flagged
       by the decode.
     - minor
     - The bench's true advance and the search's mode-1 reading catch it.
     - Not built yet: the overflow row and the search.
   * - N = 2 fails on the spread of G_A alone, but the sizing's printed reason names an edge
       charge of 389 levels, a wrong term.
     - minor
     - Checked by hand: the term is right and the spread of G_A does not refuse N = 2
       (Prediction from the drawn layout, below). The reason now names the weak-inversion tail.
     - tests/test_sizing.py, the N = 2 reason.
   * - A low-threshold nfet leaks about five times the regular one, which would take the input
       leakage from 0.0053 to about 0.03 LSB.
     - minor
     - Inside the 0.1 LSB bound.
     - The leakage bench and the ring_core_input_leakage row, once the VIN switch is redrawn.

The repair of CI that followed the review found one more case, in the model's datasheets.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - The committed datasheets printed noise. A clean clone on another machine read the
       equation (1) residual as 1.53e-12 LSB against the committed 1.85e-12 (SKY130). Scaling
       every float of the make demo sizing at 2ac322a by factors from 1 - 1e-11 to 1 + 1e-10
       (eight runs of kawcap model a kit) moved the residual, the centre study by up to 0.056 LSB (SG13G2, paper scheme), the
       SNR at OSR 3 by up to 0.012 dB and the least-gain deviation from -0.73 to -0.71 %,
       because the ring's phase carries every input over 2^17 conversions and a moved decode
       edge reaches every later reading through the G_D averages.
     - serious
     - The model reads the sizing at 8 significant digits, after checking the LSB on the
       sizing as written. The residual is printed against 1e-9 LSB, below which it is the
       rounding of double arithmetic. numpy is pinned, so both machines run the same kernels.
       The figures of one seed still carry the noise of their trajectory, and the datasheet
       says that its last digits would move with the sizing's last bits.
     - tests/test_datasheet.py builds both kits' datasheets from the sizing as written, scaled
       by 1 + 1e-12 with four BLAS threads, and scaled by 1 - 1e-12 with numpy's baseline SIMD,
       and finds them byte-identical. A planted patch that reads the sizing at full precision
       moves the SKY130 datasheet and is caught. A listed miss: a residual printed in full moves
       only with another machine's arithmetic, which this machine does not reproduce. .ci/run's
       datasheets stage compares the built datasheets with the committed ones.

Ring core fixes
---------------

Redrawing the SKY130 ring core with a low-threshold VIN nfet, a stronger restorer and one switch
a trim bit turned up these cases. The extracted figures come from the ring, shifter and leakage
benches of ``signoff run signoff/vco_quantizer_sky130.toml`` on the ``make demo`` build of these
fixes, and the trial designs from runs on copies of the previous core's extracted netlist with the
devices in question replaced.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - A first version of the restorer fix, with four added boost units, moved the join of the
       two halves, and DRC found two met2 stub ends 0.08 um apart there (m2.2 and Magic's met2.2). The jogs stood a
       wire pitch apart, which clears the stubs but not the via pads at their ends.
     - serious
     - The jogs of the join stand two pad lengths and a metal space apart.
     - tests/test_layout.py joins two stand-in cells whose neighbouring stubs end 0.305 um and
       0 um apart and checks the met2 space. Both cases fail on the previous join. DRC of the
       ring core in the sign-off run.
   * - The sizing reads the VIN switch's resistance from the 1 um tables. A 4 um low-threshold
       nfet carries 1.45 times the current per um of a 1 um one at ss_cold, so the sizing's
       5.23 kOhm there is 1.5 times the 3.51 kOhm that benches/review/vin_switch.sp gives with
       25 mV across.
     - minor
     - None yet. The error lowers the predicted share of G_LS in phi3 by about half a percent
       at ss_cold (0.786 against 0.8), the safe side for the least gain.
     - The shifter_gain row measures G_LS on the extracted core. tests/test_sizing.py checks the
       resistance and the settled share against hand figures.
   * - G_LS on the extracted core reads 3.7 to 7.9 % below the sizing's 0.8 at every corner,
       most at the fast corners, because C_T carries more wiring than the estimate of 0.8 times
       the tail gates.
     - minor
     - The sizing now reads T's drawn wiring (kawcap passes). G_LS still reads 2.5 to 7.5 % low
       on the core sized that way, which is not explained yet.
     - The shifter_gain row, within 10 %.
   * - The tail's kick on T as PHI3 falls reads 17 % below to 77 % above the predicted kick per
       LSB (kick error in build/sky130/verify_extracted.md).
     - minor
     - Not looked into. The figure is printed and bounds nothing, because T is held at VB again
       within the PHI3-low phase.
     - None. The shifter bench prints kick_error_pct.

Prediction from the drawn layout
--------------------------------

Sizing the SKY130 ring core on the wiring of its own extracted layout, and looking for the ring
model's temperature term, turned up these cases. The schematic figures come from ``kawcap verify``
on the ``make demo`` build, the extracted ones from ``signoff run
signoff/vco_quantizer_sky130.toml`` on the same build, read by ``kawcap verify --extracted``. The
decomposition of the ring's charge used copies of the schematic ring check decks of the build
before this change (12ebfca), with the supply current and stage 3's device currents printed; those
run folders were scratch space and are not kept. benches/review/keeper_hold.sp reproduces the
mechanism on its own.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - The schematic ring read 21.8 % below the prediction at code 0 at ss_cold and 23.5 % above
       it at fs_hot. The tail current and the rail were within 2 and 4 % of the prediction at
       every corner, so the error lay in the charge the ring draws per node per cycle: 1.29
       times the model's C V at ss_cold and 0.83 times at ff_hot.
     - serious
     - Found, not fixed. Two terms make it up. At -40 C the rising node's pfet driver, its body
       at VDD and its source on the rail, is weaker than the cross-coupled keeper nfet whose gate
       is still high, so the keeper holds the node near ground until the complement falls and
       the driver's current flows to ground meanwhile. At ss_cold code 0 that held current peaks
       at 7.1 uA and carries 3.1 fC of the node's 9.7 fC a cycle (32 %), against 0.4 % at 125 C
       (benches/review/keeper_hold.sp, ss at 1.62 V). Second, the model doubles the gate-drain
       capacitance of every device for the Miller effect, but a driver's input has finished its
       edge before the output moves, so only the keepers', whose two ends swing at once, should
       be doubled: that count matched the capacitive charge within 2 % at ss_cold and ff_hot,
       where the present one is 13 to 15 % high. A hold charge of C V_x (1 - I_dp / I_kn), with
       V_x the input voltage at which the complement's nfet overcomes its keeper and the
       driver-to-keeper current ratio at full gate drive, matched the held charge within 6 % at
       the SKY130 code-0 points. With both terms, at the simulated rail and current, the SKY130
       phi3 points fell within -16.5 to +8 % and SG13G2's within -20 to -10 %, against -22 to
       +24 % and -10 to +5 % for the model as it stands, because
       at high rails and on SG13G2 the driver's input and output edges overlap and the driver's
       Miller charge returns. Neither a curve fitted in the keeper ratio over both kits' 40 phi3
       points (13 % at worst) nor a transient of the ring from the device tables (19 %) reached
       10 %, so the model is unchanged until the overlap is modelled or the ring is redrawn so
       that the driver beats its keeper at every corner. On copies of the review deck, pfet
       bodies on the rail left a held share of 25.5 % at -40 C and keepers of 1 um length 27 %;
       keepers of 2 um removed the hold, but their gates slowed the ring by 18 % at the same
       current.
     - kawcap verify prints the targets (frequencies and K_VCO within 10 %, K_VCO / f within
       8 %) and the largest errors on both kits (build/KIT/verify.md). Not met; the
       kvco_prediction row stands on signoff/pending with the figures.
   * - On the drawn core T carries 580 fF of wiring, 147 fF of it to the level shifter's plate,
       against the first pass's estimate of 0.8 times the tail gates (about 180 fF), so G_LS
       read 3.7 to 7.9 % low.
     - serious
     - kawcap passes sizes, draws and extracts the ring core until the wiring it reads lies
       within 2 % of what the sizing used (three passes at most). T's wiring to the plate lies in
       parallel with C_F, so the MIM is drawn that much smaller, and the rest joins C_T. The
       first pass now takes 8.2 fF a ring node and as much again as the tail gates on T, what
       the drawn core reads, and settles in three passes. C_T rose from 0.41 to 0.84 pF and C_F
       to 3.4 pF; C_in at X rose with them, the tail density fell from 476 to 309 nA/um, and the
       trim LSB became two 1 um devices.
     - tests/test_passes.py (the wiring read by hand, settling just either side of 2 %, a loop
       that settles and one that does not, a missing signoff) and tests/test_sizing.py (the
       second pass's C_T and MIM by hand, the pass and netlist named). The shifter_gain row.
   * - The core sized on its drawn wiring holds 343 extracted device instances against 238: the
       trim LSB is now two 1 um unit sources, so the tail has 170 of them. The whole quantizer's
       budget is 400.
     - serious
     - Fixed by one drawn channel a trim LSB (Ring core within the device budget, below): the
       core holds 232.
     - The device count by group in doc/budget.rst, Counts. The 400-device budget stands open
       until the block is drawn.
   * - The core sized on its drawn wiring runs 260 MHz at code 63 at ff_hot, where the restorer
       with about 1 uA of boost missed 10 cycles (restorer_top_code).
     - serious
     - The restorer's boost is 2 uA.
     - The restorer_top_code row, met at every corner in the sign-off run.
   * - The sizing refused N = 2 naming a PHI3 edge charge of 389 levels, which the fourth review
       took for a wrong term.
     - minor
     - Checked by hand: the figure is right. At N = 2 the least gain needs gm/I_D of 19.5 /V at
       ss_hot against the 125 C ceiling of 21.4, so the tail runs at 1.2 nA/um and needs
       9,017 um at tt, whose drain nodes carry 5,456 fC into the rail at the PHI3 edge against
       14.0 fC a level. The ratio of edge charge to phi3 charge depends on the density alone,
       so no width rescues it. The span excursion at N = 2 would be 22 to 27 levels against
       W/2 = 28, so the review's reason (about 30 levels at ff_cold) does not hold. The printed
       reason now names the gm/I_D, the density, the width and the edge charge.
     - tests/test_sizing.py checks that the N = 2 reason names the least gain's gm/I_D and the
       edge charge.
   * - The sizing's estimate of the edge charge before the switch is sized counts the switch
       as a second source in inversion and gives 6.25 levels at tt, where the evaluation, with
       the switch's own off-state capacitance, gives 3.75.
     - minor
     - None yet. Only the first estimate of the loop uses it, and the closing plan is evaluated
       with the drawn switch.
     - None.
   * - The ring bench's K_VCO at the start-up code and the wiring read from the extracted netlist
       are figures that signoff does not re-simulate.
     - minor
     - Each is checked once another way. With T forced by a source at tt on the extracted core,
       K_VCO read 1525.5 MHz/V against the bench's 1523.5 MHz/V from VIN moved either side of
       VCM (0.13 %), on the ring bench's tt run of the sign-off in .ci/run at the commit of this
       change (benches/review/kvco_forced_t.py).
       The wiring of one node of a hand-written netlist reads 3.340 fF by hand and from an
       ngspice AC run alike.
     - tests/test_ring_bench.py (K_VCO from synthetic runs whose answer is known by hand, a
       swapped sign, equal T), tests/test_extracted.py (the node sums by hand and the AC run)
       and tests/test_passes.py (the effective node wiring and T by hand).
   * - The ring bench's two start-up runs took its deck from about 28,300 to 44,500 accepted
       time points a corner.
     - minor
     - The phi3 runs settle for 8 cycles instead of 15, because each one's period settles
       within 0.01 % in five, and the start-up runs measure 6 cycles after 6 and stop at 1.6
       times their predicted length, where the extracted core has read at most 25 % slow. The
       deck holds 28,224 to 28,854 points a corner again.
     - The ring bench's time_points figure at every corner of the sign-off run in .ci/run
       (doc/budget.rst, Counts).

Ring core within the device budget
----------------------------------

Drawing each trim LSB of the SKY130 ring core as one device, and counting its extracted devices
by group, turned up these cases. The figures come from ``make demo`` and ``signoff run
signoff/vco_quantizer_sky130.toml`` on the commit that made the change, with ``kawcap verify
--kit sky130 --extracted`` on that run (build/sky130/verify_extracted.md).

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - The device tables held the pfet at 1 um only, and at the tail's gate drive a 1 um SKY130
       pfet carries 1.9 times the current per um of a 2 um one (V_SG = 0.85 V, L = 0.5 um, tt,
       27 C), so a 2 um unit source read from them would be mispredicted by nearly half.
     - serious
     - The tables also sweep the pfet as whole devices of 2, 2.5 and 3 um at 0.5 um, the shortest
       source length, which is the only one the tail takes on either kit. The SKY130 tables grew
       from 30 to 33 swept devices.
     - tests/test_devices.py (each unit sweep against one device of its width simulated apart,
       within 2 %, and the 1 um sweep reading more than 1.5 times the 2 um device there).
   * - At the density that the gain allows the SKY130 LSB needs 1.89 um of the 2 um device, and
       rounding it up to a whole device would widen the trim range and coarsen its step.
     - serious
     - The sizing takes the narrowest width in the tables whose one device covers the LSB and
       lowers the density until the LSB is that device exactly: 2 um, 384 to 364 nA/um on
       SKY130, with the estimated G_A at ss_hot rising from 1.955 to 1.968 level/LSB. SG13G2
       keeps its 1 um device and goes from 187 to 149 nA/um, because its LSB needed 0.80 um. An
       LSB wider than every width takes the fewest devices of one width. The sizing prints the
       width, the LSB it needed, both densities and both gains.
     - tests/test_sizing.py (the narrowest width either side of 2 um, one LSB wider than every
       width, a gm/I_D refusal at every width, a density that does not settle, and the plan's
       LSB equal to its device).
   * - The replica's mismatch against the tail was taken at the area of 1 uA at the tail's
       density, not at the whole devices drawn.
     - minor
     - The mirror's sigma now comes from the drawn replica, one 2 um device on SKY130: 9.2 %
       against 7.2 %, which widens the trim range. The headroom at ss_cold and sf_cold went
       from 1.41 and 1.38 to 1.49 and 1.47, still under the 1.5 below which the halved-tail
       fault fails the overflow row.
     - The trim headroom printed at every corner. Not built yet: the halved-tail fault.
   * - The I_CM stacks took the nearest current of at most 24 devices, 21 on the core sized on
       its drawn wiring. With the 2 um device the nearest would have been 2 stacks of 11.
     - minor
     - The stacks take the fewest devices from I_CM up to 10 % above it, so the rail at I_CM
       only rises: one stack of 5, 7.5 % above.
     - tests/test_sizing.py (just inside and just past 10 %, a nearer set below I_CM passed
       over, and the nearest where none lies inside).
   * - The tail switch widths came in steps of two, so the 2 um units' switches took 1.68 um a
       LSB where 1.26 um drops 92 mV against the 100 mV bound: 16 fingers in place of 12.
     - minor
     - The switch is also tried at three and six times the minimum width.
     - The tail switch equation of the sizing; doc/budget.rst, Counts.
   * - The ring bench imported kawcap.verify for the trim codes and the interpolation between
       them, which put the bench layer on the report layer.
     - minor
     - Both moved to kawcap.codes, which both import. No module under kawcap/bench imports
       kawcap.verify.
     - tests/test_codes.py (each code exactly, two codes between by hand, a code just past
       either end, a missing and a non-numeric figure).
   * - Redrawn with one device a trim LSB, the core holds 232 extracted devices against 343:
       82 unit sources in place of 170, and T's drawn wiring fell from 582 to 351 fF, which
       lowered C_T from 0.84 to 0.64 pF.
     - note
     - Every project row is met at every corner: G_LS 1.0 to 5.5 % low, no restorer miss at
       I_CM or at the top code, input leakage at most 0.0049 LSB, K_VCO within -11.5 to +0.1 %
       of the last pass, and the centring code inside the trim range at every corner (53.9 at
       sf_cold at most). The K_VCO figure and the centring code hold on the ring core alone.
       With the samplers and the counter on the ring, simulated joined as the block joins them
       in a deck outside the project's benches, K_VCO falls more than 15 % below the
       prediction at sf_cold and ss_hot, so the kvco_prediction row fails.
     - The sign-off run's project rows and build/sky130/verify_extracted.md.

Phase samplers and cycle counter
--------------------------------

Drawing the SKY130 phase sampler and the cycle counter (counter A, register B, the count latches
and the CLKB inverter) turned up these cases. Unless named otherwise, the extracted figures come
from ``signoff sim signoff/vco_quantizer_sky130.toml`` with the sampler, sampler_offset and
counter benches on each draw in turn, and the final ones from ``signoff run`` on the ``make demo``
build of the change. The trial circuits of the first row ran as short transients of schematic
cells at ff_hot and fs_hot, and the ratioed latch of the second on the counter bench with a deck
that printed its inner nodes; those run folders were scratch space and are not kept.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - A dynamic (TSPC) divider holds its nodes for one clock half period, and at 125 C the
       evaluated node of the first stage fell from 1.98 to 0.97 V within 0.4 us at ff_hot, while
       the counter's last bit is clocked with half periods of microseconds at the I_CM rate.
     - serious
     - Every latch of counter A and register B is static, with a clocked inverter as its
       feedback. The count latches stay dynamic, because they hold only while CLK is high, with
       their clocked pair at 0.5 um: with 0.15 um devices a held low rose 0.6 to 0.9 V in 200 ns
       at ff_hot and fs_hot.
     - The counter bench's slow segment at every corner (CKA at 0.4 times the predicted I_CM
       rate, CLK at the sample rate): no miss. The counter_slow row.
   * - A latch written through a transmission gate against a feedback inverter of long channel
       was not written at ss_cold: the slave's input stopped at 0.5 V, because the gate's pfet
       is weakest there, and even a 4 um long nfet carried 0.52 of a minimum pfet's current.
     - serious
     - The feedback is a clocked inverter that the latch turns off while it is written, so no
       ratio decides the write: 26 devices a bit where the ratioed latches took 20.
     - The counter bench's slow segment at ss_cold and sf_cold: no miss.
   * - At 1.15 times the top code's predicted frequency, A settles 2.2 to 3.8 levels after CKA
       rises (ff_cold to ss_cold), so the decode, which reads A from phase index 3, read it
       mid-ripple at indices 3 to 6: 1 to 7 misses in 30 samples (counter_fast). A counts every
       cycle and B holds and copies it at every corner and both rates; only the reading is
       early. The restorer's own delay adds to this in the block.
     - serious
     - Not fixed. Four arrangements of the counter were tried, each on every corner. Forward
       inverters twice the minimum with the latches at the end of the row missed 3 (ff_hot) to
       12 (ss_cold) samples; the same with each bit's latches beside it, 9 to 13; forward
       inverters and the slave's transmission gate three times the minimum, 1 to 7, which is
       drawn; CKA through a small input inverter that also clocks B, 5 to 12, with A settling
       3.3 to 6.7 levels after CKA. At ss_cold the first bit alone is four gates after CKA, 2.4
       levels at 200 MHz, so no ripple or synchronous counter of these devices settles within
       three levels at the top code. At the start-up code, near 120 MHz, the same delay is about
       one level. Moving the decode's boundary to index 6 went to a review, which found that
       the restorer's delay must be measured first and that the decode is read only at the
       codes the search sets (Review of the count decode, below).
     - The counter_fast row, on signoff/pending with its figure; the counter bench prints
       settle_levels at every corner. The counter_fast_count, counter_slow_count,
       counter_fast_copy and counter_slow_copy rows, and tests/test_counter_bench.py (a missed
       edge, a B that follows A while CKA is high, too few rises).
   * - The first drawn sampler read an offset of -69 mV at tt against 0 on the schematic. CLKB
       coupled 0.89 fF into RESET and 0.42 fF into SET, and the falling CLKB pushes RESET down
       as the latch starts. On the schematic, 0.1 fF from SET to CLKB moves the offset by
       44 mV and 0.2 fF more on SET alone by 25 mV, so every asymmetry of a tenth of a
       femtofarad on the decision nodes counts. The channel router had packed CLKB's track
       next to RESET's.
     - serious
     - The sampler is drawn with one device a slot, its RESET half a mirror of its SET half,
       and its channel tracks in a given order from the bottom: CLKB, XN and XP on one track,
       TAIL, Q, SET, RESET and QB. Every net whose edge moves as the latch starts then lies on
       the same side of SET and RESET, and their wires cross both alike. CLKB couples 0.295
       and 0.296 fF into SET and RESET, and the offset at tt is -22 mV (0.045 level of the
       lowest I_CM rail). The remaining asymmetry is that of the template's own slots, whose
       gate contacts and tail are not mirrored. The row bounds the offset by a quarter level:
       the seven samplers share one layout, so a common offset moves each stage's rising and
       falling decisions apart by one share of a level, and the codes stay in order until a
       decision moves half a level towards its neighbour's.
     - tests/test_layout.py (a given track order drawn as given, and one that puts a pfet wire
       under its nfet wire, overlaps two nets on a track or names a net without a track,
       refused). The sampler_offset row.
   * - Over 10 mismatch samples at tt the first sampler's offset spread 31.8 mV, twice the
       16.3 mV that the sizing gave for its input pair: the cross-coupled pfets, at the minimum
       size, carry the pair's current into the decision nodes and add their mismatch about one
       for one.
     - serious
     - The cross-coupled pfets take the input pair's area and the nfets twice the minimum
       width, and the sizing prints the offset of both pairs: 69 mV at 3 sigma against the
       quarter level of 122 mV. The 10 samples now spread 23.5 mV, within -0.099 and +0.034
       level.
     - The sampler_offset row over 10 mismatch samples at tt; the sizing's "sampler cross pfet
       width" equation. The schematic sampler reads 0 mV, as its symmetry gives (``signoff sim
       signoff/vco_quantizer_sky130.toml sampler_offset --schematic``).
   * - The sampler bench set each differential at the start of the CLKB edge, 25 ps before its
       middle, which at the I_CM slope is 0.25 mV against the 10 uV of the smallest sample.
     - minor
     - The differential is set at the middle of the edge.
     - tests/test_sampler_bench.py (the differential at every clock edge, worked out from the
       PWL points).
   * - With a 50 ps CLKB edge ngspice aborted the I_CM transient at ss_cold ("timestep too
       small") and went on to the end of the deck, so the bench read a short waveform and failed
       only on a missing sample.
     - minor
     - Any bench run whose log holds an aborted transient fails with that line. CLKB takes a
       0.1 ns edge, as the count latches' inverter drives it.
     - tests/test_bench.py (a log that aborts and still reaches its end marker).
   * - The first copy check read B's held word a twentieth of a period before CKA crossed half
       VDD on its fall, but B opens as CKB rises, ahead of CKA's slow fall. In the clean-clone CI
       of a4c34d1 a CLK edge coupled into CKA at ss_hot and fs_hot, lifted it to 1.93 V and
       delayed its fall, so the check flagged 2 and 1 cycles in which B had only opened early.
     - minor
     - B's held word is read midway between CKA's rise and fall. A and B counted and copied
       every cycle at every corner on those runs' waveforms.
     - tests/test_counter_bench.py (B opening just after and just before the midpoint).
   * - The restorer's last inverter (0.42 um) drives CKA, and into the counter's 3.8 um of clock
       buffer gate and about 19 fF of CKA wiring its edge took 0.7 ns at ss_cold. A CLK edge
       coupled into it and dipped it back across half VDD in the bench.
     - serious
     - The counter did not count the dip, and the bench counts CKA edges with hysteresis, so a
       dip is not a second edge. In the block the restorer's output stage must be sized for the
       counter's input; the ring core is not changed here.
     - Not built yet: the quantizer bench's top-code segment and counter reading on the block.
   * - The two new cells hold 15 devices a sampler and 108 in the counter at N = 3, so the
       block comes to 232 + 105 + 108 = 445 extracted devices against the budget of 400.
     - serious
     - Open. The largest levers are the seven SR latches (42 devices), which the plan keeps so
       that Q holds through CLK low although CA and CB are read while CLK is high, and the
       clocked feedback of the nine static latches (36 devices over ratioed keepers, which
       failed at ss_cold). doc/budget.rst gives the projection.
     - Not built yet: the block's extracted count (the quantizer block).
   * - Simulated joined as the block joins them, the drawn cells fail decode_errors with CLK at
       the end of phi3, and least_gain at ss_hot.
     - serious
     - Open, for the quantizer block.
     - Not built yet: the quantizer bench.

Review of the count decode
--------------------------

Because counter A settles later than the plan's decode allows at the top code, a reviewer who
saw only the plan and the two issues was asked whether the decode's boundary could move from
phase index 3 to 6 (B plus one from 0 to 5, A from 6, B from 11 to 13). The review worked the
timing by hand from the drawn cells and the counter bench and ran no simulation, and it found
that the proposal should not be built as it stands. Its findings:

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - The counter bench takes the phase from CKA and drives CKB from a source, so it sees
       neither the restorer's delay nor the samplers'. At ss_cold the review estimates the
       restorer's rising delay near 1.1 ns (3 levels at 200 MHz), which with A's 3.8 levels
       puts index 6 mid-ripple too; index 6 is already the latest point at which A can take
       over, because B plus one holds only until B copies A after CKA falls.
     - serious
     - Open, for the quantizer block: a bench driven by the extracted restorer and a sampler
       on a stage-0 pair, which reads the phase from the sampler and prints A's settling and
       B's copy in ring levels. The restorer's output stage is to be sized for the counter's
       clock input.
     - Not built yet: the quantizer block and its bench.
   * - The fast segment runs at 1.15 times code 63 (200 to 303 MHz), but the decode is read
       only at codes the search sets, near 160 MHz at most by the review's estimate; a cap on
       the search's codes does not serve, since ss_cold needs code 63.
     - serious
     - Open, for the start-up search: the search does not step above the first code whose
       measured f_3 exceeds its target, the sizing prints that highest decoded frequency, and
       the counter bench's fast segment runs there; the restorer_top_code row still counts the
       restorer at code 63.
     - Not built yet: the start-up search. Until then the counter_fast row stands at 1.15
       times code 63, on signoff/pending.
   * - Reading A up to index 13 fails in mode 2, where A moves 0.01 level after CKA and the
       restorer's and samplers' offsets are worth about a tenth of a level, so A can count
       while the samplers still read 13.
     - serious
     - B keeps 11 to 13 in any decode.
     - Not built yet: kawcap.decode's tests at indices 12 and 13.
   * - B's pfet stays on until CKA is near VDD, and a CLK edge was seen to pull CKA back
       across half VDD, which would reopen B; a later boundary makes B guard 0 to 5 instead of
       0 to 2.
     - minor
     - Open: the block bench places CLK edges on CKA's edge at ff_hot and prints the time from
       B's closing to A's first change, held positive by a row.
     - Not built yet: the quantizer block and its bench.
   * - A boundary fitted to a run passes by construction, and a miss count over 30 samples can
       skip the earliest instant of an index.
     - minor
     - The boundaries become fixed sizing fields read by the bench, kawcap.decode and its
       tests, and the benches print the smallest distance in ring levels from any capture to
       the nearest edge of the word read, held by a row at 0.5 level or more.
     - Not built yet: kawcap.decode and the quantizer bench.
   * - The agreement check of A and B is safe only where neither moves, from 11 to 13, and the
       decode's tests need a torn A word and advances whose ends lie on the new boundaries.
     - minor
     - For kawcap.decode: a torn A at index 5, a two-cycle disagreement refused at index 12,
       and advances of W - 1, W, 2W - 1 and 2W with ends at 5 and 6, 10 and 11, 13 and 0.
     - Not built yet: kawcap.decode.
   * - The restorer's delay, measured after the review from the ring bench's waveforms of the
       sign-off run (from stage 0's differential crossing zero to CKA crossing half VDD, with
       5 fF on CKA), is 1.4 to 2.3 ns at every corner and code: 0.9 to 1.8 levels at code 0,
       2.6 to 4.6 at code 32 and 4.0 to 6.5 at code 63 rising, and 3.2 to 5.4 levels at code 63
       falling. Near the start-up codes (about 120 MHz) it is about three levels, so A would be
       read mid-ripple at index 3 in normal conversions too, and at the top code B's copy
       reaches index 12.
     - serious
     - Open, for the quantizer block: the restorer's comparator, on a tail of a few
       microamperes, sets most of this delay, so either the restorer is made faster or the
       decode's boundaries are set in ring levels from its delays at the highest decoded
       frequency. Both change the ring core or the plan's decode, and the block's bench must
       measure them with the counter's real load on CKA.
     - Not built yet: the quantizer block and its bench. The counter_fast row stays on
       signoff/pending.
   * - A synchronous counter saves only the ripple after the first bit (2.4 levels at
       ss_cold) and leaves the restorer's delay; a Gray or Johnson count reads old or new, and
       old is still wrong past the boundary.
     - note
     - The counter stays a ripple counter.
     - None.
