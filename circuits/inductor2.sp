* inductor2: the kit's octagonal TopMetal2 spiral (PCell inductor2: w, s, d inner diameter, nr_r turns),
* which the kit gives no model for. Terminals: p and m the PCell's LA and LB leads, sub the substrate
* under the coil (tie it to the ground the substrate ties reach). Three coefficients (ind2_kl, ind2_te,
* ind2_kc) are fitted to Palace runs by `make em` (scripts/inductor_fit.py) and written to
* inductor2_fit.inc with the sizes they cover; outside those sizes the model is an extrapolation.
* Kit values: SG13G2 process specification rev. 1.2 (TopMetal2 sheet resistance 11 mohm/sq, width
* delta -0.14 um, 3800 ppm/K) and the SG13G2 stack that gds2palace ships (3 um TopMetal2 11.23 um
* over the silicon, oxide 4.1, EPI layer 3.75 um at 5 S/m). Works in op, ac, sp and tran; the
* temperature (.temp, or a corner's) moves every resistor of the track by tc1.
* lxp and lxm are the series inductance of the wiring that the layout adds at the p and m ends beyond
* the PCell's own leads: Magic extracts no inductance, so they are hand estimates from the drawn
* lengths (layout/lines.py writes them, scripts/lines_netlist.py sets them in the extracted view); 0 for
* the PCell alone.
.include inductor2_fit.inc

.subckt inductor2 p m sub w=10u s=2.1u d=150u nr_r=1 lxp=0 lxm=0
.param mu0 = 1.25663706e-6  eps0 = 8.8541878e-12  pi_ = 3.14159265
.param rsh = 11m            $ ohm/sq, TopMetal2 sheet resistance at 27 C
.param dw = -0.14u          $ TopMetal2 line width delta
.param tc = 3800e-6         $ 1/K, TopMetal2 sheet resistance
.param tm = 3u              $ TopMetal2 thickness
.param tox = 11.2303u       $ oxide under TopMetal2
.param tepi = 3.75u         $ the EPI layer under the oxide
.param sigepi = 5           $ S/m, the EPI layer
.param lead = 30u           $ each lead, pin centre to the ring
* geometry: outer and mean diameter, fill ratio, track length (the turns' mean perimeters and two leads)
.param dout = {d + 2*nr_r*w + 2*(nr_r - 1)*s}
.param davg = {(d + dout)/2}
.param fill = {(dout - d)/(dout + d)}
.param len = {nr_r*8*tan(pi_/8)*davg + 2*lead}
.param area = {len*w}       $ under the track, for the silicon's R and C
* Mohan's current-sheet inductance of an octagon (c1..c4 = 1.07, 2.29, 0, 0.19), times the fit's
* ind2_kl; the leads as a strip pair (geometric mean distance of a w by tm section 0.2235 (w + tm))
.param lcs = {mu0*nr_r*nr_r*davg*1.07/2*(ln(2.29/fill) + 0.19*fill*fill)}
.param llead = {mu0/pi_*lead*ln((w + s)/(0.2235*(w + tm)))}
* the track's resistance at 27 C and the skin effect of a slab of depth ind2_te: the exact Foster
* series of its internal impedance, Rdc (1 + sum_n 2 Rdc || s L_n) with L_n = 2 Rdc/(pi^3 n^2 fe),
* fe the frequency at which the skin depth is ind2_te; six terms (the sixth turns resistive at
* 4.93*36*fe, about 100 GHz) and the DC inductance of the rest, Rdc/(3 pi fe) - sum L_n, in series
.param rdc = {rsh*(len/(w + dw) + 2)}   $ the track and a square at each join of a lead and the ring
.param fe = {rsh*tm/(pi_*mu0*ind2_te*ind2_te)}
.param lsk = {2*rdc/(pi_*pi_*pi_*fe)}
.param ltail = {rdc/(3*pi_*fe) - lsk*(1 + 1/4 + 1/9 + 1/16 + 1/25 + 1/36)}
* shunt at each end: half the track's capacitance to the silicon (Sakurai and Tamaru's line over a
* plane, eps (1.15 w/h + 2.80 (t/h)^0.222) a length, times ind2_kc), then the EPI layer under the track
* as R || C to sub (EM's one-port cannot resolve the silicon's loss, see doc/inductor-em.md); across
* the leads their gap capacitance: the facing sides, t/s, and the coplanar strips' fringe, K(k')/K(k) = ln(2 (1 + sqrt(k'))/(1 - sqrt(k')))/pi with k = s/(s + 2 w), times ind2_kc
.param cox = {ind2_kc*eps0*4.1*(1.15*w/tox + 2.80*pwr(tm/tox, 0.222))*len/2}
.param csi = {eps0*11.9*area/tepi/2}
.param rsi = {2*tepi/(sigepi*area)}
.param kp = {sqrt(1 - (s/(s + 2*w))*(s/(s + 2*w)))}
.param cp = {ind2_kc*eps0*4.1*lead*(tm/s + ln(2*(1 + sqrt(kp))/(1 - sqrt(kp)))/pi_)}

lxp p  pi {lxp}                          $ the wiring drawn at the p end, a hand estimate
lxm m  mi {lxm}                          $ and at the m end
ls  pi n0 {ind2_kl*lcs + llead + ltail}   $ external inductance and the internal inductance beyond six terms
rdc n0 n1 {rdc} tc1={tc}                  $ the track at DC
r1  n1 n2 {2*rdc} tc1={tc}                $ skin effect, term 1: resistive above 4.93 fe
l1  n1 n2 {lsk}
r2  n2 n3 {2*rdc} tc1={tc}                $ term 2, above 4 x 4.93 fe
l2  n2 n3 {lsk/4}
r3  n3 n4 {2*rdc} tc1={tc}
l3  n3 n4 {lsk/9}
r4  n4 n5 {2*rdc} tc1={tc}
l4  n4 n5 {lsk/16}
r5  n5 n6 {2*rdc} tc1={tc}
l5  n5 n6 {lsk/25}
r6  n6 mi {2*rdc} tc1={tc}
l6  n6 mi {lsk/36}
cp  pi mi {cp}                            $ the leads' gap
coxp pi xp  {cox}                         $ p end: oxide
rsip xp sub {rsi}                         $ silicon under it
csip xp sub {csi}
coxm mi xm  {cox}                         $ m end
rsim xm sub {rsi}
csim xm sub {csi}
.ends inductor2
