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
     - Not built yet: the quantizer bench with VIN driven as a floating C_X and consecutive
       extremes of both signs.
   * - With the ring at full current in every phase, five levels of span needed gm/I_D of 49.6
       (SKY130) and 66 (SG13G2), above the weak-inversion ceiling.
     - serious
     - The ring runs on a small I_CM in phi1 and phi2, so about 18 of 21 levels accrue in phi3. The
       tool refuses a gm/I_D target above the 125 C table value.
     - Not built yet: the sizing test just above the 125 C bound and the pre-layout
       kawcap verify run.
   * - Four trim bits over a 2.93 times range left half a step of 1.56 levels, and the phase sum
       reached 7.56 levels against 7.
     - serious
     - The tool checks span + half a step + 3 sigma mismatch + 1 level against 7 levels at every
       corner and the predicted code. The trim has six bits (designs/cdc.toml, vco.trim_bits).
     - Not built yet: sizing tests either side of the 7-level sum and the
       overflow_mismatch_extremes row.
   * - V_ring rises with current, so df/dI lies 5 to 15 % below f/I and the K_VCO prediction could
       not hold 15 %.
     - serious
     - f(I) uses V_ring(I) from the device tables, K_VCO comes from two current points with gm at
       the tail's real V_DS after the switch drop. The tail unit draws that switch in series with
       the source.
     - Not built yet: the kvco_prediction row and the hand calculation of K_VCO at tt.
   * - 24 runs of 2 minutes per kit could not fit a 60-minute CI on 2 cores.
     - serious
     - One transient per run holds the search and the residue sequence, each run within 45 s,
       each CI stage with its own time-out.
     - .ci/run prints the time of each stage. The quantizer runs are not built yet.
   * - A background re-trim would move d_out by 2.3 to 6.6 LSB until G_D re-converged.
     - serious
     - The trim code changes only between measurements, G_D is rescaled by the ratio of enabled
       tail units and the averages restart.
     - Not built yet: the behavioural-model test of a code change.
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
     - Not built yet: no bench exists.
   * - The plain-deck fallback was only in the README.
     - minor
     - Every run logs which netlister wrote each cell.
     - kawcap build prints "(hdl21, sky130)" for every netlist. No fallback is in use on SKY130.
   * - The SG13G2 range bound is 4.4 times the matching bound, and a pair carries sqrt(2).
     - minor
     - The equations say so. The coefficients are read from the kits' mismatch models.
     - tests/test_kits.py reads 0.47 %um (SKY130) and 1 %um (SG13G2). The bounds are not
       built yet.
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
     - ngspice -b benches/review/x_above_vdd.sp. Not built yet: the level shifter, the VIN
       switch and the full-swing bench (cdc:top:x_within_rails).
   * - Nothing sets a least VCO gain. For a constant input the OSR-3 mean telescopes to
       (q2[n] - q2[n-3]) / (3 G_D), so a low-gain ring adds no resolution and still passes
       every row.
     - serious
     - Holds. The OSR-3 error is 0.35 LSB rms at the paper's 0.41 level/LSB and 0.85 LSB at 0.1,
       against 0.29 LSB for the SAR alone. It falls below the SAR's at about 0.5 level/LSB, and
       the window allows at most about 0.71. Rule: the sizing engine derives a least gain from
       a target resolution at OSR 3, a row checks it at every corner, and a cycle counter is
       added if the window cannot hold that gain.
     - python3 benches/review/least_gain.py (fixed seed 1, 20,000 trials a gain). Not built
       yet: the least-gain row and the target resolution (cdc:top:least_gain).
   * - d_out = d1 + d2 / G_D divides the 21-level centre by G_D. G changes with C_SENSE (G_A
       from 0.41 at 5 pF to 0.63 at 1 pF), so the offset moves from 51 to 33 LSB as the averages
       settle, and a 5 % drift of the phi3 frequency reads as 2.2 LSB.
     - serious
     - Holds by arithmetic on the plan's own numbers. Rule: the calibration measures d2 at zero
       residue for the trim code in use, refreshes it, subtracts it before dividing by G_D, and
       scales G_D for C_SENSE from d1.
     - Not built yet: the behavioural model and the calibration logic
       (cdc:calibration:centre).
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
