# kawcap

kawcap sizes the hybrid SAR plus ring-VCO capacitance-to-digital converter of "A 55fJ/conv-step
Hybrid SAR-VCO ΔΣ Capacitance-to-Digital Converter in 40nm CMOS" (Sections II and III) on SKY130
and SG13G2 from one description, designs/cdc.toml. It sizes the VCO quantizer from equations and
the kits' own device tables, writes Hdl21 netlists and KLayout layouts of each cell, checks the
predictions in ngspice and signs the cells off with the `signoff` command.

## Set-up and use

    make demo    # device tables, sizing, netlists and layouts of both kits from designs/cdc.toml
    make test    # runs the tests

Both commands make their own virtual environments on first use: `.venv` (kawcap, numpy 2.4.6,
matplotlib, klayout, pytest) and `.venv-hdl21` (hdl21, sky130-hdl21 and ihp-hdl21 7.0.0, all served by PyPI
under those names). Python 3.11, ngspice, Magic, Netgen, KLayout and the kits under `$PDK_ROOT`
(sky130A, ihp-sg13g2) must be on the machine. `.ci/run` installs what is missing and runs the
whole flow as CI does. `make demo` runs these steps for each kit:

    python -m kawcap.devices --kit sky130          # build/sky130/devices/<corner>.json
    kawcap size designs/cdc.toml --kit sky130      # prints the equations, writes build/sky130/sizing.json
    kawcap build build/sky130/sizing.json          # cells.json, netlist/, gds/ (SKY130 only)
    kawcap passes designs/cdc.toml --kit sky130    # sizes again on the wiring of the drawn ring core
    kawcap model build/sky130/sizing.json          # model/: studies, plots and datasheet
    kawcap verify --kit sky130                     # make verify: the ring check at every corner

The project needs the `signoff` command for sign-off. A cell or block is signed off only when
the last line of `signoff run signoff/vco_quantizer_sky130.toml` is SIGNOFF PASS. Until then the
run ends SIGNOFF OPEN, and signoff/pending lists every row that is not met, with its reason.

## Sizing

`kawcap size` prints every equation with its inputs, its result and the bound that decided it,
and refuses a design that does not close, naming the failing term. It takes the seven corners
and the least-gain bound from the kit's locked limits file in signoff/.

- C_u is the largest of the range, matching and smallest-capacitor bounds, with the kit's σ(C)/C
  read from its mismatch model. G, C_X and the LSB follow at the largest C_SENSE and each corner's
  VDD, and VCM is placed to centre the X excursion, which must stay 3 % of VDD inside both rails.
- The least gain comes from the target SNR at the OSR (1.65 level/LSB for 64.2 dB over 5 pF).
  The sizing aims the predicted G_A 15 % (the prediction error) above the larger of it and the
  specification's 1.7 level/LSB at every corner. The drawn cells, simulated joined as the block
  joins them, fail the least_gain row at ss_hot. There the samplers and the counter on the ring
  lower K_VCO more than 15 % below its prediction, and node X gives up part of the residue when
  C_F's plate joins it, which together spend the margin.
- The counter length N is the smallest that closes the phase budget (span excursion, half a trim
  step, 3σ trim mismatch and the margin within W/2) and the gain at every corner. A gm/I_D target
  above what the 125 °C table allows is refused for that N.
- The ring frequency comes from the device tables: the stage delay C V / (2 I_eff) with the
  effective current of Na et al. net of the opposing keeper, the pfet body effect, the static
  leakage and the wiring of each node. Each operating point solves the rail where the ring takes
  I_CM, the enabled tail and the leakage of the disabled units. K_VCO is the frequency difference
  of two such points 10 mV apart on T, and the sizing prints K_VCO / f at the start-up code with
  its factors (the tail's gm/I_D at its drain voltage, its share of the rail current and the
  ring's d ln f / d ln I), which no wiring moves.
- The wiring comes in passes. The first pass takes an estimate: 8.2 fF a ring node and as much
  again as the tail gates on T for SKY130, from the drawn core, and the third review's 2.5 fF and
  0.1 for SG13G2, whose ring core is not drawn yet. `kawcap passes` then draws the ring core,
  extracts it with `signoff extract`, reads the mean wiring of the 14 ring nodes (the coupling to
  the complement counted twice, because the two switch the other way at once), of T and of the
  rail, and sizes again, until the wiring the layout reads lies within 2 % of what the sizing
  used, for three passes at most. Wiring between T and the level shifter's plate lies in
  parallel with C_F, so the MIM is drawn that much smaller. The equations name the pass and the
  netlist (with its sha256) of every wiring figure. `kawcap size --extracted NETLIST` runs one
  such pass and refuses a netlist of another cell, without a ring node, T or RAIL, with a line
  it cannot read, or older than the layout.
- I_CM is the larger of the current that gives the description's levels in φ1 and φ2 at tt and
  the one that puts the predicted rail at every corner 1.6 times above 6 n U_T, the full
  switching of the level restorer's pfet pair. The factor covers the model, which the ring check
  found to read hot low-current rails up to 38 % high. On SG13G2 the second bound decides, at
  ff_hot, where the ring's own leakage takes most of I_CM. The tail switch is the shortest
  (plain pfet first, then high-threshold) whose disabled units add at most half the phase margin
  to A_cm. The charge that each LSB's drain node gives the rail at the PHI3 edge is counted in the
  advance.
- The trim code comes from the start-up search. The sizing prints the trim headroom (the top code
  against the corner's need) at every corner, and the highest code the search may set. That is
  63, with no cap, because the slow corners need the top of the range, and the restorer must
  therefore count the top code at every corner. A code centres the advance only near the
  temperature and supply at which the search found it. Held from one end of the temperature
  range to the other, it can put the advance outside the decode window, so the search must run
  again whenever the temperature or the supply moves.
- The VIN switch is a low-threshold nfet (4/0.35 µm, the shortest that the kit's lvtn rules allow)
  beside a regular pfet (6/0.5 µm). A regular nfet barely conducts at VCM at ss_cold, and a
  low-threshold pfet leaks hundreds of nA at the hot fast corners with X at its highest. G_A uses
  G_LS less the plate's settling on VIN through the switch, averaged over φ3 (0.777 at ss_cold to
  0.796 at ff_cold against 0.8 on SKY130, from `make demo`). The switch resistance comes from the 1 µm tables and reads 1.5 times
  the 4 µm nfet's at ss_cold (benches/review/vin_switch.sp), which keeps that share low by about
  half a percent.
- The device tables sweep every polarity at 1 µm and, over short lengths, at the kit's narrowest
  width; a device between the two is interpolated in width, because a narrow finger carries a
  different current and capacitance per µm. The pfet is also swept as whole devices of 2, 2.5
  and 3 µm at 0.5 µm, the tail's shortest source length.
- Each trim LSB is one drawn channel. The unit source is the narrowest of those widths whose one
  device covers the LSB at the density that the gain allows, and the density is then lowered
  until the LSB is that device exactly, so the trim range stays the designed one. The sizing
  prints the width taken, the LSB it needed, both densities and the estimated G_A at the weakest
  corner before and after. The replica, the I_CM stacks and the restorer's tail use the same
  device, and the mirror's mismatch counts at the replica's drawn area. The I_CM stacks take the
  fewest devices that draw from I_CM up to 10 % above it. At every corner the sizing prints one
  LSB's current mismatch in levels against half a trim step.

sizing.json holds the cell sizes, the trim, bias and level-shifter values and, per corner, the
start-up code, the advance and budget terms, G_A, and the figures the ring check should read on
the schematic (no wiring) and, under `with_wiring`, on the extracted block.

## What is drawn

| cell | kits | contents | state |
|---|---|---|---|
| ring_stage | SKY130, SG13G2 | two current-starved inverters on the tail rail and a weak cross-coupled pair | SKY130: netlist, layout, DRC, LVS, extraction; SG13G2: netlist |
| tail_unit | SKY130, SG13G2 | `units` pfet sources with their gates on T, one series switch of their summed width (in fingers of at most 13 µm on SKY130), and the NAND of PHI3 and TRIM | SKY130: netlist, layout, DRC, LVS, extraction; SG13G2: netlist |
| bias | SKY130 | the diode-connected replica that makes VB from IBIAS, the I_CM source as series stacks of the replica device, and the VB decoupling MIM | netlist, layout, DRC, LVS, extraction |
| level_shifter | SKY130 | C_F (cap_mim_m3_1), the switches that precharge its plate to VCM and connect it to VIN, the switch that holds T at VB, and the gates that make EN and the non-overlapping switch phases from PHI3 | netlist, layout, DRC, LVS, extraction |
| restorer | SKY130 | a pfet-pair comparator of stage 0's outputs with a bias tail of about 2 µA from VB, about 2 µA more from boost units while EN is high, and two inverters to full-swing clocks, the first with an nfet three times the minimum | netlist, layout, DRC, LVS, extraction |
| ring_core | SKY130 | seven ring stages, the base and six trim tails, bias, level shifter and restorer | netlist, layout, DRC, LVS, extraction, ring, shifter and leakage benches |
| ring_check | SKY130, SG13G2 | seven ring stages in a loop on a base tail and six binary trim tails, for the ring check bench only | netlist |
| phase_sampler | SKY130 | a StrongARM latch with a pfet input pair, its cross-coupled pfets as large as the pair, and a ratioed SR latch behind it, 15 devices | netlist, layout, DRC, LVS, extraction, sampler and sampler_offset benches |
| cycle_counter | SKY130 | counter A (N static toggle flip-flops in a ripple chain), register B (N static latches), the count latches for CA and CB, and the CLKB inverter, 108 devices at N = 3 | netlist, layout, DRC, LVS, extraction, counter bench |

The ring stage's ports are VDD, VSS, RAIL (the tail rail), INP, INN, OUTP and OUTN. The tail
unit's ports are VDD, VSS, T, PHI3, TRIM and RAIL. The ring core's are:

| port | direction | meaning |
|---|---|---|
| VDD, VSS | supply | |
| IBIAS | inout | the replica's diode node (VB): an external sink draws I_BIAS from it. I_BIAS alone charges VB's decoupling capacitor, so VB takes many sample periods to settle after power-up, and the start-up search must wait until it has settled, because a code found on a moving VB is wrong for the settled bias |
| VCM | input | mid-rail reference, the precharge level of C_F's plate |
| VIN | input | node X |
| PHI3 | input | high during φ3 |
| TRIM0 to TRIM5 | input | tail trim code |
| CKA, CKB | output | the restorer's clocks; CKA rises as OUT0P rises past OUT0N |
| OUT0P to OUT6N | output | the stage outputs, labelled for benches and fault runs |
| RAIL, T | inout | the tail rail and the tail gates, labelled for benches |

The phase sampler's ports are VDD, VSS, CLKB, INP, INN and Q. It resets while CLKB is high and
decides as CLKB falls; Q goes high when INP is above INN and holds until the next decision. The
cycle counter's are:

| port | direction | meaning |
|---|---|---|
| VDD, VSS | supply | |
| CKA, CKB | input | the restorer's clocks; A counts as CKA rises, B holds from CKA rising and follows A while CKA is low |
| CLK | input | sample clock |
| CLKB | output | CLK inverted, for the phase samplers |
| CA0 to CA2, CB0 to CB2 | output | A and B as counts that rise by one a cycle; they follow A and B while CLK is low and hold from CLK rising until it falls |
| A0 to A2, B0 to B2 | output | A and B as the latches hold them, the complement of the count, for benches |

The sampler is drawn one device a slot, its RESET half a mirror of its SET half, with its channel
tracks in a fixed order (CLKB, XN and XP, TAIL, Q, SET, RESET, QB from the bottom), because a
tenth of a femtofarad more on one decision node moves its offset by tens of millivolts. The words
are read while CLK is high: Q, CA and CB hold from their decision until CLK falls.
The count is CA where the phase index lies from 3 to 10, CB from 11 to 13, and CB plus one from
0 to 2. That decode fails with the drawn cells. They were simulated joined as the block joins
them, in a deck outside the project's benches, with CLK rising at the end of φ3 as the plan's port
table has it. The decode then reads counter A before it has counted, and d2 is wrong by whole
cycles in normal conversions, so the decode_errors row fails. A's last change comes after both
the restorer's delay and A's own ripple. In the sign-off run of the change that drew the counter,
the restorer took 1.4 to 2.3 ns from stage 0's crossing to CKA (ring bench), and A settled 2.2 to
3.8 levels after CKA at 1.15 times the top code's frequency (counter bench). The counter bench
cannot show the failure, because it takes the phase from CKA and drives CKB from a source
(design review, Phase samplers and cycle counter, and Review of the count decode).

EN, made from PHI3 in the level shifter, enables the tail units about 0.4 ns after PHI3 rises.
The shifter releases T about 3.5 ns later at tt (5.5 ns at ss_cold, on the extracted core), when T
has followed VB through the hold switch, so the
charge of the units' turn-on lands on VB and its decoupling capacitor and not on the floating T.
Only then is C_F's plate moved from VCM to VIN. When PHI3 falls, EN stops the tail first, the
plate returns to VCM and T is held again. The base tail has EN on both inputs of its enable gate.

Each cell is one module under kawcap/cells/ with its ports, devices, Hdl21 generator and layout
plan. Sizes are checked and snapped to the kit's grid once, into build/<kit>/cells.json, which
both the netlist and the layout read. The ring core is drawn in two rows joined side by side
by RAIL, EN and IBIAS: the shifter, bias and tail under the two MIMs, and the restorer and ring stages
in a short row of their own, because the MIMs and the VIN switch set the height of their row and a
tall channel tripled the wiring of each stage output. The stages run in the order 0 6 1 5 2 4 3, so no stage output passes more
than one stage.

Every netlist comes from Hdl21 through the kit's own package (sky130-hdl21 or ihp-hdl21). No
plain-deck fallback is in use on either kit, and `kawcap build` names the netlister of each cell
as it writes it. The MIM is written as `sky130_fd_pr__cap_mim_m3_1` with w and l in µm, top plate
first. SG13G2 layouts are not drawn yet: the kit has no technology table in kawcap/kits/ yet,
and `kawcap build` says so.

## Ring core benches

The benches run through signoff on the extracted ring core, one ngspice thread each:

| bench | command | figures |
|---|---|---|
| ring | `python -m kawcap.bench ring` | frequency and rail at I_CM and at codes 0, 32 and 63, the ring cycles in which the restorer's CKA did not rise exactly once (at I_CM, at the top code 63 and over the three codes), K_VCO and the frequency at the start-up code (two runs with VIN a few millivolts either side of VCM, K_VCO as -df/dT on the labelled node T), and the run's accepted time points and Newton iterations |
| shifter | `python -m kawcap.bench shifter` | G_LS from VIN stepped by ±span in φ3, the step of T at each PHI3 edge, the VB dip and the tail's kick per LSB on T |
| leakage | `python -m kawcap.bench leakage` | vin_error_lsb: node X and an unloaded twin, each the predicted C_X less the block's own input and a coupling capacitor as large, reset to VCM, driven over the lowest and highest X in φ2 and back to VCM ± span |

The project rows of signoff/vco_quantizer_sky130.toml hold the restorer to no missed cycle at
I_CM and at the top code, G_LS within 10 % of the sizing's and the input leakage within 0.1 LSB
at every corner.

`kawcap verify --kit sky130 --extracted` (part of `make verify`) reads the ring and shifter
benches of a finished sign-off run (`--runs`, the run's spec folder) or runs them through
`signoff sim`, and compares each figure with the sizing's `with_wiring` prediction, which holds the
wiring of the last pass, the VB dip of each code and the drawn I_CM. It prints each target (K_VCO
within 15 %, the frequency at the start-up code within 10 % and at I_CM within 25 %) with its
largest error; `kawcap verify` on the schematic does the same for its own (the frequencies and
K_VCO within 10 %, K_VCO / f within 8 %). A target not met is printed, not failed, because the
kvco_prediction row of the quantizer bench is the gate. It also gives, at every
corner, the code at which the extracted core reaches the centre (interpolated in the measured
frequencies at codes 0, 32 and 63, with the measured I_CM advance and the predicted edge charge)
beside the start-up code the sizing predicts. It writes build/sky130/verify_extracted.md and fails
when a run fails or the restorer misses a cycle at I_CM or at the top code.

## Sampler and counter benches

These run through signoff on the extracted cells at every corner, one ngspice thread each:

| bench | command | figures |
|---|---|---|
| sampler | `python -m kawcap.bench sampler` | one sampler whose INP and INN cross as a stage's outputs do, at the corner's I_CM rail and at the φ3 rail of the start-up code, with an edge of a seventh of the predicted ring period; the CLK edge meets differentials from the whole swing down to 10 µV of both signs, and Q is read half a sample period later: the share resolved within 10 % of a rail, the decisions against the sign of a differential worth a quarter level or more, and the delay from CLK to Q at the whole swing and at worst |
| sampler_offset | `python -m kawcap.bench sampler --offset` | the offset in mV and in levels of the lowest I_CM rail, from a differential stepped by 2 mV from -200 to +200 mV and back at half the I_CM rail; its row runs 10 mismatch samples at tt |
| counter | `python -m kawcap.bench counter` | CKA at 1.15 times the top code's predicted frequency, with CLK walking half a level a sample over every phase index, and at 0.4 times the predicted I_CM rate with CLK at the sample rate: the samples whose decoded count differs from the CKA edges counted, the cycles in which A did not count exactly one or B did not hold and copy A's word, and the latest change of A after CKA in levels |

Their project rows hold every decision resolved and of the right sign, the offset within a
quarter level, and the counter to no miss, no count error and no copy error at either rate. Codes stay in order while no decision
moves half a level towards its neighbour's, so a quarter level is the offset's bound.

## Behavioural model

kawcap.model is a NumPy model of the whole converter. It covers:

- charge sharing of C_SENSE, C_REF, C_DAC and C_par on node X, with the reset noise of X;
- a 9-bit SAR with an ideal or mismatched DAC and comparator offset and noise;
- the ring's phase at I_CM and in φ3;
- sampling of the Johnson index, counter A and register B, and the decode into [k W, (k + 1) W);
- the 20-stage LFSR (x^20 + x^17 + 1) that drives R_n, and the background estimate of G_D.

Its output is d_out = d1 - R_n + (d2 - d2_0) / G_D. Equation (1) of the 40 nm paper carries
-R_n (1 - G_A / G_D), which is only so when the known dither is subtracted, so the model does so.
`kawcap model build/KIT/sizing.json` (part of `make demo`) reads a kit's sizing and writes
build/KIT/model/:

| file | contents |
|---|---|
| least_gain.png | SNR at OSR 3 against G_A from 0.1 to 4 level/LSB at tt, with the SAR-alone line |
| snr_osr.png | SNR against OSR at every corner |
| d2_histogram.png | d2 for R_n = 0 and 1, in test mode with a 50 kHz sine |
| spectrum.png | the spectrum of d_out in that run |
| datasheet.md, model.json | every figure, with the centre study and the equation (1) residual |

The datasheets are committed in doc/datasheets/, and .ci/run fails when the built ones differ.
The ring's phase carries every input over the long studies, so the model reads each number of the
sizing at 8 significant digits, and numpy is pinned, which keeps a datasheet the same on every
machine. The equation (1) residual, which is the rounding of double arithmetic, is stated as
less than 1e-9 LSB. tests/test_datasheet.py builds both datasheets from a sizing scaled by
1 ± 1e-12, with other thread counts and numpy's baseline SIMD kernels, and expects the same bytes.
`python -m kawcap.model bench --sizing build/sky130/sizing.json` prints the four figures of the
model rows (paper_gain, paper_mean_r1, paper_mean_r0, equation_1), and signoff runs it as the
bench `model`. The bench also reads the tail_unit netlist that signoff hands it and refuses one
whose tail source is not the sizing's, because G_A comes from that source.

## The description

designs/cdc.toml holds the sensing range, C_REF, sample rate and phase lengths, OSR, SAR
resolution, the target SNR with its capacitance range and quantization share, VCO stage count,
the decode window offset, I_CM levels, margin, trim bits and prediction error, LFSR length,
temperature range, supply and bias tolerances and the comparator offset budget. Kit facts live
in kawcap/kits/. A description with an unknown kit, a missing or unknown field, a value out of
range or invalid TOML is refused with a message that names the field, and nothing is written.

    kawcap check designs/cdc.toml

## Budgets

The plan sets the simulation budget in counts: at most 400 device instances in the extracted
quantizer, 12,000 accepted time points in a corner run of its bench and 8,000 in a mismatch sample
run. No specification row bounds a time, because a time measured on these shared machines moves
by a factor of two with the load. The ring bench prints its accepted time points and Newton
iterations, which do not depend on the machine, and signoff records them at every corner.

Times are benchmarks, run on a quiet machine beside a fixed reference deck and reported as a
ratio to it. `.venv/bin/python benches/budget/ring.py RUN` times the ring bench of one corner of a finished
sign-off run (RUN is its folder, such as build/signoff/vco_quantizer_sky130/spec/ring/tt) and
benches/budget/reference.sp, an 11-stage inverter ring on SKY130, in turn on one core. It prints
each deck's CPU and wall time, the ratio pair by pair, the counts and the devices of the
extracted netlist. A ring bench run on the core of 232 devices costs about seven reference decks
at tt, ss_cold and ff_hot (doc/budget.rst, Benchmark). doc/budget.rst also holds the convergence study of the ring bench's
time step, the cost per ring cycle and device, the stage times of .ci/run on two cores and the
projection of a whole sign-off in counts.

`benches/budget/tables.sh KIT` times a full rebuild of one kit's device tables on one core
(budget 2 minutes), and `benches/budget/sizing.sh KIT` times `kawcap size` once the tables exist
(budget 10 s). None of the three is a test. On the development machine, with nothing else
running, the two shell scripts gave 81 s (SKY130) and 38 s (SG13G2) for the tables and 5.4 s and
4.8 s for the sizing. The SKY130 tables then took on the two low-threshold flavours, swept at
0.35 and 0.5 µm only, and `benches/budget/tables.sh sky130` gave 101.5 s, with one other ngspice
job on another core. With the pfet's unit sweeps at 2, 2.5 and 3 µm it gave 107.3 s, with the
tables of both kits being built on other cores, and `benches/budget/sizing.sh` gave 6.2 s
(SKY130) and 2.6 s (SG13G2) on a quiet machine.

## Review runs

benches/review/ holds the short runs that checked the cases of the plan's second review
(doc/design_review.rst): `ngspice -b benches/review/x_above_vdd.sp` and
`python3 benches/review/least_gain.py`. `ngspice -b benches/review/tail_width.sp` gives the current
per µm of a tail source against its finger width, and `ngspice -b benches/review/vin_switch.sp` the
resistance of the closed VIN switch at ss_cold (doc/budget.rst, Extraction; doc/design_review.rst,
Ring core fixes). `ngspice -b benches/review/keeper_hold.sp` shows the ring's keeper holding each
rising node at -40 °C and not at 125 °C, and `python3 benches/review/kvco_forced_t.py
build/signoff/vco_quantizer_sky130/spec/ring/tt` measures K_VCO at the start-up code again with T
forced by a source, beside the ring bench's figure (doc/design_review.rst, Prediction from the
drawn layout). They gate nothing.

## Not built yet

The whole vco_quantizer block, its bench and the halved-tail fault are not built yet, so every
specification row of the quantizer stands on signoff/pending. SG13G2 has sizes and netlists but no layouts and no sign-off configuration.
The comparator, DAC array, SAR logic, calibration and whole CDC belong to the next release.
