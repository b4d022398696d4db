# three_state_disable: one rule for every three-state cell of both kits (issue 19, part 2)

**Compared**: our three_state_disable tables (ttw.char.tristate, this project's ngspice-45 runs) against the
shipped tables of the same cell at the typical PVT (sky130 `tt_025C_1v80`, 13 hd cells; sg13g2
`typ_1p20V_25C`, 6 cells; sg13g2 einvn ships only its 0->Z table: 35 tables). Grid: the kit's own input
slews; our value is measured once per slew and written to every load column (the kit's rows vary by at
most 0.1-42.8 ps over the load axis). Error per table: median over its points of |ours/kit - 1|, kit
values under 5 ps left out of the median (compared in ps), as `ttw compare-kit` does. Bar: 25 % median.
Reproduce: `python3 -m pytest -q -s tests/test_tristate.py` (prints every table).

**The rule** (the same constants for every cell): the output is held by an ideal DC source at the rail
opposite the level it drove, through a 0 V sense source, no load capacitor, no resistor; the delay runs
from the enable pin's 50 % crossing until |I(out)| falls for the last time through 5 % of its enabled
(DC) value. 1 ps max step (0.25 ps moves no value by more than 0.15 ps). cell_rise = 0->Z, cell_fall = 1->Z.

**Why this rule** (measured before choosing, same cells): the kit's tables barely depend on the load and go
negative at large slews on 1->Z (the end comes before the enable pin's 50 % crossing), which an RC-driven
voltage move cannot do. Tried: clamp levels 0.05-1.0 VDD x fractions 0.01-0.5, a 1-10 kOhm pull with the
kit's smallest and largest load, the output stage's enable-gate node crossing 50/70/90 %, half current.
None passes more than 27 of 35; half current 0/35, the gate-node rules at most 15/35; choosing the best
rule per edge separately still passes only 27. The former rule (10 % VDD move through a 10 kOhm switched
pull) measured 33.1 / 44.2 % on ebufn_4 (now 18.3 / 14.3 %) and 81.0 / 292.8 % on sg13g2 ebufn_2.

## Every table

| cell | pin | table | median \|err\| | worst \|err\| | median \|err\| ps | ours ps per slew | kit ps per slew (median over loads) |
|---|---|---|---|---|---|---|---|
| ebufn_1 | TE_B | cell_fall | 69.1 % **over** | 316.9 % | 19.4 | [38.4, 40.0, 47.9, 47.9, 27.0, 13.0, -16.5] | [31.8, 27.2, 28.3, 25.2, 16.0, -6.3, -58.6] |
| ebufn_1 | TE_B | cell_rise | 23.4 % | 84.7 % | 15.9 | [29.1, 33.8, 42.1, 52.1, 59.4, 53.1, 16.4] | [35.7, 41.0, 52.4, 68.0, 84.9, 101.2, 106.9] |
| ebufn_2 | TE_B | cell_fall | 22.6 % | 159.8 % | 6.1 | [40.6, 43.2, 52.0, 37.6, 27.4, 13.9, -14.8] | [37.7, 37.1, 38.5, 34.4, 22.4, -2.2, -60.9] |
| ebufn_2 | TE_B | cell_rise | 23.0 % | 57.1 % | 17.5 | [36.0, 40.8, 51.3, 66.1, 79.3, 86.2, 68.3] | [46.7, 52.0, 63.5, 83.5, 108.4, 137.0, 159.3] |
| ebufn_4 | TE_B | cell_fall | 14.3 % | 343.2 % | 3.6 | [41.9, 44.6, 53.5, 37.6, 27.5, 13.9, -14.7] | [42.1, 41.0, 42.9, 37.6, 24.0, -4.9, -70.7] |
| ebufn_4 | TE_B | cell_rise | 18.3 % | 45.7 % | 12.3 | [39.0, 43.9, 54.8, 71.6, 87.1, 98.0, 82.5] | [47.8, 53.0, 64.1, 83.9, 108.6, 135.5, 152.0] |
| ebufn_8 | TE_B | cell_fall | 23.6 % | 78.6 % | 13.1 | [37.9, 39.6, 45.7, 37.7, 27.5, 13.9, -14.7] | [51.6, 52.7, 53.2, 48.5, 31.9, -0.5, -68.2] |
| ebufn_8 | TE_B | cell_rise | 22.3 % | 32.9 % | 17.9 | [53.4, 58.4, 69.6, 92.6, 120.3, 153.0, 170.3] | [70.5, 75.1, 85.0, 110.5, 150.2, 201.5, 253.9] |
| einvn_0 | TE_B | cell_fall | 168.8 % **over** | 231.2 % | 31.0 | [41.0, 42.2, 49.9, 44.5, 35.5, 28.5, 17.7] | [15.9, 17.0, 17.8, 14.8, 4.6, -21.8, -83.3] |
| einvn_0 | TE_B | cell_rise | 33.8 % **over** | 132.1 % | 22.4 | [24.7, 29.4, 36.5, 43.9, 47.6, 30.3, -27.0] | [34.3, 39.7, 50.9, 66.3, 80.5, 92.0, 84.3] |
| einvn_1 | TE_B | cell_fall | 94.9 % **over** | 183.5 % | 23.6 | [39.8, 40.6, 48.5, 44.8, 27.1, 13.0, -16.5] | [24.4, 23.8, 24.9, 21.1, 9.5, -19.6, -88.5] |
| einvn_1 | TE_B | cell_rise | 23.4 % | 85.6 % | 15.9 | [28.1, 32.9, 41.7, 52.0, 59.1, 52.6, 16.1] | [36.0, 41.0, 52.2, 67.9, 86.7, 104.6, 110.8] |
| einvn_2 | TE_B | cell_fall | 22.1 % | 62.9 % | 7.2 | [40.6, 41.7, 49.7, 38.3, 27.4, 13.8, -14.8] | [33.4, 35.3, 37.3, 32.1, 22.1, 3.3, -40.0] |
| einvn_2 | TE_B | cell_rise | 24.3 % | 61.3 % | 17.4 | [34.9, 39.8, 50.5, 65.6, 78.1, 85.3, 67.6] | [46.1, 51.2, 62.9, 83.0, 111.3, 143.6, 173.7] |
| einvn_4 | TE_B | cell_fall | 20.6 % | 358.1 % | 5.4 | [41.1, 42.5, 50.9, 38.2, 27.4, 13.8, -14.8] | [39.1, 40.5, 42.2, 35.9, 22.0, -6.4, -65.8] |
| einvn_4 | TE_B | cell_rise | 21.9 % | 52.4 % | 14.9 | [37.9, 42.9, 54.1, 71.1, 85.7, 96.9, 81.6] | [48.5, 53.4, 64.9, 85.9, 113.4, 146.4, 171.6] |
| einvn_8 | TE_B | cell_fall | 18.6 % | 74.8 % | 9.7 | [41.2, 41.2, 48.3, 38.2, 27.4, 13.8, -14.8] | [49.5, 52.4, 55.5, 48.3, 32.7, 4.1, -58.9] |
| einvn_8 | TE_B | cell_rise | 24.9 % | 38.6 % | 21.3 | [52.0, 57.2, 68.6, 91.6, 119.1, 152.0, 169.4] | [71.7, 76.2, 87.2, 112.9, 154.9, 212.1, 275.1] |
| einvp_1 | TE | cell_fall | 13.4 % | 16.1 % | 19.4 | [80.5, 85.7, 99.2, 130.1, 183.6, 269.7, 411.2] | [95.7, 100.9, 115.7, 149.5, 212.1, 309.1, 459.5] |
| einvp_1 | TE | cell_rise | 48.5 % **over** | 198.4 % | 6.8 | [14.4, 20.7, 16.0, 20.2, 32.8, 62.5, 131.0] | [12.9, 13.9, 13.2, 16.4, 17.0, 28.3, 44.2] |
| einvp_2 | TE | cell_fall | 11.3 % | 15.5 % | 15.2 | [83.2, 88.6, 101.9, 132.7, 186.7, 270.3, 402.3] | [98.4, 103.0, 118.3, 149.6, 199.6, 272.2, 381.0] |
| einvp_2 | TE | cell_rise | 23.2 % | 136.1 % | 3.9 | [14.4, 20.7, 16.0, 20.2, 32.8, 62.5, 131.0] | [15.4, 16.8, 14.6, 17.7, 22.4, 32.7, 55.7] |
| einvp_4 | TE | cell_fall | 10.5 % | 16.1 % | 17.0 | [90.8, 96.4, 109.7, 141.3, 201.2, 294.2, 444.6] | [108.3, 113.4, 127.3, 157.8, 211.2, 288.9, 411.6] |
| einvp_4 | TE | cell_rise | 11.6 % | 56.4 % | 2.4 | [14.4, 20.7, 16.0, 20.2, 32.8, 62.5, 131.0] | [16.7, 18.8, 17.2, 20.9, 29.4, 44.7, 85.4] |
| einvp_8 | TE | cell_fall | 10.9 % | 17.4 % | 23.9 | [124.2, 130.0, 143.3, 175.1, 247.1, 364.9, 560.1] | [150.1, 154.7, 167.2, 196.5, 262.4, 369.4, 529.8] |
| einvp_8 | TE | cell_rise | 20.1 % | 36.8 % | 7.8 | [14.3, 20.7, 16.0, 20.2, 32.8, 62.5, 131.0] | [22.7, 25.3, 24.7, 28.8, 41.1, 67.6, 123.3] |
| sg13g2_ebufn_2 | TE_B | cell_fall | 113.7 % **over** | 244.6 % | 36.3 | [39.3, 46.4, 51.1, 68.2, 105.2, 179.4, 329.6] | [27.6, 27.6, 27.7, 31.9, 41.0, 59.0, 95.6] |
| sg13g2_ebufn_2 | TE_B | cell_rise | 6.1 % | 9.5 % | 9.3 | [47.2, 76.8, 96.1, 120.2, 148.3, 191.6, 251.3] | [46.1, 74.3, 88.8, 109.7, 139.0, 181.0, 236.9] |
| sg13g2_ebufn_4 | TE_B | cell_fall | 103.5 % **over** | 236.3 % | 33.8 | [36.4, 44.4, 49.2, 66.5, 103.5, 177.9, 327.6] | [28.8, 28.8, 28.8, 32.7, 41.6, 59.6, 97.4] |
| sg13g2_ebufn_4 | TE_B | cell_rise | 1.2 % | 3.3 % | 1.5 | [51.4, 84.1, 105.3, 132.2, 168.4, 220.3, 289.3] | [53.1, 85.1, 103.8, 131.7, 170.2, 225.4, 288.0] |
| sg13g2_ebufn_8 | TE_B | cell_fall | 86.0 % **over** | 217.8 % | 30.3 | [33.8, 43.1, 48.1, 65.5, 102.6, 177.1, 326.2] | [29.9, 29.9, 30.3, 35.2, 45.2, 64.9, 102.6] |
| sg13g2_ebufn_8 | TE_B | cell_rise | 5.2 % | 7.3 % | 9.0 | [63.1, 98.1, 125.5, 161.7, 214.9, 288.2, 385.2] | [66.6, 105.8, 132.1, 170.7, 227.3, 300.4, 401.6] |
| sg13g2_einvn_2 | TE_B | cell_rise | 4.5 % | 6.7 % | 7.1 | [51.9, 85.0, 107.6, 134.2, 171.0, 224.8, 297.4] | [50.3, 81.3, 100.8, 126.7, 163.9, 217.4, 279.1] |
| sg13g2_einvn_4 | TE_B | cell_rise | 0.9 % | 3.0 % | 1.5 | [50.1, 82.8, 104.8, 130.3, 167.3, 219.6, 288.7] | [51.5, 83.4, 102.2, 130.5, 167.7, 224.0, 286.2] |
| sg13g2_einvn_8 | TE_B | cell_rise | 5.5 % | 6.4 % | 9.4 | [62.4, 97.2, 124.1, 160.1, 214.0, 287.5, 384.6] | [64.4, 103.8, 131.4, 169.5, 228.2, 299.1, 396.6] |

**27 of 35 tables within the bar.** The misses are the unmet row `disable-rule`:

- sky130 einvn_0, einvn_1 1->Z, ebufn_1 1->Z, einvp_1 0->Z: the kit's values grow with drive strength
  where an ideal-source bench cannot (einvp_1/2/4/8 0->Z: ours within 0.1 ps of each other, the kit's
  12.9 -> 22.7 ps at 0.01 ns): the kit's set-up has an element of fixed strength that was not recovered;
- sky130 0->Z at 1.5 ns: ours fall back (ebufn_4 98 -> 82.5 ps), the kit's keep rising (135 -> 152 ps): the
  TE_B inverter trips below 50 % with a linear ramp, so the footer turns off early (contributes, not alone
  failing a table);
- sg13g2 ebufn_2/4/8 1->Z (86-114 %): a 10 % fraction would fit these within ~10 % at the cost of 14 others.

## sg13g2 ebufn enable (Z->0) at the 1.2 V PVTs

Measured at six PVTs: the kit's enable-fall tables match an output that starts at a fixed 1.65 V (the kit's
highest VDD) whatever the PVT's VDD: 1.2-5.2 % median from a 1.65 V start against 25.0-36.5 % from VDD at the
1.08 / 1.2 / 1.32 V PVTs (12.7-23.4 % at 1.35 / 1.5 V, 2.2 % at 1.65 V where both starts agree). The kit's
own tables agree: at 1.2 V its enable fall transition equals its A->Z one (1.6694 vs 1.6695 ns) while the
delay is 0.86 ns longer, the excess growing linearly with load. The bench keeps the physical start at VDD.
