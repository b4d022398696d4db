# Register-to-register path vs SPICE at tt_025C_1v80 (issue 20)

Command: `python -m ttw.flows.reg2reg -j 2` (`--netlist plain` for the contrast, `--max-step 10p` for the
reference's step error). Code: `ttw/check/reg2reg.py`, `ttw/check/reg2reg_sta.tcl`, `ttw/decks/reg2reg.sp`;
case: `tests/cases/reg2reg.v`; CI: `tests/test_reg2reg.py`. Every number is from this project's ngspice-45
runs and OpenSTA on the Liberty written from them.

## Verdict

| figure | OpenSTA (our Liberty) | ngspice (bisection) | STA/SPICE - 1 | bar |
|---|---|---|---|---|
| minimum clock period (worst data edge) | 0.8637 ns | 0.8651 ns | **-0.2 %** | <= 10 % |
| hold: slack at zero skew vs skew margin (worst data edge) | 0.3540 ns | 0.3496 ns | **+1.3 %** | <= 10 % |

Per data edge at the checked D pin:

| check | data edge | STA ns | SPICE ns | STA/SPICE - 1 | SPICE bracket | push-out at answer |
|---|---|---|---|---|---|---|
| min period (ff1 -> 5 gates -> ff2) | fall | 0.8637 | 0.8651 | -0.2 % | 0.68 ps | 9.7 % |
| min period | rise | 0.7826 | 0.7571 | +3.4 % | 0.68 ps | 9.9 % |
| hold (ff1 -> ff3 direct) | fall | 0.3575 | 0.3496 | +2.3 % | 0.98 ps | 9.7 % |
| hold | rise | 0.3540 | 0.3535 | +0.1 % | 0.98 ps | 8.6 % |

Contrast and checks of the reference:
- "capture" criterion instead of the push-out (Q of ff2 at the new value 2 ns after the edge, however
  late): SPICE min period 0.8515 ns (fall) / 0.7312 ns (rise): STA +1.4 % / +7.0 %.
- the kit's plain netlists in the Liberty and in ngspice alike: min period STA 0.5670 vs SPICE 0.5712 ns
  (-0.7 %; rise +5.2 %), hold 0.2176 vs 0.2090 ns (+4.1 %). Both bars are met on either netlist kind.
- `--max-step 10p` on the path decks (30 ps default, the Liberty decks' own): every answer within
  0.1 ps of the 30 ps one (min period 0.8651 ns, hold 0.3496 ns again).

## What was compared with what

| | OpenSTA | ngspice |
|---|---|---|
| circuit | `tests/cases/reg2reg.v`: ff1 (dfxtp_1) -> u1 nand2_1 (A; B = 1) -> u2 clkinv_8 -> u3 buf_1 -> u4 nand2_1 (B; A = 1) -> u5 inv_1 -> ff2 (dfxtp_1) D (non-inverting); ff1 Q -> ff3 (dfxtp_1) D directly | the same file, instance by instance (`read_case`) |
| netlists | our Liberty from the Magic-extracted, LVS-checked netlists (`ttw.char.extract`): dfxtp_1 by `ttw/char/seq.py`, the four gates by `ttw/char/comb.py`, on the kit's index grids | the same extracted subcircuits |
| PVT | tt_025C_1v80 | section `tt`, 1.8 V, 25 C |
| clock | ideal, one clock on every flop, `set_clock_transition 0.05` | one ideal PWL source, linear edges of 0.05 ns 20-80 % (0.083 ns full ramp) on the CLK of ff1, ff2; ff3's own source is the same waveform shifted by the skew s |
| loads | no wires: each net is the Liberty pin capacitances on it; q2, q3 0.0017 pF | the pins themselves (the cells' gates and their parasitics); q2, q3 0.0017 pF |
| setup figure | min period = 5 ns - setup slack to ff2/D (max over data rise / fall) | largest T found by bisection (both launch polarities) |
| hold figure | hold slack to ff3/D at zero skew (min over data rise / fall): the skew the path tolerates | smallest skew s found by bisection |

**SPICE criterion and tolerance** (`ttw/check/reg2reg.py`). One transient per trial, all trials of one
search inside one `.control` loop (`alter` of the clock PWL): a trial at the generous end (T = 3 ns, or
s = -1 ns) gives the reference clock-to-Q d_ref of the observed flop; the violating end (T = 0.2 ns,
s = +1 ns) must fail (else an error naming the deck); ceil(log2(bracket / 1 ps)) rounds (12 for setup,
11 for hold; final brackets 0.68 / 0.98 ps); a final trial at the answer re-measures the delay. The answer
is the passing end. 14-15 transients per search, 30 ps max step, reltol 3e-5.
- setup: the launch flop's D goes A -> B -> A (toggles 1.5 ns before edges E1 and E2; A = 0 and 1);
  the capture edge E3 = E2 + T, the clock high for T/2 after E2. Pass <=> ff2's Q is past 50 % towards
  its new value at E3 + 1.1 d_ref and still there 2 ns later: the same criterion our setup tables were
  measured with (the kit's `violation_delay_degrade_pct : 10`), so STA and SPICE judge one event.
- hold: ff3's clock is late by s. Pass <=> ff3 still holds the value it took at E1 just before its E2
  edge (the E1 race did not go through) and takes the value ff1 held from E1 to E2 with at most the
  10 % push-out (d_ref at s = -1 ns), still there 2 ns later: our hold tables' criterion.

## Where the differences come from

The reference run also times every net of the path (50 % after the launching edge, T = 3 ns), and each
stage was run alone (`stage_study`: the stage with OpenSTA's input ramp, into OpenSTA's net capacitance and
into the real fanout):

| data edge | net (driver) | STA arrival ns | SPICE arrival ns | stage: STA table / alone into STA's C / alone into the real fanout / in the path (ps) |
|---|---|---|---|---|
| rise | q1 (ff1 CLK->Q) | 0.3175 | 0.3129 | |
| rise | n1 (u1 nand2_1 A) | 0.4746 | 0.4448 | **157.1 / 157.0 / 124.1 / 131.9** |
| rise | n2 (u2 clkinv_8) | 0.5353 | 0.5089 | 60.7 / 62.0 / 61.1 / 64.2 |
| rise | n3 (u3 buf_1) | 0.6172 | 0.5928 | 82.0 / 82.0 / 79.8 / 83.9 |
| rise | n4 (u4 nand2_1 B) | 0.6658 | 0.6399 | 48.6 / 48.7 / 46.0 / 47.1 |
| rise | n5 (u5 inv_1) -> ff2/D | 0.7105 | 0.6871 | 44.7 / 44.5 / 42.3 / 47.2 |
| fall | q1 | 0.3213 | 0.3179 | |
| fall | n1 | 0.5220 | 0.5242 | 200.7 / 200.7 / 203.4 / 206.2 |
| fall | n2 | 0.5692 | 0.5743 | 47.2 / 47.8 / 46.3 / 50.2 |
| fall | n3 | 0.6626 | 0.6706 | 93.5 / 93.6 / 91.1 / 96.2 |
| fall | n4 | 0.7221 | 0.7305 | 59.5 / 59.5 / 57.7 / 60.0 |
| fall | n5 -> ff2/D | 0.7536 | 0.7608 | 31.5 / 31.8 / 30.2 / 30.3 |

Setup time: STA's library value (bilinear in our 3x3 table at clock 0.05 ns, D 0.0347 / 0.0200 ns)
72.0 / 110.1 ps (rise / fall) against SPICE's implied T_min - arrival(D) 70.0 / 104.3 ps.

- **Tables are not the error**: every stage alone, with OpenSTA's ramp into OpenSTA's capacitance,
  reproduces OpenSTA's stage delay within 1.3 ps (kit grids, bilinear).
- **The pin-capacitance model is the main term on the rise path**: u1 (nand2_1, output falling into
  clkinv_8) is 33 ps faster into the real clkinv_8 gate than into the 0.0221 pF our Liberty gives its A pin
  (whole-event charge, the convention of `ttw/char/pincap.py`; the kit's fall_capacitance is 0.0188 pF).
  Swept by hand: a plain capacitor of ~0.016 pF gives the real gate's 124 ps (0.015 pF: 119.0 ps, 0.017 pF:
  129.8 ps): up to the 50 % crossing the inverter's input draws less charge than over the whole event
  (its Miller charge comes after its own output moves). For the rising output the same load costs +2.7 ps.
  Other stages: -1 to -2.6 ps each.
- **Waveform shape**: in the path each stage is driven by its predecessor's real (non-linear) edge, not by
  a ramp of the same 20-80 % time: +1 to +8 ps per stage against the stage alone into the real fanout, which
  gives back part of the pin-capacitance term (u1: 124.1 -> 131.9 ps).
- Net: STA is 23.4 ps late on the rise path's data arrival (+4.6 c2q, +25.2 u1, -3.5 -1.9 +1.5 -2.5 the
  other stages), +2.0 ps on the setup time: the rise min period +25.5 ps (+3.4 %). On the fall path the
  stages are 1-4 ps early each (-7.2 ps at D), c2q +3.4 ps, setup time +5.8 ps: -1.4 ps (-0.2 %), and the
  fall path is the worst one on both sides.
- Hold: CLK->Q of ff1 into ff3's D and u1's A (STA 317.5 / 321.3 ps vs SPICE 312.9 / 317.9 ps) and the
  hold times (STA -36.5 / -36.2 ps; SPICE margin - c2q: -40.6 / -31.7 ps) give +0.1 % and +2.3 %.
- The criterion: with the "capture" criterion (no push-out bound) the SPICE period is 13.6 / 25.9 ps
  shorter (fall / rise) than with the push-out criterion; the tables are measured with the push-out, so
  it is the right reference for STA; with the other one STA would be +1.4 / +7.0 %.

## CI test and cost

`tests/test_reg2reg.py::test_min_period_and_hold_vs_spice` asserts |STA/SPICE - 1| <= 10 % for the min
period and for the hold figure (and brackets <= 1 ps, push-out <= 10 % at every answer); it runs the
push-out searches only (4 decks: setup and hold, both polarities). `test_case_reads_and_path_nets`: the
case's parsing and a missing flop named (no simulation).

Cold cost, 2 ngspice at a time on this shared 8-core machine: the test alone on an empty cache 256 s
(extraction of the five cells' layouts, dfxtp_1's characterisation 98 s, the four gates 50 s, the 4 path
decks 70 s). In the suite, dfxtp_1 (identical decks to `tests/test_seq.py`'s fixture) and the extracted
clkinv_8 (`tests/test_extract.py`) are shared: measured with those run first on an empty cache (all
of dfxtp_1's decks then hit), the test adds **67 s** (extraction of nand2_1, buf_1, inv_1; 4 structure
decks 3 s; the three gates 5 s; the 4 path decks 53 s). Warm cache: ~3 s.

## Not done

- Other PVTs (the timeline, 3 ns between edges, is sized for tt at 1.8 V), sg13g2, wires (SPEF) on the
  path, a clock tree (the clock is ideal on both sides).
- The pin-capacitance term above is a property of the written Liberty (one capacitance per pin and edge),
  not of this check; the 20-80 % window of `python -m ttw.flows.pincap` would give a smaller value for
  clkinv_8 A; not tried here.
