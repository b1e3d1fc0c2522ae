# inductor2: the model of the kit's spiral, fitted to Palace (`make em`)

The kit's `inductor2` PCell (one-turn octagons on TopMetal2 here) has no SPICE model. The project
gives it in `circuits/inductor2.sp`: equations in w, s, d and nr_r with three coefficients fitted to
Palace runs of the PCell alone, written by `scripts/inductor_fit.py` to `circuits/inductor2_fit.inc`
with the sizes they cover. This is the record of the run that made them. Every figure below is from
`make -j2 em EM_NP=3` on the files of revision f7fa45e (log `build/em/em.log`, each Palace run's log in
`build/em/NAME.log`, none of them committed); none is from the schematic or an extracted layout.

## Tools

- gds2palace 0.9.2 and Palace 0.18.1 (PyPI `palace-solver` 0.18.1.post5, "Git changeset ID:
  v0.18.1"), gmsh 4.15.2, in `build/em-venv` (`make em-venv`); KLayout draws the PCell.
- Three MPI processes a run, two runs at a time, on an 8-core machine that ran ngspice benches
  beside them (load average 6 to 10), so the wall times below are not the solver's alone.

## The EM model

- Geometry: `layout/inductor_em.py` draws the kit's `inductor2` PCell alone (w 10 um, s 2.1 um,
  nr_r 1, d the inner diameter across the flats) and flattens it; TopMetal2 only, since a one-turn
  coil has no underpass. The PCell's leads run 30 um from the pins to the ring, 2.1 um apart.
- Port: one lumped port (gds2palace layer 201), in-plane in TopMetal2 across the 2.1 um gap between
  the two leads at the PCell's pins (y -1 to 1 um), 100 ohm: the voltage across the coil.
- Stack: `SG13G2_FEM_200um.xml` as gds2palace ships it. TopMetal2 3 um thick at 30.3 MS/m
  (11.0 mohm/sq, the kit's target 11), its bottom 11.23 um above the silicon; SiO2 (4.1) to 0.4 um
  of passivation (6.6) over TopMetal2 and 200 um of air; under the oxide 3.75 um of EPI (5 S/m) and
  176.37 um of bulk silicon (2 S/m, 11.9). No ground is drawn (no SUBGND, no backside plane): the
  silicon is the only path under the coil, as in a chip whose substrate ties are far from the coil.
  The chip's layers reach 50 um beyond the metal and air 50 um further, to second-order absorbing
  boundaries, as in `make em-segment`.
- Conductors: gds2palace's `solve_inside_skin` (TopMetal2 meshed as a volume with thin layers along
  its faces, 0.4 and 1 skin depth at 20 GHz), since its default surface impedance is documented in
  gds2palace to put the peak Q of top-metal coils 18 to 30 % high.
- Mesh: 4 um at the metal edges (`refined_cellsize`), 70 um at most, 10 cells a wavelength, order 2
  elements: for d 155 um, 34496 tetrahedra, 199606 unknowns (ND, p 2).
- Sweep: 0.1 to 20 GHz in 0.1 GHz steps, Palace's adaptive sweep to 2e-3 (gds2palace writes 2e-2).

## The model (`circuits/inductor2.sp`)

Between p and m: Mohan's current-sheet inductance of an octagon (c1..c4 = 1.07, 2.29, 0, 0.19)
times `ind2_kl`, and the two leads as a strip pair; the track's DC resistance from the kit's
TopMetal2 sheet resistance (11 mohm/sq, width delta -0.14 um, SG13G2 process specification rev.
1.2) over its mean length, plus a square at each join of a lead and the ring; the skin effect as a
slab of effective depth `ind2_te`, realised exactly by its Foster series, Rdc (1 + sum_n 2 Rdc ||
s L_n) with L_n = 2 Rdc / (pi^3 n^2 fe), six terms and one series L for the rest. Every resistor
carries the kit's TC1RSTM2 of 3800 ppm/K (`tc1`), and since L_n is Rdc over fe, both in proportion
to the resistivity, the skin terms' inductances do not move with temperature: R rises as the
resistivity at low frequency and as its square root once the skin effect sets in, as a metal does.
At each end to `sub`: half the track's capacitance to the silicon (Sakurai and Tamaru's line over a
plane) times `ind2_kc`, then the EPI layer under the track as R || C; across the leads their gap
capacitance (facing sides and coplanar-strip fringe) times `ind2_kc`. It runs in op, ac, sp and
tran (`tests/test_inductor_fit.py` holds ngspice's Y11 to the fit's equations within 1e-4).

## The fit

Least squares on S11 of the nine sizes together, 0.1 to 20 GHz, gives `ind2_kl` = 0.74739,
`ind2_te` = 1.8666 um and `ind2_kc` = 1.0348. The drawn sizes are d = 53.39 (L5, the PCell's
smallest at w 10 um), 100 (L1), 105 (L2), 130 (L4) and 140 um (L3); 70, 110, 150 and 155 um are
covered beside them. `tests/test_inductor_fit.py` fails on a drawn size that is not covered.

| d (um) | L at 1 GHz (pH) | R at 1 GHz (ohm) | Q at 10 GHz, Palace | Q at 10 GHz, model (27 C) | model Q at 10 GHz, -40 / 85 C | worst S11 error |
|---|---|---|---|---|---|---|
| 53.39 | 113.1 | 0.351 | 9.42 | 11.19 | 12.33 / 10.35 | 0.016 dB, 1.30 deg |
| 70 | 150.3 | 0.412 | 10.98 | 12.14 | 13.31 / 11.17 | 0.015 dB, 0.94 deg |
| 100 | 222.6 | 0.524 | 12.77 | 13.41 | 14.51 / 12.18 | 0.017 dB, 0.42 deg |
| 105 | 235.3 | 0.543 | 13.07 | 13.58 | 14.65 / 12.31 | 0.017 dB, 0.32 deg |
| 110 | 247.9 | 0.562 | 13.28 | 13.73 | 14.77 / 12.41 | 0.018 dB, 0.25 deg |
| 130 | 299.5 | 0.637 | 13.98 | 14.26 | 15.12 / 12.74 | 0.020 dB, 0.20 deg |
| 140 | 326.1 | 0.675 | 14.24 | 14.46 | 15.22 / 12.83 | 0.021 dB, 0.31 deg |
| 150 | 352.6 | 0.713 | 14.46 | 14.63 | 15.27 / 12.89 | 0.022 dB, 0.37 deg |
| 155 | 366.3 | 0.732 | 14.56 | 14.71 | 15.28 / 12.91 | 0.023 dB, 0.44 deg |

L and R are Palace's, across the PCell's leads. Q is taken across the leads with the substrate
grounded. A 0.02 dB error of S11 is a few percent of a coil's reactance, and the model's L falls less
with frequency than Palace's (`doc/inductor_em.png`). Over 1 to 13 GHz the model's L against
Palace's is -4.3 to -1.1 % at d 140 um (L3), -3.9 to -0.7 % at 130 um (L4), -2.7 to +0.5 % at 105 um
(L2), -2.3 to +1.0 % at 100 um (L1) and +3.2 to +8.9 % at 53.39 um (L5): these five sizes solved again
by `make em`'s runs on the layout of revision a4b7807, which gave the table's L at 1 GHz to the last
digit, against the fit's equations (`scripts/inductor_fit.py`, model_z). Near 10 GHz, where the
inductors matter most, the drawn sizes are within -1.4 to +8.9 %: about 4 pH on L3, and 9 pH on L5,
3.1 % of its 296 pH, against the 3 % to which `tests/test_lines_sizes.py` holds each spiral and its
leads (sized at 1 GHz). The model's Q is high on the small coils, 19 % at d 53.39 um (L5) and 11 % at
d 70 um, and within 5 % from d 100 um up. L5 is not the worst inductor of `lines_q`: at ss_hot L4 reads
13.1 with its leads (the model's Q within 2 % at d 130 um) and L5 15.2, which 19 % lower would be 12.8
(`signoff run signoff/lines.toml` on revision a4b7807, the same in the clean-clone run of 4b3b559), so the
Q row is not set by the small size. The
temperature columns come from the model alone (TC1RSTM2 on every resistor), since Palace solves at
one temperature.

## Convergence

d 100 um was solved again with the edge mesh halved (2 um, `--cell 2`): S11 moved 0.005 dB and
0.33 deg at most, L 222.6 -> 224.4 pH at 1 GHz and 212.2 -> 214.8 pH at 10 GHz, Q at 10 GHz
12.77 -> 13.12. The fit's error is of the same size as the mesh's.

## The P and N pair

d 110 um, larger than L1 (100 um) and L5 (53.39 um), the two drawn closest to their twins, was
solved as a pair, the N coil the mirror image of the P coil, centres 250 um apart (the closest that
`layout/lines.py` allows), as one two-port: k = -0.0089 at 1 GHz and at 10 GHz. Smaller coils at the
same pitch were not run. The coupling of the twins is left out of
the model and of `circuits/lines.sp`.

## Run times

Palace's wall time a run: 89 s (d 53.39 um) to 441 s (d 155 um), 309 s for the halved mesh and
602 s for the pair, 48 minutes in all on three processes a run (`/usr/bin/time`, in `build/em/em.log`).

## The leads (`make em-leads`)

`layout/lines.py` writes each lead's inductance as a hand estimate (`layout/inductance.py`): a
spiral's two leads side by side, 5 um apart outside its keep-out, as thick coplanar strips with the
current on their facing walls (0.50 pH/um a loop), a lead 5 um over its twin across the axis at half
that, and a lead far from its twin at 0.94 pH/um (`make em-segment`). `make em-leads` checks them: L2
and L4 of the p line, each cut from `build/gds/lines.gds` with its leads (`layout/lead_em.py`), one
port across the 7 um between its two tap ends, the same stack, mesh and sweep as above, two processes
a run. `scripts/lead_check.py` sets Palace's L (Im Z / 2 pi f) against the model's spiral plus the two
leads' estimates. The figures are from `make -j2 em-leads EM_NP=2` on the layout of revision a4b7807
(logs `build/em/leads/l2p.log` and `l4p.log`, not committed), with the tool versions above.

| inductor | 1 GHz | 2 GHz | 5 GHz | 10 GHz |
|---|---|---|---|---|
| L2 (d 105 um, leads 92.2 + 136.1 pH), Palace / estimate | 453.5 / 457.1 pH | 446.0 / 456.9 | 430.8 / 455.1 | 426.3 / 451.3 |
| L4 (d 130 um, leads 150.9 + 99.9 pH), Palace / estimate | 546.9 / 538.6 pH | 539.0 / 538.3 | 523.7 / 536.2 | 524.2 / 531.8 |

Palace's L2 is 0.8 to 5.5 % under the estimate, and L4 within -2.3 to +1.5 % of it. With the spirals
alone from Palace runs of the same sizes (`make em`'s runs of d 105 and 130 um on the same revision:
235.3 and 299.5 pH at 1 GHz, 224.9 and 288.7 pH at 10 GHz), Palace's leads, with the port's closure,
are 218 pH (1 GHz) and 201 pH (10 GHz) for L2 against the estimate's 228 pH, 5 and 13 % under it,
and 247 and 236 pH for L4 against 251 pH, 1 and 6 % under it: the estimate of the 5 um pairs is high,
most at 10 GHz; the cause was not studied. Palace's wall time was 1352 s (L2) and 1536 s (L4), the two
runs at once beside other work.
