# three_state_disable: one rule for every three-state cell of both kits (issue 19, part 2)

**Compared**: our three_state_disable tables (ttw.char.tristate, this project's ngspice-45 runs) against the
shipped tables of the same cell at the typical PVT (sky130 `tt_025C_1v80`, 13 hd cells; sg13g2
`typ_1p20V_25C`, 6 cells; sg13g2 einvn ships only its 0->Z table: 35 tables). Grid: the kit's own input
slews; our value is measured once per slew and written to every load column (the kit's rows vary by at
most 0.1-42.8 ps over the load axis). Error per table: median over its points of |ours/kit - 1|, kit
values under 5 ps left out of the median (compared in ps), as `ttw compare-kit` does. Bar: 25 % median.
Reproduce: `python3 -m pytest -q -s tests/test_tristate.py` (prints every table); the variants below:
`bench/tristate_disable/` (its README).

**The rule** (the same constants for every cell of both kits): the enable pin is driven from the ideal
linear ramp (the table's slew) through a **2 kOhm series resistor**; the output is held by an ideal DC
source at the rail opposite the level it drove, through a 0 V sense source, no load capacitor, no
resistor; the delay runs from **the ramp's** 50 % crossing (the source side of the resistor) until |I(out)|
falls for the last time through **8 %** of its enabled (DC) value. 1 ps max step (0.25 ps moves no value of
the 35 decks, every slew, by more than 0.42 ps). cell_rise = 0->Z, cell_fall = 1->Z. The enable arcs
(three_state_enable) keep the ideal ramp on the pin.

**Before** (the rule until this change: the ideal ramp on the pin, 5 %): 27 of 35 within the bar, median of
the table medians 22.1 %, worst einvn_0 cell_fall 168.8 %. **After**: **29 of 35**, median of medians
**12.7 %**, worst sg13g2_ebufn_8 cell_fall 111.5 %. No table that met the bar misses it now (einvn_1
cell_fall 94.9 -> 18.0 %, einvp_1 cell_rise 48.5 -> 15.6 % are met now); of the misses, einvn_0 cell_fall
168.8 -> 95.5, ebufn_1 cell_fall 69.1 -> 34.7, sg13g2 ebufn_2 / 4 cell_fall 113.7 / 103.5 -> 79.3 / 92.1 %
improve, and two get worse: sg13g2 ebufn_8 cell_fall 86.0 -> 111.5 %, einvn_0 cell_rise 33.8 -> 34.6 %.
The resistor and the fraction were chosen together on these 35 tables (a two-constant fit, one pair for
all cells; the ideal-ramp 5 % was fitted on ebufn_4 alone).

## The hypothesis: a fixed-strength element on the enable pin

The kit's disable values grow with drive strength where the ideal-ramp bench's cannot: einvp_1/2/4/8 0->Z
at 0.01 ns, kit 12.9 / 15.4 / 16.7 / 22.7 ps, ours (ideal ramp) 14.4 / 14.4 / 14.4 / 14.3 ps. With the
enable pin behind 2 kOhm (TE pin capacitance 2.5 -> 9.1 fF in the kit's header), ours are 14.9 / 16.6 /
19.8 / 24.3 ps: the trend is reproduced. At 0.01 ns the pin's 50 % crossing lags the ramp's by 3.0-15.2 ps
on the sky130 cells and 8.6-24.0 ps on the sg13g2 ones (their pins are 4.9-17.6 fF), and the pin's 20-80 %
time grows from 10.3 ps (einvp_1) to 42.2 ps (sg13g2 ebufn_8 / einvn_8).

Tried (the same 35 tables; "delay from": the ramp's 50 % or the pin's own; each line its best fraction of
0.01 / 0.02 / 0.03 / 0.05 / 0.07 / 0.1 / 0.15 / 0.2 / 0.3 / 0.5, and for 0, 1, 1.5, 2, 2.5, 3 kOhm also
0.04 / 0.06 / 0.08 / 0.09 / 0.12; a clamp "0.75 VDD" sits 0.75 VDD away from the driven rail, the rule's
own clamp is 1.0):

| enable driver | delay from | best fraction | within bar (of 35) | sky130 (of 26) | sg13g2 (of 9) | median of medians | worst table |
|---|---|---|---|---|---|---|---|
| ideal ramp (0 Ohm) | pin = ramp 50 % | 5 % | 27 | 21 | 6 | 22.1 % | einvn_0 cell_fall 168.8 % |
| 250 Ohm series | ramp 50 % | 5 % | 24 | 18 | 6 | 20.9 % | einvn_0 cell_fall 171.6 % |
| 250 Ohm series | pin 50 % | 5 % | 26 | 20 | 6 | 22.2 % | einvn_0 cell_fall 169.0 % |
| 500 Ohm series | ramp 50 % | 5 % | 22 | 16 | 6 | 19.6 % | einvn_0 cell_fall 174.1 % |
| 500 Ohm series | pin 50 % | 5 % | 25 | 19 | 6 | 22.1 % | einvn_0 cell_fall 169.0 % |
| 1 kOhm series | ramp 50 % | 6 % | 27 | 21 | 6 | 14.4 % | einvn_0 cell_fall 153.9 % |
| 1 kOhm series | pin 50 % | 5 % | 26 | 20 | 6 | 21.0 % | einvn_0 cell_fall 169.1 % |
| 1.5 kOhm series | ramp 50 % | 7 % | 29 | 23 | 6 | 12.1 % | einvn_0 cell_fall 120.8 % |
| 1.5 kOhm series | pin 50 % | 5 % | 26 | 20 | 6 | 20.3 % | einvn_0 cell_fall 169.4 % |
| 2 kOhm series | ramp 50 % | 8 % | 29 | 23 | 6 | 12.7 % | sg13g2_ebufn_8 cell_fall 111.5 % |
| 2 kOhm series | pin 50 % | 5 % | 26 | 20 | 6 | 20.0 % | einvn_0 cell_fall 169.7 % |
| 2.5 kOhm series | ramp 50 % | 9 % | 28 | 22 | 6 | 12.3 % | sg13g2_ebufn_8 cell_fall 105.0 % |
| 2.5 kOhm series | pin 50 % | 5 % | 26 | 20 | 6 | 20.2 % | einvn_0 cell_fall 170.2 % |
| 3 kOhm series | ramp 50 % | 10 % | 27 | 21 | 6 | 12.7 % | sg13g2_ebufn_8 cell_fall 100.8 % |
| 3 kOhm series | pin 50 % | 5 % | 26 | 20 | 6 | 20.2 % | einvn_0 cell_fall 170.7 % |
| 4 kOhm series | ramp 50 % | 10 % | 26 | 20 | 6 | 18.6 % | sg13g2_ebufn_8 cell_fall 138.9 % |
| 4 kOhm series | pin 50 % | 5 % | 26 | 20 | 6 | 20.6 % | einvn_0 cell_fall 172.0 % |
| 8 kOhm series | ramp 50 % | 15 % | 14 | 13 | 1 | 33.8 % | sg13g2_ebufn_8 cell_fall 247.6 % |
| 8 kOhm series | pin 50 % | 5 % | 27 | 21 | 6 | 22.4 % | einvn_0 cell_fall 175.9 % |
| 2 kOhm, clamp 0.75 VDD from the driven rail | ramp 50 % | 9 % | 29 | 23 | 6 | 14.3 % | sg13g2_ebufn_8 cell_fall 94.0 % |
| 2 kOhm, clamp 0.75 VDD from the driven rail | pin 50 % | 5 % | 25 | 19 | 6 | 19.0 % | einvn_0 cell_fall 180.8 % |
| 2 kOhm, clamp 0.5 VDD | ramp 50 % | 8 % | 29 | 23 | 6 | 15.4 % | einvn_0 cell_fall 135.5 % |
| 2 kOhm, clamp 0.5 VDD | pin 50 % | 6 % | 23 | 17 | 6 | 21.2 % | einvn_0 cell_fall 169.2 % |
| ideal ramp, clamp 0.75 VDD | pin = ramp 50 % | 5 % | 23 | 17 | 6 | 21.5 % | einvn_0 cell_fall 179.5 % |
| kit buf_1 | ramp 50 % | 50 % | 4 | 4 | 0 | 100.1 % | einvp_1 cell_rise 510.3 % |
| kit buf_1 | pin 50 % | 7 % | 8 | 5 | 3 | 43.7 % | einvn_0 cell_fall 133.9 % |
| kit inv_1 | ramp 50 % | 7 % | 4 | 4 | 0 | 130.3 % | einvn_1 cell_fall 442.1 % |
| kit inv_1 | pin 50 % | 5 % | 8 | 8 | 0 | 38.0 % | einvn_0 cell_fall 172.0 % |
| kit buf_2 | ramp 50 % | 50 % | 2 | 2 | 0 | 87.0 % | einvp_1 cell_rise 715.4 % |
| kit buf_2 | pin 50 % | 7 % | 9 | 6 | 3 | 44.1 % | einvn_0 cell_fall 130.4 % |
| kit inv_2 | ramp 50 % | 50 % | 9 | 3 | 6 | 44.5 % | einvn_0 cell_fall 227.8 % |
| kit inv_2 | pin 50 % | 7 % | 8 | 5 | 3 | 43.4 % | einvn_0 cell_fall 128.4 % |
| kit buf_4 | ramp 50 % | 50 % | 1 | 1 | 0 | 97.4 % | einvp_1 cell_rise 778.1 % |
| kit buf_4 | pin 50 % | 5 % | 8 | 6 | 2 | 43.6 % | einvn_0 cell_fall 161.7 % |

- (a) A series resistor with the delay from the ramp: 1.5-2.5 kOhm with 7-9 % reach 28-29 of 35 and a
  median of medians of 12.1-12.7 %; the count falls off on both sides (8 kOhm: 14). With the delay from the
  pin's own 50 % crossing the resistor only slows the edge and no pair passes more than 27 (the pin's lag
  behind the ramp is what carries the strength trend). 2 kOhm with 8 % is taken (1.5 kOhm with 7 %: also 29, median
  12.1 %, but worst 120.8 % on einvn_0 cell_fall).
- (b) A kit cell as the driver (sky130 buf_1 / inv_1 / buf_2 / inv_2 / buf_4 and the same sg13g2 cells, their
  input ramp at the table slew): at most 9 of 35. From the driver's input the driver's own delay is in
  every value (worst tables 442-778 % over); from the pin the pin edge is the driver's and no longer follows
  the table slew.
- The two kits want different constants: sg13g2 alone meets the bar on all 9 tables with 1 kOhm and 10 %
  (worst ebufn_8 cell_fall 24.5 %); sky130 alone reaches 23 of 26 at best (2 kOhm with 8 %, or 1.5 kOhm with
  7 %). With one pair for both, sg13g2's 1->Z tables stay over (its 1->Z values hardly move with the slew at
  small slews, 27.6-27.7 ps over the first three, and rise by 68 ps over the slew axis, ours by 171 ps).
- einvn_0 1->Z stays 19-30 ps late at every setting (0.01 ns: ours 34.8 ps, kit 15.9). Probed (0.01 ns,
  2 kOhm): the enable PMOS's own current falls through 8 % 10.2 ps after the ramp's 50 %, |I(out)| 34.8 ps
  after it, fed meanwhile by the stack node a_215_369# (1.47 V enabled, 1.03 V at the end point). einvn_1
  gives the same two times (11.1 / 34.8 ps) where the kit reads 24.4 ps: neither end point is the kit's for
  both cells.

### Does the same driver leave the enable arcs as they are?

Measured with the timing decks (kit grid, 7 loads; each load instance's enable pin behind its own 2 kOhm,
the delay still from the ramp's 50 %), against the kit, median |err| per table:

| set | ideal ramp: within bar, median of medians, worst | 2 kOhm: within bar, median of medians, worst |
|---|---|---|
| sky130 three_state_enable (13 cells, 26 tables) | 26/26, 11.4 %, einvp_8 cell_rise 23.7 % | 25/26, 8.3 %, einvp_8 cell_fall 26.1 % |
| sg13g2 three_state_enable (6 cells, 9 tables) | 6/9, 2.2 %, ebufn_8 cell_fall 32.5 % | 6/9, 5.7 %, ebufn_2 cell_fall 28.9 % |
| sky130 combinational, inv_1 / inv_4 / inv_16 / buf_1 / buf_16 / nand2_8 (14 tables) | 11/14, 18.9 %, buf_16 cell_rise 30.3 % | 10/14, 12.3 %, inv_16 cell_fall 125.5 % |

On sky130 the same resistor removes the enable arcs' strength trend too: the median signed error of
ebufn_1 / 2 / 4 / 8 enable cell_fall goes from -18.6 / -23.6 / -16.5 / -28.4 ps to -13.2 / -15.6 / -1.5 / -1.6
ps, einvn_4 / 8 likewise (-17.0 / -22.2 -> -2.1 / +4.5 ps); einvp_1 / 2 / 4 / 8 enable cell_fall move the
other way (+8.6 / -0.9 / -1.7 / -8.0 -> +13.2 / +6.1 / +10.3 / +11.2 ps; einvp_8 then 26.1 %, over). On
sg13g2 the enable arcs agree better with the ideal ramp (signed -2.2 .. -11.5 ps ideal, +9.0 .. +30.6 ps
with 2 kOhm on the enable rises). On data pins a 2 kOhm driver is not the kit's set-up: inv_16 (input
33.4 fF in the kit's header) cell_fall goes from 23.8 to 125.5 %. So the enable arcs keep the ideal ramp (26/26 on sky130
that way, 25/26 with the resistor; changing them would change the timing decks' convention for every
pin): the resistor is a property of the disable measurement, fitted, not a recovered kit set-up.

## Every table (before: ideal ramp, 5 %; after: 2 kOhm, 8 %)

| cell | pin | table | before median \|err\| | after median \|err\| | after worst \|err\| | ours after, ps per slew | kit ps per slew (median over loads) |
|---|---|---|---|---|---|---|---|
| ebufn_1 | TE_B | cell_fall | 69.1 % **over** | 34.7 % **over** | 202.8 % | [34.6, 36.4, 39.9, 24.8, 10.5, -18.2, -84.0] | [31.8, 27.2, 28.3, 25.2, 16.0, -6.3, -58.6] |
| ebufn_1 | TE_B | cell_rise | 23.4 % | 23.7 % | 85.6 % | [30.7, 34.7, 42.7, 51.9, 56.8, 52.8, 15.4] | [35.7, 41.0, 52.4, 68.0, 84.9, 101.2, 106.9] |
| ebufn_2 | TE_B | cell_fall | 22.6 % | 8.5 % | 45.3 % | [38.7, 40.2, 35.6, 26.7, 12.4, -16.0, -81.3] | [37.7, 37.1, 38.5, 34.4, 22.4, -2.2, -60.9] |
| ebufn_2 | TE_B | cell_rise | 23.0 % | 21.4 % | 57.4 % | [39.0, 42.8, 52.5, 65.6, 78.6, 87.1, 67.9] | [46.7, 52.0, 63.5, 83.5, 108.4, 137.0, 159.3] |
| ebufn_4 | TE_B | cell_fall | 14.3 % | 6.3 % | 77.7 % | [39.4, 40.4, 41.5, 32.4, 18.0, -10.1, -75.4] | [42.1, 41.0, 42.9, 37.6, 24.0, -4.9, -70.7] |
| ebufn_4 | TE_B | cell_rise | 18.3 % | 10.1 % | 42.3 % | [48.4, 51.4, 60.5, 75.4, 91.8, 104.3, 87.8] | [47.8, 53.0, 64.1, 83.9, 108.6, 135.5, 152.0] |
| ebufn_8 | TE_B | cell_fall | 23.6 % | 10.3 % | 18.1 % | [46.0, 47.5, 50.1, 41.0, 26.1, -2.3, -67.4] | [51.6, 52.7, 53.2, 48.5, 31.9, -0.5, -68.2] |
| ebufn_8 | TE_B | cell_rise | 22.3 % | 7.9 % | 28.5 % | [71.2, 73.2, 81.2, 101.8, 131.7, 165.2, 181.4] | [70.5, 75.1, 85.0, 110.5, 150.2, 201.5, 253.9] |
| einvn_0 | TE_B | cell_fall | 168.8 % **over** | 95.5 % **over** | 118.8 % | [34.8, 35.7, 36.6, 27.5, 16.0, -5.2, -53.4] | [15.9, 17.0, 17.8, 14.8, 4.6, -21.8, -83.3] |
| einvn_0 | TE_B | cell_rise | 33.8 % **over** | 34.6 % **over** | 134.4 % | [25.6, 29.8, 36.5, 43.3, 43.0, 28.8, -29.0] | [34.3, 39.7, 50.9, 66.3, 80.5, 92.0, 84.3] |
| einvn_1 | TE_B | cell_fall | 94.9 % **over** | 18.0 % | 54.6 % | [34.7, 35.5, 38.1, 24.9, 10.4, -18.3, -84.0] | [24.4, 23.8, 24.9, 21.1, 9.5, -19.6, -88.5] |
| einvn_1 | TE_B | cell_rise | 23.4 % | 23.9 % | 86.5 % | [30.2, 34.2, 42.4, 51.6, 56.3, 52.5, 15.1] | [36.0, 41.0, 52.2, 67.9, 86.7, 104.6, 110.8] |
| einvn_2 | TE_B | cell_fall | 22.1 % | 14.3 % | 112.4 % | [37.4, 38.9, 36.4, 26.8, 12.3, -16.1, -81.4] | [33.4, 35.3, 37.3, 32.1, 22.1, 3.3, -40.0] |
| einvn_2 | TE_B | cell_rise | 24.3 % | 21.9 % | 61.5 % | [38.4, 42.2, 52.0, 64.8, 77.8, 86.4, 67.2] | [46.1, 51.2, 62.9, 83.0, 111.3, 143.6, 173.7] |
| einvn_4 | TE_B | cell_fall | 20.6 % | 8.0 % | 92.4 % | [42.2, 42.6, 42.2, 32.5, 17.9, -10.3, -75.6] | [39.1, 40.5, 42.2, 35.9, 22.0, -6.4, -65.8] |
| einvn_4 | TE_B | cell_rise | 21.9 % | 13.4 % | 49.4 % | [47.7, 50.7, 59.9, 74.4, 90.9, 103.5, 86.9] | [48.5, 53.4, 64.9, 85.9, 113.4, 146.4, 171.6] |
| einvn_8 | TE_B | cell_fall | 18.6 % | 12.0 % | 20.5 % | [46.3, 47.6, 50.5, 41.0, 26.0, -2.4, -67.6] | [49.5, 52.4, 55.5, 48.3, 32.7, 4.1, -58.9] |
| einvn_8 | TE_B | cell_rise | 24.9 % | 10.8 % | 34.6 % | [70.1, 72.1, 80.1, 100.7, 130.8, 164.3, 180.4] | [71.7, 76.2, 87.2, 112.9, 154.9, 212.1, 275.1] |
| einvp_1 | TE | cell_fall | 13.4 % | 18.8 % | 23.7 % | [73.1, 77.8, 90.9, 121.4, 173.3, 253.4, 394.8] | [95.7, 100.9, 115.7, 149.5, 212.1, 309.1, 459.5] |
| einvp_1 | TE | cell_rise | 48.5 % **over** | 15.6 % | 55.4 % | [14.9, 15.6, 14.0, 16.2, 22.2, 36.2, 68.2] | [12.9, 13.9, 13.2, 16.4, 17.0, 28.3, 44.2] |
| einvp_2 | TE | cell_fall | 11.3 % | 16.1 % | 20.5 % | [78.3, 82.6, 95.3, 125.5, 177.5, 255.1, 388.1] | [98.4, 103.0, 118.3, 149.6, 199.6, 272.2, 381.0] |
| einvp_2 | TE | cell_rise | 23.2 % | 9.5 % | 27.3 % | [16.6, 18.0, 16.3, 18.5, 24.6, 38.5, 70.6] | [15.4, 16.8, 14.6, 17.7, 22.4, 32.7, 55.7] |
| einvp_4 | TE | cell_fall | 10.5 % | 12.8 % | 15.9 % | [92.3, 95.5, 107.1, 137.6, 195.1, 283.0, 435.2] | [108.3, 113.4, 127.3, 157.8, 211.2, 288.9, 411.6] |
| einvp_4 | TE | cell_rise | 11.6 % | 12.7 % | 26.1 % | [19.8, 22.1, 21.2, 23.5, 29.6, 43.6, 75.8] | [16.7, 18.8, 17.2, 20.9, 29.4, 44.7, 85.4] |
| einvp_8 | TE | cell_fall | 10.9 % | 11.6 % | 13.8 % | [132.3, 134.4, 144.2, 173.6, 242.4, 358.9, 554.5] | [150.1, 154.7, 167.2, 196.5, 262.4, 369.4, 529.8] |
| einvp_8 | TE | cell_rise | 20.1 % | 9.8 % | 33.3 % | [24.3, 26.5, 28.3, 31.0, 37.0, 51.0, 83.1] | [22.7, 25.3, 24.7, 28.8, 41.1, 67.6, 123.3] |
| sg13g2_ebufn_2 | TE_B | cell_fall | 113.7 % **over** | 79.3 % **over** | 118.6 % | [37.7, 42.5, 46.5, 57.2, 79.3, 123.1, 209.1] | [27.6, 27.6, 27.7, 31.9, 41.0, 59.0, 95.6] |
| sg13g2_ebufn_2 | TE_B | cell_rise | 6.1 % | 10.3 % | 19.6 % | [55.1, 82.0, 98.8, 120.7, 153.3, 197.5, 255.9] | [46.1, 74.3, 88.8, 109.7, 139.0, 181.0, 236.9] |
| sg13g2_ebufn_4 | TE_B | cell_fall | 103.5 % **over** | 92.1 % **over** | 118.9 % | [42.9, 48.3, 52.2, 62.7, 84.4, 127.6, 213.3] | [28.8, 28.8, 28.8, 32.7, 41.6, 59.6, 97.4] |
| sg13g2_ebufn_4 | TE_B | cell_rise | 1.2 % | 6.7 % | 26.7 % | [67.3, 93.4, 112.8, 140.5, 180.0, 232.1, 299.2] | [53.1, 85.1, 103.8, 131.7, 170.2, 225.4, 288.0] |
| sg13g2_ebufn_8 | TE_B | cell_fall | 86.0 % **over** | 111.5 % **over** | 114.9 % | [51.4, 60.2, 64.5, 74.6, 95.4, 137.2, 220.6] | [29.9, 29.9, 30.3, 35.2, 45.2, 64.9, 102.6] |
| sg13g2_ebufn_8 | TE_B | cell_rise | 5.2 % | 5.9 % | 39.8 % | [93.0, 115.5, 141.5, 180.7, 235.8, 308.4, 402.1] | [66.6, 105.8, 132.1, 170.7, 227.3, 300.4, 401.6] |
| sg13g2_einvn_2 | TE_B | cell_rise | 4.5 % | 5.0 % | 13.3 % | [57.0, 86.6, 105.0, 132.5, 172.0, 225.0, 294.3] | [50.3, 81.3, 100.8, 126.7, 163.9, 217.4, 279.1] |
| sg13g2_einvn_4 | TE_B | cell_rise | 0.9 % | 7.1 % | 29.6 % | [66.6, 92.6, 111.3, 139.8, 179.4, 231.6, 298.7] | [51.5, 83.4, 102.2, 130.5, 167.7, 224.0, 286.2] |
| sg13g2_einvn_8 | TE_B | cell_rise | 5.5 % | 6.2 % | 42.2 % | [91.6, 114.0, 140.3, 180.0, 235.1, 307.8, 401.6] | [64.4, 103.8, 131.4, 169.5, 228.2, 299.1, 396.6] |

**29 of 35 tables within the bar** (before 27). The misses are the unmet row `disable-rule`: sky130
einvn_0 cell_fall 95.5 % / cell_rise 34.6 %, ebufn_1 cell_fall 34.7 %; sg13g2 ebufn_2 / 4 / 8 cell_fall
79.3 / 92.1 / 111.5 %. sky130 0->Z at 1.5 ns: ours still fall back (ebufn_4 104.3 -> 87.8 ps) where the kit's
keep rising (135.5 -> 152.0 ps): the TE_B inverter trips below 50 % with a linear ramp, so the footer turns
off early (contributes, not alone failing a table).

## sg13g2 ebufn enable (Z->0) at the 1.2 V PVTs

Measured at six PVTs: the kit's enable-fall tables match an output that starts at a fixed 1.65 V (the kit's
highest VDD) whatever the PVT's VDD: 1.2-5.2 % median from a 1.65 V start against 25.0-36.5 % from VDD at the
1.08 / 1.2 / 1.32 V PVTs (12.7-23.4 % at 1.35 / 1.5 V, 2.2 % at 1.65 V where both starts agree). The kit's
own tables agree: at 1.2 V its enable fall transition equals its A->Z one (1.6694 vs 1.6695 ns) while the
delay is 0.86 ns longer, the excess growing linearly with load. The bench keeps the physical start at VDD.

Measured again with this branch's code (ebufn_2, kit grid, the enable-fall vector's seven load instances;
the pull switch's rail replaced by a 1.65 V source, nothing else changed), median |err| per table:

| PVT | cell_fall from VDD | cell_fall from 1.65 V | fall_transition from VDD / 1.65 V |
|---|---|---|---|
| slow_1p08V_125C | 36.6 % (signed median -377.0 ps) | 3.3 % (+3.0 ps) | 3.8 / 3.7 % |
| typ_1p20V_25C | 31.7 % (-188.3 ps) | 2.2 % (-4.0 ps) | 3.1 / 3.0 % |
| fast_1p32V_m40C | 25.4 % (-94.2 ps) | 1.8 % (-4.1 ps) | 2.2 / 2.0 % |
| typ_1p50V_25C | 13.0 % (-40.5 ps) | 1.8 % (-5.1 ps) | 2.5 / 2.5 % |

The start level moves only the delay (the output's 50 % crossing comes later from 1.65 V), never the 20-80 %
transition, as in the kit's own tables.

With the 2 kOhm enable driver on the timing decks (section above), sg13g2 ebufn_2 / 4 / 8 enable cell_fall at
typ_1p20V_25C move from 31.7 / 32.3 / 32.5 % (median signed -188 / -203 / -223 ps) to 28.9 / 28.5 / 27.3 %
(-171 / -182 / -188 ps): the driver explains 18-35 ps of a 170-220 ps shortfall; the 1.65 V start above
remains the measured explanation.
