# Input pin capacitance against the kit: netlist and measurement window (issue 19 part 3)

**Compared**: our input pin capacitances (capacitance, rise_capacitance, fall_capacitance) of the seven
sky130 sample cells at tt_025C_1v80 (21 input pins), from this project's ngspice runs, against the shipped
`sky130_fd_sc_hd__tt_025C_1v80.lib` values. Deck: `ttw/char/pincap.py` (one instance per pin, side inputs of
a sensitising vector, the kit grid's third slew 0.0531 ns, outputs on the smallest kit load), with extra
integration windows of the input source's current. C = Q / (voltage span of the window). Netlists: the
kit's plain netlist and the Magic-extracted, LVS-clean one (`ttw/char/extract.py`). Error per pin ours/kit
- 1; median |err| over the 21 pins, signed median, worst. Reproduce: `python -m ttw.flows.pincap -j 6`.

| netlist | window | capacitance median \|err\| (signed) | rise_capacitance | fall_capacitance | worst (capacitance) |
|---|---|---|---|---|---|
| plain | whole event (what `ttw cell` writes) | 16.4 % (-16.4 %) | 19.9 % (-19.9 %) | 11.8 % (-11.8 %) | -42.1 % fa_2 CIN |
| plain | ramp 20-80 % | 20.9 % (-20.9 %) | 22.0 % (-22.0 %) | 21.3 % (-21.3 %) | -39.9 % a2bb2o_1 B2 |
| extracted | whole event (what `ttw cell` writes) | **8.0 % (+8.0 %)** | 2.5 % (+2.1 %) | 12.5 % (+12.5 %) | +18.3 % mux2i_1 A1 |
| extracted | ramp 0-100 % | 5.9 % (-5.9 %) | 5.0 % (-5.0 %) | 5.7 % (-4.9 %) | -12.5 % o311ai_1 A3 |
| extracted | ramp 10-90 % | 4.6 % (-4.6 %) | 3.9 % (-3.9 %) | 4.7 % (-3.5 %) | -10.3 % o311ai_1 A3 |
| extracted | ramp 20-80 % | **3.1 % (-2.6 %)** | 3.0 % (-2.2 %) | 3.3 % (-1.6 %) | -7.2 % o311ai_1 A3 |
| extracted | ramp 30-70 % | 2.7 % (-1.7 %) | 3.9 % (-1.1 %) | 3.0 % (-1.0 %) | -6.5 % ebufn_4 A |

**Reading.**
- The bar (median |err| <= 10 % with extracted netlists) is met with the convention `ttw cell` writes
  today (8.0 %).
- **Wiring and diffusion:** plain to extracted moves the signed median by +24.4 points (-16.4 -> +8.0 %),
  whole event. The plain netlists have no ad/as/pd/ps and no wiring.
- **Measurement convention:** on the extracted netlists, restricting the charge to the ramp itself takes
  -13.9 points (whole event +8.0 % -> ramp 0-100 % -5.9 %). Narrowing to the 20-80 % part of the ramp
  gives back +3.3 points (-2.6 %). After the ramp, the output's swing still draws Miller charge through
  the pin; that charge is in the whole-event figure and not in a window of the ramp.
- **Which window fits the kit:** the values fit a window inside the ramp, 20-80 % (3.1 %, rise and fall
  alike: 3.0 / 3.3 %). The whole event's fall capacitance is +12.5 % (rise +2.1 %), which a window cannot
  give.
- **Not changed:** `ttw cell` keeps the whole-event convention. Switching to the 20-80 % window would move
  the plain-netlist figures further from the kit (-16.4 % -> -20.9 %) and is a convention for the library
  team to choose. Both figures are here.
