# Leakage per input state and transistor stacks (issue 11)

Everything here is this project's own ngspice runs (kit models, `Kit.model_line`), except the column *kit*, read from the shipped Liberty as the reference. Produced by `ttw leakage` (per-state leakage 14 s, stacks 22 s, OpenSTA check (characterisation incl.) 3 s, total 47 s wall).

## Method

* **Per state**: `ttw/decks/cell_leak.sp`, one DC operating point per (cell, PVT), one instance per input vector, each on its own VPWR / VPB / VGND / VNB sources and its own input sources; outputs open. P(state) = VDD x (I(VPWR) + I(VPB) + I(inputs at 1)) (VGND, VNB and inputs at 0 V carry no power; the inputs' gate current is ~0 in the sky130 cards, 0.23 fW of clkinv_8's 0.58 pW `A` state, and 0.14 nA into sg13g2_inv_8 in the PSP cards). Kirchhoff is checked per state (sum of every pin's current within 1 % + 1 fA). `gmin=1e-18` (the default 1e-12 S alone would put 1.8 pA across every junction, more than a whole off inverter), `abstol=1e-15 reltol=1e-6` (reasons measured in the deck).
* **Liberty** (`ttw cell` writes it; `ttw/liberty.py`): per state one `leakage_power` group, `when` in the kit's form (`!A&!B&C`), `related_pg_pin : "VPWR"`, value = P(VPWR) + P(VPB) (VPB is VPWR's related_bias_pin, tied to it by the well taps). `cell_leakage_power` = **mean over the 2^n input states, each equiprobable** (the kit's rule too: its nor3_2 value is the plain mean of its 8 states). Why one group per state, not one per pg pin: OpenSTA 3.1 sums leakage per primary power pin and ignores a group related to the n-well pin VPB (measured: clkinv_8 reported 0.34 pW instead of 16.6 pW with separate VPB groups), while VPB is most of every hd cell's leakage (below). The per-pin split is in `states.csv` and the bar chart.
* **Stacks** (`ttw/decks/stack_sweep.sp`, VDD swept 0.1 V to the domain's VDD as the first document does): per FO4 flavour a single off device (|Vds| = VDD, gate off) beside a two-stack of the same device (fo4_inv.sp W / L), both polarities; nor3_2's three-high pfet stack and o311ai_1's three-high nfet and pfet stacks inside the cell, all-off state beside the one-off states, the stack's rail-side devices moved onto an ammeter. X = I(single off) / I(stack) with the channel current at the rail (the document's Ids; for cells: mean over the one-off states). Vx computed from the fingerprint (`ttw.device` fit at the same corner, 25 C, the device's own W / L): the document's closed form Vx = Kds VDD / (1 + 2 Kds) (its approximation 3.1b) and the model's exact series solution (`model_stack`).

## Per-state leakage against the kit (tt_025C_1v80)

ratio = ours / kit, state by state (the kit's `when` matched by evaluating it on our vector).

| cell | states | median ratio | worst ratio (state) | range | cell_leakage_power ours / kit |
|---|---|---|---|---|---|
| a2bb2o_1 | 16 | 0.963 | 3.22 (`A1_N&A2_N&B1&B2`) | 0.401 .. 3.22 | 0.967 |
| mux2i_1 | 8 | 0.875 | 0.32 (`!A0&!A1&S`) | 0.32 .. 2.35 | 0.634 |
| fa_2 | 8 | 1.37 | 3.11 (`A&B&CIN`) | 1.16 .. 3.11 | 1.51 |
| ebufn_4 | 4 | 0.709 | 2.57 (`!A&!TE_B`) | 0.547 .. 2.57 | 1.02 |
| nor3_2 | 8 | 1.03 | 41.6 (`A&B&C`) | 0.15 .. 41.6 | 1.57 |
| o311ai_1 | 32 | 0.871 | 0.00856 (`!A1&!A2&!A3&!B1&!C1`) | 0.00856 .. 3.05 | 1.57 |
| clkinv_8 | 2 | 1.8 | 0.134 (`!A`) | 0.134 .. 3.46 | 2.41 |

All 78 tt states: median ratio 1.01, worst 0.00856, 67 % within a factor 2, 91 % within a factor 5.

Share of VPB in our per-state totals at tt: median 93 %, max 100 %.

## Why ours and the kit differ

* **Ours above the kit** (ratio > 2): 15 of 78 tt states; in 15 of them more than half of our power is drawn through VPB, the n-well. That is the off pfets' gate-induced drain leakage (GIDL, section 2.3.3 of the second document), not the channel: one pfet_01v8_hvt with its drain at 0 V and source and well at 1.8 V (`gidl_check`) draws 0.50 pA at Vg = 1.6 V, 1.51 pA at Vg = 1.8 V, 3.69 pA at Vg = 2.0 V, 7.69 pA at Vg = 2.2 V from the well, growing with the gate voltage at a fixed drain-well bias (a junction current would not), while its channel carries 4.6 fA at Vg = VDD. So every state that leaves an off hvt pfet with its gate at VDD and its drain at 0 V carries ~1.5 pA per um of pfet in our numbers. The kit's values do not carry it: e.g. nor3_2 `A&B&C` (three off pfets in series, Y = 0, C's two pfets with drain at 0 V): kit 0.131 pW, ours 5.45 pW (VPWR part 1.2e-05 pW). The kit file does not say which model release or which currents it summed; a model without (or with a smaller) pfet GIDL term fits this pattern.
* **Ours below the kit** (ratio < 0.5): 11 of 78 tt states (o311ai_1 `!A1&!A2&!A3&!B1&!C1` 0.0086, clkinv_8 `!A` 0.13, nor3_2 `!A&B&!C` 0.15, nor3_2 `A&!B&!C` 0.17, mux2i_1 `!A0&!A1&S` 0.32, mux2i_1 `A0&!A1&S` 0.33 ...). The worst is o311ai_1 with every input 0: all pfets on, Y = 1, three off nfet levels in series. The kit gives it 6.61 pW, 33.8 x its own inv_1 `!A` (0.196 pW: one off nfet of the same W, L at |Vds| = VDD): a three-high off stack leaking more than one off device contradicts the stack effect (section 3.1) and our own stacks (X > 1 at every VDD, below). Ours: 0.0566 pW vs 0.222 pW for the single off nfet of ttw_inv_hvt.
* **Temperature tells the two mechanisms apart** (tt_025C_1v80 -> tt_100C_1v80, the kit ships both; growth = P(100 C) / P(25 C) per state, medians):

| our states | n | growth ours | growth kit | ours / kit at 25 C | at 100 C |
|---|---|---|---|---|---|
| VPB share < 50 % (nfet channel) | 29 | 57.9 | 73.9 | 0.632 | 0.451 |
| VPB share >= 50 % (pfet GIDL) | 49 | 6.06 | 312 | 1.35 | 0.0235 |

  Where our leakage is an nfet's subthreshold channel, ours and the kit's grow alike with temperature (subthreshold: exponential in Vt / (n kT/q), Vt falling with T, section 2.1.1) and agree within ~2x at both temperatures. Where ours is the pfets' GIDL (weak in T), the kit's value grows like a subthreshold current: the kit's hvt pfet leaks through its channel far more than the current model cards' (ours: the channel part above), so at 100 C (and ss / ff 100 C, table below) the kit is 10-1000x above us in those states. The likely reading: the kit was characterised with model cards whose hvt pfet leaks much more through its channel (the kit file does not say which release; we cannot check it). Nothing in our decks (gmin, abstol, which pins are summed) changes that (measured once by hand: the same decks with the default gmin move the nor3_2 states further from the kit, up to 91x).

* Within a factor 2: 52 of 78 tt states, e.g. mux2i_1 `!A0&!A1&!S` (ratio 1, VPB share 0 %): mostly states whose leakage is the subthreshold current of off devices at |Vds| = VDD.

## The other shipped PVTs

| pvt | cells | median of the per-cell medians | worst ratio (cell, state) |
|---|---|---|---|
| ff_100C_1v65 | 7 | 0.069 | 0.0227 (a2bb2o_1, `!A1_N&A2_N&B1&B2`) |
| ff_100C_1v95 | 7 | 0.0695 | 0.0213 (a2bb2o_1, `!A1_N&A2_N&B1&B2`) |
| ff_n40C_1v56 | 7 | 1.51 | 0.00385 (o311ai_1, `!A1&!A2&!A3&B1&!C1`) |
| ff_n40C_1v65 | 7 | 1.44 | 0.00374 (o311ai_1, `!A1&!A2&!A3&B1&!C1`) |
| ff_n40C_1v76 | 7 | 1.46 | 0.00357 (o311ai_1, `!A1&!A2&!A3&B1&!C1`) |
| ff_n40C_1v95 | 7 | 1.52 | 0.00334 (o311ai_1, `!A1&!A2&!A3&B1&!C1`) |
| ss_100C_1v40 | 7 | 0.00146 | 0.000155 (a2bb2o_1, `!A1_N&A2_N&!B1&!B2`) |
| ss_100C_1v60 | 7 | 0.00138 | 0.000186 (a2bb2o_1, `A1_N&!A2_N&B1&!B2`) |
| ss_n40C_1v28 | 7 | 1.22 | 0.00395 (o311ai_1, `!A1&!A2&!A3&B1&!C1`) |
| ss_n40C_1v35 | 7 | 1.12 | 0.00371 (o311ai_1, `!A1&!A2&!A3&B1&!C1`) |
| ss_n40C_1v40 | 7 | 1.13 | 0.00352 (o311ai_1, `!A1&!A2&!A3&B1&!C1`) |
| ss_n40C_1v44 | 7 | 1.02 | 0.00346 (o311ai_1, `!A1&!A2&!A3&B1&!C1`) |
| ss_n40C_1v60 | 7 | 1.03 | 0.0032 (o311ai_1, `!A1&!A2&!A3&B1&!C1`) |
| ss_n40C_1v76 | 7 | 0.832 | 0.00289 (o311ai_1, `!A1&!A2&!A3&B1&!C1`) |
| tt_100C_1v80 | 7 | 0.0367 | 0.0104 (nor3_2, `!A&!B&C`) |

## Every PVT: cell_leakage_power (pW, mean over states)

365 (cell, PVT) points over 50 PVTs; all in `states.csv`.

| pvt | ttw_inv_5v | ttw_inv_svt | ttw_inv_lvt | ttw_inv_hvt | a2bb2o_1 | mux2i_1 | fa_2 | ebufn_4 | nor3_2 | o311ai_1 | clkinv_8 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_5v00 | 15.5 | - | - | - | - | - | - | - | - | - | - |
| tt_025C_4v00 | 8.59 | - | - | - | - | - | - | - | - | - | - |
| tt_025C_3v30 | 5.77 | - | - | - | - | - | - | - | - | - | - |
| ff_025C_5v00 | 50.6 | - | - | - | - | - | - | - | - | - | - |
| ff_025C_4v00 | 29 | - | - | - | - | - | - | - | - | - | - |
| ff_025C_3v30 | 19.4 | - | - | - | - | - | - | - | - | - | - |
| ss_025C_5v00 | 5.07 | - | - | - | - | - | - | - | - | - | - |
| ss_025C_4v00 | 2.57 | - | - | - | - | - | - | - | - | - | - |
| ss_025C_3v30 | 1.73 | - | - | - | - | - | - | - | - | - | - |
| sf_025C_5v00 | 152 | - | - | - | - | - | - | - | - | - | - |
| sf_025C_4v00 | 87 | - | - | - | - | - | - | - | - | - | - |
| sf_025C_3v30 | 58.4 | - | - | - | - | - | - | - | - | - | - |
| fs_025C_5v00 | 2.8 | - | - | - | - | - | - | - | - | - | - |
| fs_025C_4v00 | 1.22 | - | - | - | - | - | - | - | - | - | - |
| fs_025C_3v30 | 0.774 | - | - | - | - | - | - | - | - | - | - |
| tt_025C_1v80 | - | 252 | 2.71e+03 | 1.47 | 4.9 | 3.74 | 9.79 | 6.04 | 3.02 | 1.68 | 16.6 |
| tt_025C_1v60 | - | 142 | 2.17e+03 | 0.371 | 1.16 | 0.955 | 2.43 | 1.6 | 0.757 | 0.434 | 3.67 |
| tt_025C_1v40 | - | 76 | 1.69e+03 | 0.109 | 0.299 | 0.294 | 0.709 | 0.527 | 0.228 | 0.138 | 0.741 |
| tt_025C_1v20 | - | 38.8 | 1.27e+03 | 0.0542 | 0.139 | 0.155 | 0.364 | 0.27 | 0.121 | 0.0757 | 0.254 |
| ff_025C_1v80 | - | 2.38e+03 | 4.51e+04 | 2.54 | 6.58 | 6.35 | 15.8 | 10.5 | 4.85 | 2.79 | 25.9 |
| ff_025C_1v60 | - | 1.33e+03 | 3.61e+04 | 0.931 | 2.36 | 2.31 | 5.83 | 3.96 | 1.63 | 0.997 | 7.79 |
| ff_025C_1v40 | - | 717 | 2.81e+04 | 0.451 | 1.14 | 1.12 | 2.87 | 1.97 | 0.745 | 0.479 | 2.99 |
| ff_025C_1v20 | - | 367 | 2.12e+04 | 0.276 | 0.716 | 0.693 | 1.79 | 1.2 | 0.457 | 0.297 | 1.63 |
| ss_025C_1v80 | - | 22.9 | 108 | 1.02 | 4.72 | 2.58 | 7.92 | 4.17 | 2.09 | 1.17 | 11.8 |
| ss_025C_1v60 | - | 12.8 | 86.5 | 0.238 | 1.04 | 0.621 | 1.83 | 1.04 | 0.507 | 0.288 | 2.53 |
| ss_025C_1v40 | - | 7.06 | 67.5 | 0.0583 | 0.219 | 0.168 | 0.447 | 0.303 | 0.143 | 0.0839 | 0.473 |
| ss_025C_1v20 | - | 3.8 | 50.8 | 0.0255 | 0.0836 | 0.0832 | 0.205 | 0.141 | 0.0756 | 0.0447 | 0.149 |
| sf_025C_1v80 | - | 30 | 35.3 | 2.21 | 7.07 | 5.52 | 14.5 | 9.26 | 4.08 | 2.4 | 21.1 |
| sf_025C_1v60 | - | 14.8 | 27.1 | 0.923 | 2.81 | 2.3 | 6.04 | 3.95 | 1.58 | 0.984 | 6.98 |
| sf_025C_1v40 | - | 7.19 | 20.3 | 0.511 | 1.51 | 1.28 | 3.34 | 2.16 | 0.828 | 0.544 | 3.14 |
| sf_025C_1v20 | - | 3.42 | 14.8 | 0.337 | 0.99 | 0.851 | 2.22 | 1.4 | 0.543 | 0.366 | 1.94 |
| fs_025C_1v80 | - | 1.37e+03 | 1.43e+05 | 1.51 | 5.73 | 3.85 | 11 | 6.12 | 3.17 | 1.73 | 17.9 |
| fs_025C_1v60 | - | 845 | 1.15e+05 | 0.396 | 1.72 | 1.03 | 3.31 | 1.67 | 0.83 | 0.467 | 4.63 |
| fs_025C_1v40 | - | 506 | 9.01e+04 | 0.128 | 0.723 | 0.344 | 1.36 | 0.58 | 0.277 | 0.161 | 1.44 |
| fs_025C_1v20 | - | 291 | 6.81e+04 | 0.0682 | 0.46 | 0.191 | 0.84 | 0.329 | 0.159 | 0.0918 | 0.745 |
| ff_100C_1v65 | - | 3.98e+04 | 4.25e+05 | 126 | 242 | 299 | 797 | 521 | 162 | 129 | 1.35e+03 |
| ff_100C_1v95 | - | 8.27e+04 | 5.74e+05 | 223 | 402 | 523 | 1.35e+03 | 910 | 277 | 226 | 2.42e+03 |
| ff_n40C_1v56 | - | 11.4 | 589 | 0.264 | 0.731 | 0.686 | 1.71 | 1.12 | 0.569 | 0.318 | 3.13 |
| ff_n40C_1v65 | - | 16.9 | 655 | 0.561 | 1.51 | 1.43 | 3.54 | 2.31 | 1.17 | 0.654 | 6.68 |
| ff_n40C_1v76 | - | 26.8 | 742 | 1.31 | 3.48 | 3.31 | 8.16 | 5.32 | 2.69 | 1.5 | 15.7 |
| ff_n40C_1v95 | - | 56.8 | 903 | 4.74 | 12.5 | 11.9 | 29.4 | 19.1 | 9.69 | 5.38 | 56.9 |
| ss_100C_1v40 | - | 923 | 6.12e+03 | 1.95 | 2.2 | 4.84 | 9.12 | 8.43 | 3.08 | 2.04 | 4.18 |
| ss_100C_1v60 | - | 1.41e+03 | 7.81e+03 | 2.81 | 3.74 | 6.96 | 13.6 | 12.2 | 4.5 | 2.91 | 7.3 |
| ss_n40C_1v28 | - | 0.0211 | 0.1 | 0.0193 | 0.098 | 0.0676 | 0.201 | 0.112 | 0.0707 | 0.0378 | 0.205 |
| ss_n40C_1v35 | - | 0.0301 | 0.11 | 0.029 | 0.144 | 0.0927 | 0.281 | 0.162 | 0.0917 | 0.0495 | 0.321 |
| ss_n40C_1v40 | - | 0.0414 | 0.117 | 0.0414 | 0.203 | 0.124 | 0.378 | 0.219 | 0.118 | 0.0639 | 0.469 |
| ss_n40C_1v44 | - | 0.0548 | 0.123 | 0.0567 | 0.276 | 0.163 | 0.501 | 0.284 | 0.149 | 0.0818 | 0.652 |
| ss_n40C_1v60 | - | 0.189 | 0.149 | 0.214 | 1.02 | 0.558 | 1.73 | 0.919 | 0.468 | 0.261 | 2.53 |
| ss_n40C_1v76 | - | 0.631 | 0.177 | 0.738 | 3.5 | 1.87 | 5.83 | 3.02 | 1.52 | 0.852 | 8.81 |
| tt_100C_1v80 | - | 1.04e+04 | 8.91e+04 | 14.1 | 28 | 34.7 | 86.7 | 60.3 | 22.2 | 14.7 | 99.5 |

## OpenSTA

`out/leakage/lib/tt_025C_1v80.lib` (10 cells, tt_025C_1v80, timing + leakage) read by OpenSTA with no warning; `report_power` of a netlist with one instance of each cell (`ttw.leakage.tiny_netlist`, no activity set): leakage **3.007e-09 W**, against the sum of our cell_leakage_power 3.007e-09 W (+7e-06 %: OpenSTA weighs each `when` by 1/2 per input, i.e. the same mean).

## Stacks

Flavours, tt 25 C, at the highest and the lowest VDD of the sweep (X from the channel currents; X supply = from the supply-side currents, drain-to-well junction included):

| flavour | pol | VDD | X sim | X supply | X model | Vx sim mV | Vx closed form mV | Vx model mV | n | Kds |
|---|---|---|---|---|---|---|---|---|---|---|
| svt | nmos | 0.10 | 4.4 | 1.17 | 1.87 | 8.8 | 4.8 | 22.4 | 1.54 | 0.054 |
| svt | nmos | 1.80 | 15.4 | 3.78 | 10.4 | 47.7 | 87.0 | 88.2 | 1.54 | 0.054 |
| svt | pmos | 0.10 | 2.25 | 2.22 | 1.68 | 20.6 | 10.6 | 28.5 | 2.63 | 0.135 |
| svt | pmos | 1.80 | 106 | 70 | 24.6 | 145.4 | 191.0 | 191.0 | 2.63 | 0.135 |
| lvt | nmos | 0.10 | 2.22 | 1.9 | 1.85 | 19.9 | 4.8 | 22.6 | 1.58 | 0.053 |
| lvt | nmos | 1.80 | 10.2 | 8.73 | 9.68 | 69.4 | 86.4 | 87.6 | 1.58 | 0.053 |
| lvt | pmos | 0.10 | 2.56 | 2.56 | 1.76 | 24.2 | 6.0 | 24.7 | 1.93 | 0.068 |
| lvt | pmos | 1.80 | 8.9 | 8.9 | 10.2 | 65.2 | 107.4 | 108.0 | 1.93 | 0.068 |
| hvt | nmos | 0.10 | 4.4 | 1.17 | 1.87 | 8.8 | 4.8 | 22.4 | 1.54 | 0.054 |
| hvt | nmos | 1.80 | 15.4 | 3.78 | 10.4 | 47.7 | 87.0 | 88.2 | 1.54 | 0.054 |
| hvt | pmos | 0.10 | > 27.7 | 1 | 1.7 | 0.9 | 5.7 | 25.4 | 2.13 | 0.064 |
| hvt | pmos | 1.80 | 43.5 | 1 | 7.5 | 6.2 | 102.6 | 103.4 | 2.13 | 0.064 |
| 5v | nmos | 0.10 | 2.01 | 1.89 | 1.62 | 23.6 | 3.1 | 25.6 | 2.32 | 0.033 |
| 5v | nmos | 5.00 | 11.2 | 10.4 | 14.3 | 99.1 | 153.3 | 153.5 | 2.32 | 0.033 |
| 5v | pmos | 0.10 | 20.1 | 1 | 1.71 | 1.4 | 3.4 | 24.0 | 1.92 | 0.036 |
| 5v | pmos | 5.00 | 41.8 | 1.06 | 34.1 | 23.4 | 168.1 | 168.2 | 1.92 | 0.036 |

X > 1 and larger at the top of the sweep than at 0.1 V in 37 of 40 (flavour, polarity, corner) curves. Vx model / simulated - 1 (tt, points with Vx > 1 mV): median +64 %, range -14 .. +2712 %.

Cells, tt 25 C (X = mean one-off / all-off current of the stack; '>' = the all-off stack current is below the ammeter floor 2e-17 A, bound from the floor):

| stack | VDD | I all off A | I one off A (mean) | X sim | X model | Vx1 sim / model mV | Vx2 sim / model mV |
|---|---|---|---|---|---|---|---|
| nor3_2 p-stack A-B-C | 0.10 | 8.67e-19 | 1.2e-16 | > 6.01 | 2.35 | 0.02 / 15.80 | 0.85 / 39.83 |
| nor3_2 p-stack A-B-C | 0.95 | 2.6e-18 | 3.27e-15 | > 164 | 4.93 | 0.08 / 23.78 | 2.94 / 81.88 |
| nor3_2 p-stack A-B-C | 1.80 | 6.94e-18 | 7.29e-15 | > 365 | 12.4 | 0.16 / 27.13 | 6.20 / 129.07 |
| o311ai_1 n-stack A1|A2|A3-B1-C1 | 0.10 | 7.9e-16 | 6.77e-15 | 8.57 | 3.56 | 0.96 / 4.91 | 8.82 / 27.03 |
| o311ai_1 n-stack A1|A2|A3-B1-C1 | 0.95 | 2.01e-15 | 6.04e-14 | 30 | 7.87 | 2.48 / 7.47 | 29.24 / 58.37 |
| o311ai_1 n-stack A1|A2|A3-B1-C1 | 1.80 | 2.64e-15 | 1.47e-13 | 55.6 | 21.7 | 3.28 / 8.72 | 48.75 / 96.54 |
| o311ai_1 p-stack A1-A2-A3 | 0.10 | 4.88e-19 | 5.73e-17 | > 2.87 | 2.35 | 0.02 / 15.80 | 0.81 / 39.83 |
| o311ai_1 p-stack A1-A2-A3 | 0.95 | 1.3e-18 | 1.64e-15 | > 81.9 | 4.93 | 0.08 / 23.78 | 2.94 / 81.88 |
| o311ai_1 p-stack A1-A2-A3 | 1.80 | 1.73e-18 | 3.64e-15 | > 182 | 12.4 | 0.16 / 27.13 | 6.19 / 129.07 |

## Reproduce

    ttw leakage --matrix --sta -j 3 --out out/leakage   # this report, CSVs, PNGs
    ttw cell --cells ... --pvt ...                     # Liberty with leakage_power (any PVT)
    python3 -m pytest tests/test_leakage.py

CSV files next to the report (out/leakage): states.csv (every state, every pg pin's current and power, every PVT), kit_states.csv / kit_summary.csv, stacks_flavours.csv / stacks_cells.csv (every VDD and corner).

## Plots

![leakage_states](leakage_states.png)
![leakage_x_flavours](leakage_x_flavours.png)
![leakage_vx_flavours](leakage_vx_flavours.png)
![leakage_x_cells](leakage_x_cells.png)
![leakage_vx_cells](leakage_vx_cells.png)

