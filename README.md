# kawcap

kawcap sizes the hybrid SAR plus ring-VCO capacitance-to-digital converter of "A 55fJ/conv-step
Hybrid SAR-VCO ΔΣ Capacitance-to-Digital Converter in 40nm CMOS" (Sections II and III) on SKY130
and SG13G2 from one description, designs/cdc.toml. It writes Hdl21 netlists and KLayout layouts of
each cell and checks them with the `signoff` command.

## Set-up and use

    make demo    # reads designs/cdc.toml, writes build/sky130/ netlists and layouts
    make test    # runs the tests

Both commands make their own virtual environments on first use: `.venv` (kawcap, klayout,
pytest) and `.venv-hdl21` (hdl21, sky130-hdl21 and ihp-hdl21 7.0.0, all served by PyPI under
those names). Python 3.11, ngspice, Magic, Netgen, KLayout and the kits under `$PDK_ROOT`
(sky130A, ihp-sg13g2) must be on the machine. `.ci/run` installs what is missing and runs the
whole flow as CI does.

The project needs the `signoff` command for sign-off. A cell or block is signed off only when
the last line of `signoff run signoff/vco_quantizer_sky130.toml` is SIGNOFF PASS. Until then the
run ends SIGNOFF OPEN, and signoff/pending lists every row that is not met, with its reason.

## What is drawn

| cell | kit | contents | state |
|---|---|---|---|
| ring_stage | SKY130 | two current-starved inverters on the tail rail and a weak cross-coupled pair | netlist, layout, DRC, LVS, extraction |
| tail_unit | SKY130 | PMOS source with its gate on T, series PMOS switch, NAND of PHI3 and TRIM | netlist, layout, DRC, LVS, extraction |

The ring stage's ports are VDD, VSS, RAIL (the tail rail), INP, INN, OUTP and OUTN. The tail
unit's ports are VDD, VSS, T, PHI3, TRIM and RAIL. The tail unit's `units` setting puts that
many source and switch devices in parallel, so the trim weights are made of equal devices.

Every netlist comes from Hdl21 through sky130-hdl21. No plain-deck fallback is in use on SKY130,
and `kawcap build` names the netlister of each cell as it writes it. The sizes of both cells are
hand values from designs/cdc.toml until the sizing engine replaces them.

## The description

designs/cdc.toml holds the sensing range, C_REF, sample rate and phase lengths, OSR, SAR
resolution, VCO stage count and decode window, LFSR length, temperature range, supply and bias
tolerances, the comparator offset budget and, for now, the hand sizes of each kit's cells. Kit
facts (devices, supplies, model files, the capacitor matching coefficient, the residue span) live
in kawcap/kits/. A description with an unknown kit, a missing or unknown field, a value out of
range or invalid TOML is refused with a message that names the field, and nothing is written.

    kawcap check designs/cdc.toml
    kawcap build designs/cdc.toml --kit sky130

## Review runs

benches/review/ holds the short runs that checked the cases of the plan's second review
(doc/design_review.rst): `ngspice -b benches/review/x_above_vdd.sp` and
`python3 benches/review/least_gain.py`. They gate nothing.

## Not built yet

The bias replica, level shifter, ring core, samplers, the whole vco_quantizer block, its benches
and the halved-tail fault are not drawn yet, so every specification row stands on signoff/pending.
The two stretch rows, centre_prediction and supply_current, are not measured yet. SG13G2 has its
kit facts but no cells. The comparator, DAC array, SAR logic, calibration and whole CDC belong
to the next release.
