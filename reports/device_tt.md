# Device fingerprints (sky130): gate capacitance measured, Cinv in I0, a fit region, the SS check in the fit's own window

Issue 24. All numbers from one run of `ttw device --out DIR -j 2` (seven devices x tt ff ss sf fs, 25 C;
51.9 s wall on 2 workers with a warm cache; a cold run of the 105 gate-capacitance decks takes
about 35 s on 2 workers). The tables below are that run's report.md; the tt rows are the ones `make test` re-measures
(tests/test_device.py, tests/test_gatecap.py).

## Summary

| device | W/L um | Cinv tt mF/m^2 (5 corners) | Term_V tt m/s | rms in tt | worst in tt | median rms in (5 corners) | worst in (any corner) | SS flags (same window) |
|---|---|---|---|---|---|---|---|---|
| nfet_01v8 | 1/0.15 | 7.765 (7.756-7.775) | 1.43e+05 | 22.3% | 71% | 21.6% | 72% | 0/5 |
| nfet_01v8_lvt | 1/0.15 | 7.368 (7.360-7.375) | 1.52e+05 | 12.6% | 44% | 12.7% | 49% | 0/5 |
| pfet_01v8 | 1/0.15 | 7.393 (7.353-7.428) | 1.28e+05 | 10.0% | 25% | 10.0% | 29% | 0/5 |
| pfet_01v8_lvt | 1/0.35 | 7.631 (7.583-7.671) | 3.12e+04 | 32.5% | 69% | 29.8% | 69% | 5/5 |
| pfet_01v8_hvt | 1/0.15 | 7.394 (7.353-7.434) | 1.02e+05 | 17.0% | 38% | 16.9% | 43% | 4/5 |
| nfet_g5v0d10v5 | 1/0.5 | 2.910 (2.909-2.910) | 1.15e+05 | 7.5% | 41% | 8.4% | 47% | 0/5 |
| pfet_g5v0d10v5 | 1/0.5 | 2.863 (2.862-2.864) | 5.85e+04 | 22.1% | 59% | 22.6% | 84% | 2/5 |

- **Gate capacitance by the document's method** (section 2: constant current into the gate of one device,
  C = I/(dVgs/dt) read back from the ramp, accumulation -VDD to strong inversion +VDD): Cinv (the part of the
  strong-inversion plateau that scales with L, from L and 5L) is 7.4-7.8 mF/m^2 for the 1.8 V thin oxide and
  2.86-2.91 mF/m^2 for the 5 V thick oxide: 0.89-0.94 (thin) and 0.97-0.98 (thick) of 3.9 eps0/toxe of the
  kit's cards (toxe 4.148 nm nfet, 4.23 nm pfet; 11.6 / 11.75 nm for the 5 V pair), and 37-39 % / 14-15 % of
  the document's 20 mF/m^2. It barely moves with the corner (<= 1.2 % thin, <= 0.1 % thick). The cross-check by charge integration of a voltage ramp agrees within
  0.04 % rms over the whole C(Vgs) of every (device, corner) (worst point 0.23 %, plateau
  0.014 %). The overlap and fringe that do not scale with L are 0.17-0.34 fF per um of W
  (the document's model: 0.2 fF/um).
- **I0 from the measured Cinv** (tch held at 0.7: Term_V and tch enter the DC current only as
  Term_V*tch/(2-tch)); Term_V is now a velocity of the right order: at tt 1.0-1.5e5 m/s for the three nfets and for pfet_01v8 / pfet_01v8_hvt (0.7-1.7e5 over the corners), beside the document's
  1.23e5 m/s (with Cinv held at 0.02 it was a free magnitude factor). The long-channel pfet_01v8_lvt
  (L = 0.35 um) asks for 3.1-3.4e4 m/s, the 5 V pfet 5.2-6.5e4 m/s.
- **Fit region** (declared below, the same rule for both device classes): from the bottom of the window where
  n is fitted and 10x above the measured drain-bulk floor, to VDD, out of the ohmic law as read off BSIM.
  In-region rms at tt: 2 of 7 devices within the 10 % goal (nfet_g5v0d10v5 7.5 %, pfet_01v8 9.96 %);
  the other five 12.6-32.5 % (was 24-121 %, worst points up to 945 %, now up to 71 % at tt). Not met:
  unmet.toml `device-rms-tt`, with the measured reason (the model's form: the error is spread over
  subthreshold, moderate and strong inversion alike).
- **SS check made consistent**: the BSIM curve's slope and the playback's slope through the same points of
  the window where n is fitted, at 50 mV and at VDD; the steepest BSIM slope is shown for information only.
  Flags at tt: 2 of 7 (was 5), over the corners 11 of 35 (was 24): pfet_01v8_lvt and pfet_01v8_hvt, whose own
  BSIM window slopes differ by 11-12 % between the two Vds (one n cannot match both to 5 %), and
  pfet_g5v0d10v5 at ff / fs (-5.2 / -5.4 % at 50 mV). unmet.toml `ss-slope` updated.
- **Orderings**: 31 of 31 hold (Vt0 pfet lvt < svt < hvt at every corner, ss > tt > ff for every device).
- **Fingerprint CSV** gains Cinv (F/m^2), Cinv_raw, C_par, Term_V_m_s, tch, the window slopes and the region's
  bounds; `ttw diff` compares Cinv at 0.1 % (ttw/watch/diff.py: the decks' numerics move it < 3e-7, a kit card
  with toxe +1 % moves it -0.98 %, a +1 mV delvto -0.004 %).
- sg13g2 (same code, `ttw device --kit sg13g2 --corners tt ff ss`, 37 s): Cinv lv 12.1-13.1 mF/m^2, hv
  4.3-4.7 mF/m^2, cross-check within 0.18 % rms; in-region rms 23-33 %, 0 SS flags; orderings 12 of 12.


## What was compared with what

| quantity | from | notes |
|---|---|---|
| gate capacitance | ttw.char.gatecap: the document's method (section 2): a constant current into the gate of one device (drain, source, bulk at 0), C = I/(dVgs/dt) read back from the ramp, -VDD -> +VDD (NMOS; mirrored for PMOS); cross-check: dQ/dVgs of a voltage ramp (charge integration) | Cinv = (C_plat(L2) - C_plat(L)) / (W (L2 - L)), plateau = mean C over \|Vgs\| in [0.8 VDD, VDD], L2 = 5 L; 3 decks per (device, corner) |
| BSIM curves | ngspice, kit models (per-corner section), the kit's device subcircuit, bulk on its own source | Id-Vgs at \|Vds\|=50 mV and VDD, Id-Vds family, drain-bulk current beside each point; one deck per (device, corner) |
| fit, stage 1 | fitting.fit_n_subthreshold: n from the BSIM Id-Vgs points (both Vds) with Icc*1e-3 < \|Id\| < Icc, Icc = 1e-07 A x W/L (Vt0 held at Vt_cc, rpara 0) | the subthreshold ideality factor: the window of the SS check |
| fit, stage 2 | fitting.fit_device over the region's points, n held, I0 = Cinv(measured)*n*Vth*Term_V*tch/(2-tch), tch = 0.7: least squares of ln(I_model/I_BSIM), then of I_model/I_BSIM - 1 started there (lmfit) | (Vt0, Kds, rpara, Term_V); rpara solved self-consistently |
| errors rms/worst | playback subckt (B-source + rd/rs) run in ngspice through the SAME deck vs the BSIM curves | \|I_playback/I_BSIM - 1\| over the region's points; outside: reported only |
| SS, same window | least-squares slope of log10\|Id\| vs \|Vgs\| over the BSIM points of the stage-1 window, BSIM curve and playback curve at the same Vgs, at 50 mV and at VDD | flag if \|SS_playback/SS_BSIM - 1\| > 5% at either Vds |
| SS steepest (information) | steepest slope of the whole BSIM log Id-Vgs (fitting.ss_from_curve) | beside n*ln(10)*kT/q of the fitted n; not a check |
| Vt_cc (reference only) | BSIM \|Vgs\| at \|Id\| = 1e-07 A x W/L, \|Vds\| = 50 mV / VDD; playback: the same criterion on the fitted model's ngspice curve | a conventional threshold beside Vt0 |

## Gate capacitance (the document's method) and Cinv

Document 000_f2b29aad7fb58ee6 section 2: an ideal current source, shorted by a switch until t = 0, charges the gate of one transistor; C(Vgs) = I / (dVgs/dt). Here the switch holds the gate at -VDD (accumulation; +VDD for a PMOS), drain, source and bulk at 0, and the ramp is read up to +VDD (strong inversion). Cinv from the plateau |Vgs| in [0.8*VDD, VDD] at L and L2 = 5*L; current sized for a ~10 ns ramp, max step 5 ps, reltol 1e-6; read-out grid VDD/180 from -VDD+0.02*VDD (accumulation) to +VDD (strong inversion), signs mirrored for a PMOS.

Cinv is the part of the plateau capacitance that scales with L (two lengths, same W, both by the document's method): the overlap and fringe capacitances, which the document's own model keeps apart as C_GD = C_GS = 1e-16 F per um of W, drop out. Raw C/(WL) is the single device's plateau over its drawn area; C_par = (C_plat - Cinv W L)/W, beside the document's 0.2 fF/um. The document's Cinv is 0.02 F/m^2 (20 mF/m^2, another technology). Cross-check: C_v/C_i - 1 over the whole read-out range (the voltage ramp's dQ/dVgs against the constant-current ramp), and the plateau difference.

| device | W/L (L2) um | corner | Cinv F/m^2 | raw C/(WL) F/m^2 | C plateau fF | C_par fF/um | C acc fF | C min fF @ Vgs | I-ramp vs V-ramp rms / worst / plateau |
|---|---|---|---|---|---|---|---|---|---|
| nfet_01v8 | 1/0.15 (0.75) | tt | 0.007766 | 0.01006 | 1.509 | 0.344 | 1.492 | 0.860 @ +0.20 V | 0.03 % / 0.13 % / +0.006 % |
| nfet_01v8 | 1/0.15 (0.75) | ff | 0.007772 | 0.01019 | 1.528 | 0.362 | 1.507 | 0.883 @ +0.16 V | 0.03 % / 0.13 % / +0.005 % |
| nfet_01v8 | 1/0.15 (0.75) | ss | 0.007758 | 0.009939 | 1.491 | 0.327 | 1.478 | 0.838 @ +0.25 V | 0.03 % / 0.13 % / +0.006 % |
| nfet_01v8 | 1/0.15 (0.75) | sf | 0.007775 | 0.01008 | 1.511 | 0.345 | 1.484 | 0.860 @ +0.14 V | 0.03 % / 0.14 % / +0.005 % |
| nfet_01v8 | 1/0.15 (0.75) | fs | 0.007756 | 0.01004 | 1.507 | 0.343 | 1.499 | 0.860 @ +0.27 V | 0.03 % / 0.13 % / +0.006 % |
| nfet_01v8_lvt | 1/0.15 (0.75) | tt | 0.007368 | 0.009475 | 1.421 | 0.316 | 1.386 | 0.799 @ +0.00 V | 0.03 % / 0.12 % / +0.007 % |
| nfet_01v8_lvt | 1/0.15 (0.75) | ff | 0.007374 | 0.009607 | 1.441 | 0.335 | 1.402 | 0.809 @ -0.05 V | 0.03 % / 0.12 % / +0.006 % |
| nfet_01v8_lvt | 1/0.15 (0.75) | ss | 0.007361 | 0.00935 | 1.402 | 0.298 | 1.371 | 0.788 @ +0.05 V | 0.03 % / 0.12 % / +0.008 % |
| nfet_01v8_lvt | 1/0.15 (0.75) | sf | 0.007375 | 0.009495 | 1.424 | 0.318 | 1.378 | 0.797 @ -0.08 V | 0.03 % / 0.12 % / +0.006 % |
| nfet_01v8_lvt | 1/0.15 (0.75) | fs | 0.00736 | 0.009453 | 1.418 | 0.314 | 1.393 | 0.800 @ +0.09 V | 0.03 % / 0.13 % / +0.008 % |
| pfet_01v8 | 1/0.15 (0.75) | tt | 0.007393 | 0.009045 | 1.357 | 0.248 | 1.266 | 0.688 @ -0.12 V | 0.04 % / 0.15 % / +0.006 % |
| pfet_01v8 | 1/0.15 (0.75) | ff | 0.007398 | 0.009102 | 1.365 | 0.256 | 1.185 | 0.714 @ -0.05 V | 0.04 % / 0.16 % / +0.005 % |
| pfet_01v8 | 1/0.15 (0.75) | ss | 0.007389 | 0.008989 | 1.348 | 0.240 | 1.316 | 0.663 @ -0.18 V | 0.04 % / 0.15 % / +0.007 % |
| pfet_01v8 | 1/0.15 (0.75) | sf | 0.007353 | 0.009017 | 1.353 | 0.250 | 1.304 | 0.689 @ -0.24 V | 0.04 % / 0.15 % / +0.008 % |
| pfet_01v8 | 1/0.15 (0.75) | fs | 0.007428 | 0.009066 | 1.360 | 0.246 | 1.218 | 0.687 @ -0.00 V | 0.04 % / 0.16 % / +0.005 % |
| pfet_01v8_lvt | 1/0.35 (1.75) | tt | 0.007631 | 0.008308 | 2.908 | 0.237 | 2.780 | 0.791 @ -0.04 V | 0.04 % / 0.17 % / +0.007 % |
| pfet_01v8_lvt | 1/0.35 (1.75) | ff | 0.007655 | 0.00834 | 2.919 | 0.240 | 2.717 | 0.796 @ +0.08 V | 0.04 % / 0.17 % / +0.006 % |
| pfet_01v8_lvt | 1/0.35 (1.75) | ss | 0.007605 | 0.008272 | 2.895 | 0.234 | 2.831 | 0.786 @ -0.16 V | 0.04 % / 0.15 % / +0.008 % |
| pfet_01v8_lvt | 1/0.35 (1.75) | sf | 0.007583 | 0.008256 | 2.889 | 0.235 | 2.859 | 0.787 @ -0.23 V | 0.04 % / 0.15 % / +0.009 % |
| pfet_01v8_lvt | 1/0.35 (1.75) | fs | 0.007671 | 0.008351 | 2.923 | 0.238 | 2.667 | 0.795 @ +0.16 V | 0.04 % / 0.17 % / +0.005 % |
| pfet_01v8_hvt | 1/0.15 (0.75) | tt | 0.007394 | 0.008932 | 1.340 | 0.231 | 1.374 | 0.579 @ -0.28 V | 0.04 % / 0.13 % / +0.010 % |
| pfet_01v8_hvt | 1/0.15 (0.75) | ff | 0.007413 | 0.008982 | 1.347 | 0.235 | 1.373 | 0.575 @ -0.21 V | 0.03 % / 0.13 % / +0.009 % |
| pfet_01v8_hvt | 1/0.15 (0.75) | ss | 0.007373 | 0.008882 | 1.332 | 0.226 | 1.374 | 0.582 @ -0.35 V | 0.04 % / 0.13 % / +0.013 % |
| pfet_01v8_hvt | 1/0.15 (0.75) | sf | 0.007353 | 0.008889 | 1.333 | 0.230 | 1.386 | 0.579 @ -0.38 V | 0.04 % / 0.14 % / +0.014 % |
| pfet_01v8_hvt | 1/0.15 (0.75) | fs | 0.007434 | 0.008971 | 1.346 | 0.230 | 1.357 | 0.580 @ -0.16 V | 0.03 % / 0.12 % / +0.008 % |
| nfet_g5v0d10v5 | 1/0.5 (2.5) | tt | 0.00291 | 0.003423 | 1.711 | 0.257 | 1.655 | 1.100 @ +0.06 V | 0.02 % / 0.11 % / +0.004 % |
| nfet_g5v0d10v5 | 1/0.5 (2.5) | ff | 0.00291 | 0.003481 | 1.740 | 0.286 | 1.680 | 1.124 @ -0.03 V | 0.02 % / 0.11 % / +0.003 % |
| nfet_g5v0d10v5 | 1/0.5 (2.5) | ss | 0.002909 | 0.003369 | 1.685 | 0.230 | 1.632 | 1.076 @ +0.11 V | 0.02 % / 0.12 % / +0.004 % |
| nfet_g5v0d10v5 | 1/0.5 (2.5) | sf | 0.00291 | 0.003424 | 1.712 | 0.257 | 1.654 | 1.091 @ -0.11 V | 0.02 % / 0.09 % / +0.004 % |
| nfet_g5v0d10v5 | 1/0.5 (2.5) | fs | 0.002909 | 0.003422 | 1.711 | 0.256 | 1.656 | 1.103 @ +0.19 V | 0.02 % / 0.09 % / +0.004 % |
| pfet_g5v0d10v5 | 1/0.5 (2.5) | tt | 0.002863 | 0.003212 | 1.606 | 0.175 | 1.614 | 0.800 @ -0.36 V | 0.04 % / 0.21 % / +0.006 % |
| pfet_g5v0d10v5 | 1/0.5 (2.5) | ff | 0.002863 | 0.003249 | 1.625 | 0.193 | 1.631 | 0.816 @ -0.31 V | 0.04 % / 0.20 % / +0.006 % |
| pfet_g5v0d10v5 | 1/0.5 (2.5) | ss | 0.002862 | 0.003178 | 1.589 | 0.158 | 1.599 | 0.786 @ -0.42 V | 0.04 % / 0.21 % / +0.007 % |
| pfet_g5v0d10v5 | 1/0.5 (2.5) | sf | 0.002862 | 0.003211 | 1.605 | 0.175 | 1.615 | 0.798 @ -0.47 V | 0.04 % / 0.22 % / +0.007 % |
| pfet_g5v0d10v5 | 1/0.5 (2.5) | fs | 0.002864 | 0.003214 | 1.607 | 0.175 | 1.613 | 0.802 @ -0.25 V | 0.04 % / 0.23 % / +0.006 % |

## Model, Cinv, Term_V and tch

Model (document section 1.1): I = W*I0*ln(1+exp((Vgs-Vt)/(n*Vth)))*(1-exp(-Vds/Vth)), Vt = Vt0 - Kds*Vds, I0 = Cinv*n*Vth*Term_V*tch/(2-tch), rd = rs = rpara (self-consistent). PMOS mirrored: the same formula in |Vgs|, |Vds|; all parameters reported as magnitudes.

Magnitude: Cinv is the device's own, measured (ttw.char.gatecap: the document's constant-current gate ramp, strong-inversion plateau at two lengths); tch is held at the document's 0.7 (the DC current depends on Term_V and tch only through Term_V*tch/(2-tch): the data cannot tell them apart); Term_V is fitted (as log10(Term_V)) and reported in m/s. i0 = Cinv*n*Vth*Term_V*tch/(2-tch) is reported in A/m of width.

Term_V beside the document's: the document prints Term_V as "1,235" (OCR of its table; the code holds 1.23e+05 m/s, the thermal velocity at 300 K). Fitted (tt): nfet_01v8 1.43e+05, nfet_01v8_lvt 1.52e+05, pfet_01v8 1.28e+05, pfet_01v8_lvt 3.12e+04, pfet_01v8_hvt 1.02e+05, nfet_g5v0d10v5 1.15e+05, pfet_g5v0d10v5 5.85e+04 m/s. In strong inversion the model is I = W*Cinv*Term_V*tch/(2-tch)*(Vgs'-Vt): with Cinv measured, Term_V is the carrier velocity the current asks for at the internal overdrive (rpara takes the rest).

tch is held at the document's 0.7: in the DC current Term_V and tch appear only as the product Term_V*tch/(2-tch), so no Id-V data can tell them apart (any tch with Term_V rescaled gives the same playback curves). The document's gate charge BC_GS/BC_GD uses Cinv and n, not tch.

## Fit region

Declared per device class; both classes (1.8 V thin oxide: nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_lvt, pfet_01v8_hvt; 5 V thick oxide: nfet_g5v0d10v5, pfet_g5v0d10v5) take the same rule with their own VDD. A point of the BSIM sweeps is in the region when

- |Vgs| <= VDD and 50 mV <= |Vds| <= VDD;
- |Id| >= Icc x 10^-3 (Icc = 1e-07 A x W/L): the bottom of the window where n is fitted. Below it the BSIM slope is not the window's (pfet_01v8_hvt at tt: 80 mV/dec at |Vgs| = 0.3 V, 136 in the window) and the model has one n;
- |Id| >= 10 x |Ib| at the same point, Ib the drain-bulk current ngspice reports beside it (junction leakage, GIDL, gmin): the floor of the BSIM curve, measured, which the model does not have;
- out of the ohmic law, read off BSIM: on the Id-Vds family d ln|Id| / d ln|Vds| <= 0.5; the Id-Vgs curve at VDD entirely; the 50 mV Id-Vgs curve below Vt_cc_lin only (weak inversion: there the diffusion law gives d ln I / d ln Vds = 0.31 at 50 mV, 25 C). The model leaves the ohmic law a few kT/q above Vds = 0 (its factor 1 - exp(-Vds/Vth)); BSIM holds it up to a Vdsat of roughly half the overdrive in these channels.

Why this and not |Vds| >= |Vgs| - Vt_cc_sat (textbook saturation): with that rule the fit loses the points that pin Vt0: tt in-region rms 5.2-29.4 %, but the pfet ordering lvt < svt < hvt of Vt0 broke at 3 of 5 corners (tt: pfet_01v8 1.145 V above pfet_01v8_hvt 1.114 V) and ss > tt > ff for pfet_01v8_hvt; with a log-slope bound of 0.3 instead of 0.5 (6.8-29.9 %) it broke at 5 of 5; with 0.5 (7.5-32.5 %) every ordering holds. The whole box (every point above the floors, triode included) keeps the orderings too, at 18.6-37.8 % rms. Measured on the 35 (device, corner) pairs, this session.

| device | corner | VDD V | |Id| lower bound A (window) | |Ib| at Vgs=0, VDD A (floor) | |Id| at Vgs=0, VDD A | points in | points out |
|---|---|---|---|---|---|---|---|
| nfet_01v8 | tt | 1.8 | 6.67e-10 | 1.81e-12 | 2.02e-12 | 468 | 339 |
| nfet_01v8 | ff | 1.8 | 6.67e-10 | 1.81e-12 | 3.57e-12 | 469 | 343 |
| nfet_01v8 | ss | 1.8 | 6.67e-10 | 1.81e-12 | 1.83e-12 | 468 | 332 |
| nfet_01v8 | sf | 1.8 | 6.67e-10 | 1.81e-12 | 2.86e-12 | 498 | 314 |
| nfet_01v8 | fs | 1.8 | 6.67e-10 | 1.81e-12 | 1.85e-12 | 445 | 356 |
| nfet_01v8_lvt | tt | 1.8 | 6.67e-10 | 1.81e-12 | 4.7e-12 | 507 | 305 |
| nfet_01v8_lvt | ff | 1.8 | 6.67e-10 | 1.82e-12 | 2.64e-11 | 510 | 302 |
| nfet_01v8_lvt | ss | 1.8 | 6.67e-10 | 1.81e-12 | 2.26e-12 | 502 | 310 |
| nfet_01v8_lvt | sf | 1.8 | 6.67e-10 | 1.82e-12 | 2.11e-11 | 514 | 298 |
| nfet_01v8_lvt | fs | 1.8 | 6.67e-10 | 1.81e-12 | 2.24e-12 | 477 | 333 |
| pfet_01v8 | tt | 1.8 | 6.67e-10 | 3.16e-12 | 2.82e-10 | 421 | 391 |
| pfet_01v8 | ff | 1.8 | 6.67e-10 | 3.69e-12 | 2.64e-09 | 417 | 395 |
| pfet_01v8 | ss | 1.8 | 6.67e-10 | 2.7e-12 | 2.72e-11 | 430 | 382 |
| pfet_01v8 | sf | 1.8 | 6.67e-10 | 3.16e-12 | 3.42e-11 | 390 | 422 |
| pfet_01v8 | fs | 1.8 | 6.67e-10 | 3.18e-12 | 1.52e-09 | 448 | 364 |
| pfet_01v8_lvt | tt | 1.8 | 2.86e-10 | 1.81e-12 | 3.01e-09 | 527 | 285 |
| pfet_01v8_lvt | ff | 1.8 | 2.86e-10 | 1.81e-12 | 5.01e-08 | 504 | 308 |
| pfet_01v8_lvt | ss | 1.8 | 2.86e-10 | 1.81e-12 | 1.22e-10 | 514 | 298 |
| pfet_01v8_lvt | sf | 1.8 | 2.86e-10 | 1.81e-12 | 2.62e-11 | 499 | 313 |
| pfet_01v8_lvt | fs | 1.8 | 2.86e-10 | 1.82e-12 | 1.59e-07 | 489 | 323 |
| pfet_01v8_hvt | tt | 1.8 | 6.67e-10 | 3.31e-12 | 3.31e-12 | 433 | 363 |
| pfet_01v8_hvt | ff | 1.8 | 6.67e-10 | 3.73e-12 | 3.95e-12 | 422 | 382 |
| pfet_01v8_hvt | ss | 1.8 | 6.67e-10 | 2.88e-12 | 2.88e-12 | 447 | 342 |
| pfet_01v8_hvt | sf | 1.8 | 6.67e-10 | 3.31e-12 | 3.31e-12 | 411 | 375 |
| pfet_01v8_hvt | fs | 1.8 | 6.67e-10 | 3.31e-12 | 3.45e-12 | 461 | 347 |
| nfet_g5v0d10v5 | tt | 5 | 2e-10 | 5.75e-12 | 1.17e-11 | 939 | 463 |
| nfet_g5v0d10v5 | ff | 5 | 2e-10 | 7.21e-12 | 2.57e-11 | 964 | 438 |
| nfet_g5v0d10v5 | ss | 5 | 2e-10 | 5.28e-12 | 7.23e-12 | 907 | 495 |
| nfet_g5v0d10v5 | sf | 5 | 2e-10 | 1.12e-11 | 6.3e-11 | 982 | 420 |
| nfet_g5v0d10v5 | fs | 5 | 2e-10 | 5.12e-12 | 5.81e-12 | 867 | 535 |
| pfet_g5v0d10v5 | tt | 5 | 2e-10 | 5.19e-12 | 5.22e-12 | 828 | 566 |
| pfet_g5v0d10v5 | ff | 5 | 2e-10 | 5.14e-12 | 5.28e-12 | 835 | 562 |
| pfet_g5v0d10v5 | ss | 5 | 2e-10 | 5.23e-12 | 5.24e-12 | 822 | 570 |
| pfet_g5v0d10v5 | sf | 5 | 2e-10 | 5.19e-12 | 5.19e-12 | 809 | 581 |
| pfet_g5v0d10v5 | fs | 5 | 2e-10 | 5.2e-12 | 5.51e-12 | 867 | 532 |

## Fingerprints (errors: ngspice playback vs BSIM)

| device | W/L um | corner | Vt0 V | Vt_cc V BSIM / playback | n | Kds | rpara ohm | Cinv mF/m^2 | Term_V m/s | I0 A/m | rms in | worst in | rms out | points in/all |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| nfet_01v8 | 1/0.15 | tt | 0.830 | 0.694 / 0.692 | 1.56 | 0.046 | 1018 | 7.766 | 1.43e+05 | 24 | 22.3% **!** | 71.1% | 42.0% | 468/807 |
| nfet_01v8 | 1/0.15 | ff | 0.816 | 0.664 / 0.661 | 1.65 | 0.053 | 776 | 7.772 | 1.64e+05 | 29.1 | 17.6% **!** | 63.2% | 36.8% | 469/812 |
| nfet_01v8 | 1/0.15 | ss | 0.854 | 0.727 / 0.729 | 1.48 | 0.041 | 1291 | 7.758 | 1.29e+05 | 20.6 | 26.9% **!** | 72.3% | 47.6% | 468/800 |
| nfet_01v8 | 1/0.15 | sf | 0.757 | 0.630 / 0.624 | 1.55 | 0.043 | 863 | 7.775 | 1.29e+05 | 21.7 | 20.4% **!** | 65.5% | 39.3% | 498/812 |
| nfet_01v8 | 1/0.15 | fs | 0.900 | 0.758 / 0.761 | 1.55 | 0.049 | 1009 | 7.756 | 1.47e+05 | 24.5 | 21.6% **!** | 61.8% | 44.2% | 445/801 |
| nfet_01v8_lvt | 1/0.15 | tt | 0.745 | 0.611 / 0.605 | 1.57 | 0.053 | 696 | 7.368 | 1.52e+05 | 24.3 | 12.6% **!** | 44.0% | 35.5% | 507/812 |
| nfet_01v8_lvt | 1/0.15 | ff | 0.692 | 0.550 / 0.546 | 1.58 | 0.065 | 584 | 7.374 | 1.65e+05 | 26.7 | 12.3% **!** | 41.0% | 37.1% | 510/812 |
| nfet_01v8_lvt | 1/0.15 | ss | 0.797 | 0.668 / 0.660 | 1.57 | 0.045 | 840 | 7.361 | 1.43e+05 | 22.8 | 13.1% **!** | 45.3% | 36.3% | 502/812 |
| nfet_01v8_lvt | 1/0.15 | sf | 0.673 | 0.537 / 0.533 | 1.58 | 0.054 | 630 | 7.375 | 1.5e+05 | 24.1 | 12.7% **!** | 40.6% | 37.7% | 514/812 |
| nfet_01v8_lvt | 1/0.15 | fs | 0.823 | 0.687 / 0.680 | 1.57 | 0.054 | 806 | 7.360 | 1.62e+05 | 25.9 | 13.4% **!** | 49.3% | 34.9% | 477/810 |
| pfet_01v8 | 1/0.15 | tt | 1.012 | 0.766 / 0.755 | 2.63 | 0.124 | 3667 | 7.393 | 1.28e+05 | 34.5 | 10.0% | 24.7% | 57.7% | 421/812 |
| pfet_01v8 | 1/0.15 | ff | 0.947 | 0.708 / 0.696 | 2.69 | 0.165 | 3374 | 7.398 | 1.04e+05 | 28.5 | 10.7% **!** | 25.1% | 33.6% | 417/812 |
| pfet_01v8 | 1/0.15 | ss | 1.056 | 0.821 / 0.810 | 2.60 | 0.096 | 4075 | 7.389 | 1.21e+05 | 32.2 | 9.4% | 27.8% | 116.7% | 430/812 |
| pfet_01v8 | 1/0.15 | sf | 1.133 | 0.870 / 0.859 | 2.63 | 0.126 | 3903 | 7.353 | 1.67e+05 | 44.8 | 7.9% | 24.2% | 175.2% | 390/812 |
| pfet_01v8 | 1/0.15 | fs | 0.901 | 0.665 / 0.653 | 2.64 | 0.123 | 3589 | 7.428 | 1.1e+05 | 29.9 | 12.8% **!** | 29.3% | 33.5% | 448/812 |
| pfet_01v8_lvt | 1/0.35 | tt | 0.501 | 0.367 / 0.356 | 1.93 | 0.055 | 6799 | 7.631 | 3.12e+04 | 6.37 | 32.5% **!** | 69.1% | 60.6% | 527/812 |
| pfet_01v8_lvt | 1/0.35 | ff | 0.430 | 0.254 / 0.253 | 2.19 | 0.057 | 5541 | 7.655 | 3.42e+04 | 7.93 | 30.6% **!** | 66.2% | 60.1% | 504/812 |
| pfet_01v8_lvt | 1/0.35 | ss | 0.607 | 0.479 / 0.473 | 1.83 | 0.060 | 7172 | 7.605 | 3.13e+04 | 6.03 | 29.7% **!** | 57.6% | 53.6% | 514/812 |
| pfet_01v8_lvt | 1/0.35 | sf | 0.650 | 0.533 / 0.518 | 1.79 | 0.058 | 6590 | 7.583 | 3.24e+04 | 6.1 | 26.5% **!** | 55.6% | 52.3% | 499/812 |
| pfet_01v8_lvt | 1/0.35 | fs | 0.405 | 0.198 / 0.205 | 2.41 | 0.056 | 5473 | 7.671 | 3.33e+04 | 8.53 | 29.8% **!** | 60.4% | 59.4% | 489/812 |
| pfet_01v8_hvt | 1/0.15 | tt | 1.055 | 0.897 / 0.877 | 2.13 | 0.054 | 4844 | 7.394 | 1.02e+05 | 22.1 | 17.0% **!** | 38.2% | 233.2% | 433/796 |
| pfet_01v8_hvt | 1/0.15 | ff | 0.964 | 0.824 / 0.804 | 2.11 | 0.089 | 4070 | 7.413 | 7.09e+04 | 15.4 | 16.9% **!** | 42.5% | 203.8% | 422/804 |
| pfet_01v8_hvt | 1/0.15 | ss | 1.128 | 0.969 / 0.950 | 2.16 | 0.039 | 5478 | 7.373 | 9.76e+04 | 21.5 | 15.1% **!** | 38.9% | 286.5% | 447/789 |
| pfet_01v8_hvt | 1/0.15 | sf | 1.158 | 0.993 / 0.974 | 2.11 | 0.055 | 5360 | 7.353 | 1.19e+05 | 25.5 | 15.6% **!** | 42.5% | 228.4% | 411/786 |
| pfet_01v8_hvt | 1/0.15 | fs | 0.948 | 0.788 / 0.771 | 2.16 | 0.054 | 4477 | 7.434 | 9.2e+04 | 20.4 | 19.2% **!** | 43.4% | 234.1% | 461/808 |
| nfet_g5v0d10v5 | 1/0.5 | tt | 1.021 | 0.798 / 0.795 | 2.30 | 0.026 | 1402 | 2.910 | 1.15e+05 | 10.6 | 7.5% | 41.4% | 40.0% | 939/1402 |
| nfet_g5v0d10v5 | 1/0.5 | ff | 0.969 | 0.733 / 0.739 | 2.30 | 0.027 | 1363 | 2.910 | 1.24e+05 | 11.4 | 7.2% | 37.0% | 40.1% | 964/1402 |
| nfet_g5v0d10v5 | 1/0.5 | ss | 1.075 | 0.864 / 0.853 | 2.30 | 0.026 | 1511 | 2.909 | 1.07e+05 | 9.93 | 9.2% | 45.5% | 39.8% | 907/1402 |
| nfet_g5v0d10v5 | 1/0.5 | sf | 0.912 | 0.666 / 0.684 | 2.30 | 0.024 | 1426 | 2.910 | 1.19e+05 | 11 | 8.4% | 46.9% | 42.7% | 982/1402 |
| nfet_g5v0d10v5 | 1/0.5 | fs | 1.142 | 0.931 / 0.917 | 2.30 | 0.026 | 1479 | 2.909 | 1.13e+05 | 10.4 | 10.0% **!** | 47.2% | 38.8% | 867/1402 |
| pfet_g5v0d10v5 | 1/0.5 | tt | 1.069 | 0.919 / 0.925 | 1.92 | 0.028 | 5369 | 2.863 | 5.85e+04 | 4.45 | 22.1% **!** | 58.7% | 45.6% | 828/1394 |
| pfet_g5v0d10v5 | 1/0.5 | ff | 1.038 | 0.853 / 0.889 | 1.91 | 0.035 | 4863 | 2.863 | 6.48e+04 | 4.91 | 22.4% **!** | 72.8% | 45.1% | 835/1397 |
| pfet_g5v0d10v5 | 1/0.5 | ss | 1.109 | 0.985 / 0.971 | 1.93 | 0.022 | 5842 | 2.862 | 5.22e+04 | 3.99 | 22.6% **!** | 60.8% | 46.2% | 822/1392 |
| pfet_g5v0d10v5 | 1/0.5 | sf | 1.156 | 1.037 / 1.016 | 1.92 | 0.024 | 5682 | 2.862 | 5.45e+04 | 4.15 | 23.3% **!** | 62.4% | 46.4% | 809/1390 |
| pfet_g5v0d10v5 | 1/0.5 | fs | 1.013 | 0.802 / 0.865 | 1.92 | 0.035 | 4980 | 2.864 | 6.28e+04 | 4.78 | 22.6% **!** | 84.3% | 44.1% | 867/1399 |

**!** = in-region rms above the 10% goal. At tt: 2 of 7 devices meet it; not met: nfet_01v8 22.3 %, nfet_01v8_lvt 12.6 %, pfet_01v8_lvt 32.5 %, pfet_01v8_hvt 17.0 %, pfet_g5v0d10v5 22.1 %.

## Subthreshold swing, same window

| device | corner | n ln10 kT/q | window 50 mV: BSIM / playback | window VDD: BSIM / playback | BSIM 50 mV vs VDD | steepest BSIM 50 mV / VDD (info) | check |
|---|---|---|---|---|---|---|---|
| nfet_01v8 | tt | 92.1 | 96.2 / 92.4 (-3.9%) | 93.7 / 92.3 (-1.5%) | +2.7% | 87 / 91 | ok |
| nfet_01v8 | ff | 97.9 | 101.1 / 98.2 (-2.9%) | 101.1 / 98.1 (-3.0%) | -0.0% | 94 / 99 | ok |
| nfet_01v8 | ss | 87.8 | 92.6 / 88.2 (-4.7%) | 87.9 / 88.1 (+0.2%) | +5.4% | 80 / 83 | ok |
| nfet_01v8 | sf | 92.0 | 96.1 / 92.4 (-3.9%) | 93.9 / 92.2 (-1.8%) | +2.4% | 87 / 91 | ok |
| nfet_01v8 | fs | 92.0 | 95.8 / 92.3 (-3.7%) | 93.8 / 92.2 (-1.7%) | +2.1% | 87 / 91 | ok |
| nfet_01v8_lvt | tt | 93.0 | 97.1 / 93.3 (-3.8%) | 95.5 / 93.2 (-2.4%) | +1.7% | 91 / 92 | ok |
| nfet_01v8_lvt | ff | 93.8 | 97.9 / 94.1 (-3.9%) | 96.5 / 94.0 (-2.6%) | +1.5% | 92 / 93 | ok |
| nfet_01v8_lvt | ss | 92.6 | 96.4 / 93.0 (-3.6%) | 94.9 / 92.8 (-2.2%) | +1.6% | 90 / 91 | ok |
| nfet_01v8_lvt | sf | 93.2 | 97.1 / 93.5 (-3.7%) | 95.5 / 93.4 (-2.2%) | +1.7% | 91 / 92 | ok |
| nfet_01v8_lvt | fs | 93.0 | 96.9 / 93.3 (-3.7%) | 95.2 / 93.2 (-2.1%) | +1.8% | 91 / 92 | ok |
| pfet_01v8 | tt | 155.8 | 163.2 / 157.2 (-3.7%) | 158.7 / 156.6 (-1.3%) | +2.8% | 92 / 130 | ok |
| pfet_01v8 | ff | 158.9 | 166.6 / 160.3 (-3.8%) | 161.6 / 159.9 (-1.1%) | +3.1% | 98 / 154 | ok |
| pfet_01v8 | ss | 153.7 | 160.8 / 155.4 (-3.4%) | 156.7 / 154.5 (-1.4%) | +2.6% | 91 / 107 | ok |
| pfet_01v8 | sf | 155.8 | 162.9 / 157.2 (-3.5%) | 158.9 / 156.6 (-1.5%) | +2.5% | 92 / 110 | ok |
| pfet_01v8 | fs | 156.3 | 163.8 / 157.8 (-3.7%) | 158.9 / 157.1 (-1.1%) | +3.1% | 102 / 151 | ok |
| pfet_01v8_lvt | tt | 114.3 | 120.9 / 115.4 (-4.5%) | 107.8 / 115.0 (+6.6%) | +12.1% | 91 / 91 | **flag** |
| pfet_01v8_lvt | ff | 129.7 | 140.9 / 131.4 (-6.7%) | 126.4 / 131.0 (+3.7%) | +11.5% | 111 / 115 | **flag** |
| pfet_01v8_lvt | ss | 108.2 | 119.0 / 109.1 (-8.3%) | 99.7 / 108.7 (+9.0%) | +19.3% | 84 / 85 | **flag** |
| pfet_01v8_lvt | sf | 106.2 | 117.3 / 107.3 (-8.5%) | 97.5 / 106.6 (+9.4%) | +20.4% | 85 / 86 | **flag** |
| pfet_01v8_lvt | fs | 142.6 | 159.1 / 144.9 (-8.9%) | 144.1 / 144.5 (+0.3%) | +10.4% | 128 / 143 | **flag** |
| pfet_01v8_hvt | tt | 125.8 | 135.8 / 127.7 (-6.0%) | 122.2 / 126.7 (+3.7%) | +11.2% | 80 / 83 | **flag** |
| pfet_01v8_hvt | ff | 125.0 | 136.6 / 126.9 (-7.1%) | 120.2 / 126.0 (+4.8%) | +13.6% | 81 / 83 | **flag** |
| pfet_01v8_hvt | ss | 127.9 | 136.4 / 130.0 (-4.7%) | 127.0 / 129.1 (+1.6%) | +7.4% | 80 / 83 | ok |
| pfet_01v8_hvt | sf | 125.0 | 135.4 / 127.2 (-6.1%) | 121.4 / 126.0 (+3.8%) | +11.5% | 80 / 82 | **flag** |
| pfet_01v8_hvt | fs | 127.7 | 136.7 / 129.4 (-5.4%) | 124.8 / 128.5 (+3.0%) | +9.6% | 80 / 83 | **flag** |
| nfet_g5v0d10v5 | tt | 136.2 | 140.0 / 136.4 (-2.6%) | 141.7 / 136.3 (-3.8%) | -1.2% | 138 / 141 | ok |
| nfet_g5v0d10v5 | ff | 135.8 | 139.9 / 136.0 (-2.7%) | 141.5 / 135.9 (-3.9%) | -1.2% | 138 / 141 | ok |
| nfet_g5v0d10v5 | ss | 136.2 | 140.3 / 136.5 (-2.7%) | 142.1 / 136.3 (-4.0%) | -1.3% | 138 / 142 | ok |
| nfet_g5v0d10v5 | sf | 136.2 | 140.1 / 136.4 (-2.6%) | 141.8 / 136.3 (-3.9%) | -1.2% | 138 / 141 | ok |
| nfet_g5v0d10v5 | fs | 136.0 | 140.0 / 136.4 (-2.6%) | 141.8 / 136.2 (-3.9%) | -1.3% | 138 / 141 | ok |
| pfet_g5v0d10v5 | tt | 113.7 | 119.4 / 114.2 (-4.4%) | 113.9 / 113.9 (+0.0%) | +4.8% | 103 / 106 | ok |
| pfet_g5v0d10v5 | ff | 113.2 | 119.8 / 113.5 (-5.2%) | 113.2 / 113.4 (+0.1%) | +5.8% | 103 / 106 | **flag** |
| pfet_g5v0d10v5 | ss | 114.2 | 120.1 / 115.0 (-4.2%) | 115.2 / 114.6 (-0.6%) | +4.2% | 103 / 107 | ok |
| pfet_g5v0d10v5 | sf | 113.6 | 119.4 / 114.5 (-4.1%) | 113.9 / 113.9 (+0.0%) | +4.9% | 103 / 106 | ok |
| pfet_g5v0d10v5 | fs | 113.6 | 120.3 / 113.8 (-5.4%) | 114.3 / 113.8 (-0.5%) | +5.2% | 103 / 106 | **flag** |

mV/decade. 11 of 35 rows flagged (|SS_playback/SS_BSIM - 1| > 5% at 50 mV or at VDD, both slopes through the same points of the window where n is fitted). The column 'BSIM 50 mV vs VDD' is how far BSIM's own window slopes differ between the two Vds: the model has one n for both (Kds moves Vt, not the slope), so where that exceeds about twice 5% no n can meet the bar at both.

## Ordering checks

31 of 31 pass.

| check | values | result |
|---|---|---|
| Vt0 pfet lvt < svt < hvt @ ff | 0.430 < 0.947 < 0.964 | ok |
| Vt_cc_playback pfet lvt < svt < hvt @ ff | 0.253 < 0.696 < 0.804 | ok |
| Vt0 pfet lvt < svt < hvt @ fs | 0.405 < 0.901 < 0.948 | ok |
| Vt_cc_playback pfet lvt < svt < hvt @ fs | 0.205 < 0.653 < 0.771 | ok |
| Vt0 pfet lvt < svt < hvt @ sf | 0.650 < 1.133 < 1.158 | ok |
| Vt_cc_playback pfet lvt < svt < hvt @ sf | 0.518 < 0.859 < 0.974 | ok |
| Vt0 pfet lvt < svt < hvt @ ss | 0.607 < 1.056 < 1.128 | ok |
| Vt_cc_playback pfet lvt < svt < hvt @ ss | 0.473 < 0.810 < 0.950 | ok |
| Vt0 pfet lvt < svt < hvt @ tt | 0.501 < 1.012 < 1.055 | ok |
| Vt_cc_playback pfet lvt < svt < hvt @ tt | 0.356 < 0.755 < 0.877 | ok |
| Vt0 ss > tt > ff: nfet_01v8 | 0.854 > 0.830 > 0.816 | ok |
| Vt_cc_playback ss > tt > ff: nfet_01v8 | 0.729 > 0.692 > 0.661 | ok |
| BSIM Id_on ff > tt > ss: nfet_01v8 | 553.9uA > 476.9uA > 410.2uA | ok |
| Vt0 ss > tt > ff: nfet_01v8_lvt | 0.797 > 0.745 > 0.692 | ok |
| Vt_cc_playback ss > tt > ff: nfet_01v8_lvt | 0.660 > 0.605 > 0.546 | ok |
| BSIM Id_on ff > tt > ss: nfet_01v8_lvt | 637.2uA > 544.6uA > 467.7uA | ok |
| Vt0 ss > tt > ff: pfet_01v8 | 1.056 > 1.012 > 0.947 | ok |
| Vt_cc_playback ss > tt > ff: pfet_01v8 | 0.810 > 0.755 > 0.696 | ok |
| BSIM Id_on ff > tt > ss: pfet_01v8 | 196.0uA > 183.0uA > 156.6uA | ok |
| Vt0 ss > tt > ff: pfet_01v8_lvt | 0.607 > 0.501 > 0.430 | ok |
| Vt_cc_playback ss > tt > ff: pfet_01v8_lvt | 0.473 > 0.356 > 0.253 | ok |
| BSIM Id_on ff > tt > ss: pfet_01v8_lvt | 195.9uA > 161.9uA > 130.2uA | ok |
| Vt0 ss > tt > ff: pfet_01v8_hvt | 1.128 > 1.055 > 0.964 | ok |
| Vt_cc_playback ss > tt > ff: pfet_01v8_hvt | 0.950 > 0.877 > 0.804 | ok |
| BSIM Id_on ff > tt > ss: pfet_01v8_hvt | 142.4uA > 133.7uA > 109.3uA | ok |
| Vt0 ss > tt > ff: nfet_g5v0d10v5 | 1.075 > 1.021 > 0.969 | ok |
| Vt_cc_playback ss > tt > ff: nfet_g5v0d10v5 | 0.853 > 0.795 > 0.739 | ok |
| BSIM Id_on ff > tt > ss: nfet_g5v0d10v5 | 689.8uA > 645.2uA > 602.4uA | ok |
| Vt0 ss > tt > ff: pfet_g5v0d10v5 | 1.109 > 1.069 > 1.038 | ok |
| Vt_cc_playback ss > tt > ff: pfet_g5v0d10v5 | 0.971 > 0.925 > 0.889 | ok |
| BSIM Id_on ff > tt > ss: pfet_g5v0d10v5 | 369.2uA > 338.9uA > 310.5uA | ok |

## Extra: inverter DC transfer (BSIM pair vs playback pair)

nfet_01v8 W=1/L=0.15 + pfet_01v8_hvt W=1/L=0.15, corner tt: switching threshold VM = 0.778 V (BSIM) vs 0.778 V (playback), difference +0 mV; worst |Vout difference| over the sweep 0.126 V. FO4 delay was NOT compared: the playback subcircuit is DC only (the document's gate charges BC_GS/BC_GD are not fitted), so a delay from it would measure the missing capacitance, not the fit.

Run time: 51.9 s for 35 (device, corner) pairs (gate capacitance + sweeps + fits + playback + plots).

## Plots (copies in reports/)

- [device_gatecap_nfet_01v8_w1_l0.15.png](device_gatecap_nfet_01v8_w1_l0.15.png)
- [device_gatecap_nfet_01v8_lvt_w1_l0.15.png](device_gatecap_nfet_01v8_lvt_w1_l0.15.png)
- [device_gatecap_pfet_01v8_w1_l0.15.png](device_gatecap_pfet_01v8_w1_l0.15.png)
- [device_gatecap_pfet_01v8_lvt_w1_l0.35.png](device_gatecap_pfet_01v8_lvt_w1_l0.35.png)
- [device_gatecap_pfet_01v8_hvt_w1_l0.15.png](device_gatecap_pfet_01v8_hvt_w1_l0.15.png)
- [device_gatecap_nfet_g5v0d10v5_w1_l0.5.png](device_gatecap_nfet_g5v0d10v5_w1_l0.5.png)
- [device_gatecap_pfet_g5v0d10v5_w1_l0.5.png](device_gatecap_pfet_g5v0d10v5_w1_l0.5.png)
- [device_tt_nfet_01v8.png](device_tt_nfet_01v8.png)
- [device_tt_pfet_01v8_lvt.png](device_tt_pfet_01v8_lvt.png)
- [device_tt_pfet_01v8_hvt.png](device_tt_pfet_01v8_hvt.png)
