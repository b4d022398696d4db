# Why our ss tables run ~20-25 % fast against the kit (issue #5), measured

Compared: our Liberty tables (`ttw cell`, kit 7x7 grids, this project's ngspice runs) against the kit's
shipped tables of the same PVT (`ttw compare-kit DIR --pvt P`), per (arc, table): median over the 49
points of |ours/kit - 1|; "signed" is the median of the signed errors (negative = ours faster). Cells
a2bb2o_1, clkinv_8, nor3_2 (32 tables, default arcs), each characterised twice: with the kit's plain
netlists (no ad/as/pd/ps, no wiring) and with the Magic-extracted netlists (device geometry and
parasitic capacitance, LVS-checked; ttw.extract, issue #9). Commands:

    ttw cell --cells sky130_fd_sc_hd__nor3_2 sky130_fd_sc_hd__clkinv_8 sky130_fd_sc_hd__a2bb2o_1 \
        --pvt ss_100C_1v60 ss_n40C_1v60 tt_025C_1v80 [--netlist extracted] --out DIR
    ttw compare-kit DIR --pvt P

| PVT | cell | netlist | median of table medians | signed | largest table median | tables <= 25 % |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | a2bb2o_1 | plain | 14.7% | -14.7% | 20.8% | 16/16 |
| tt_025C_1v80 | clkinv_8 | plain | 17.9% | -17.9% | 18.7% | 4/4 |
| tt_025C_1v80 | nor3_2 | plain | 10.8% | -10.8% | 16.0% | 12/12 |
| tt_025C_1v80 | all 3 | plain | 13.8% | -13.8% | 20.8% | 32/32 |
| tt_025C_1v80 | a2bb2o_1 | extracted | 8.8% | +8.8% | 13.0% | 16/16 |
| tt_025C_1v80 | clkinv_8 | extracted | 8.7% | -8.7% | 9.2% | 4/4 |
| tt_025C_1v80 | nor3_2 | extracted | 3.7% | +0.7% | 7.9% | 12/12 |
| tt_025C_1v80 | all 3 | extracted | 6.5% | +5.2% | 13.0% | 32/32 |
| ss_100C_1v60 | a2bb2o_1 | plain | 25.5% | -25.5% | 37.3% | 8/16 |
| ss_100C_1v60 | clkinv_8 | plain | 24.4% | -24.4% | 26.2% | 2/4 |
| ss_100C_1v60 | nor3_2 | plain | 18.9% | -18.9% | 31.8% | 9/12 |
| ss_100C_1v60 | all 3 | plain | 22.9% | -22.9% | 37.3% | 19/32 |
| ss_100C_1v60 | a2bb2o_1 | extracted | 9.2% | -9.2% | 17.1% | 16/16 |
| ss_100C_1v60 | clkinv_8 | extracted | 14.8% | -14.8% | 18.2% | 4/4 |
| ss_100C_1v60 | nor3_2 | extracted | 7.5% | -7.5% | 21.5% | 12/12 |
| ss_100C_1v60 | all 3 | extracted | 10.3% | -10.3% | 21.5% | 32/32 |
| ss_n40C_1v60 | a2bb2o_1 | plain | 21.6% | -21.6% | 34.3% | 9/16 |
| ss_n40C_1v60 | clkinv_8 | plain | 20.4% | -20.4% | 27.7% | 3/4 |
| ss_n40C_1v60 | nor3_2 | plain | 14.0% | -14.0% | 27.7% | 10/12 |
| ss_n40C_1v60 | all 3 | plain | 17.9% | -17.9% | 34.3% | 22/32 |
| ss_n40C_1v60 | a2bb2o_1 | extracted | 5.9% | -5.6% | 10.6% | 16/16 |
| ss_n40C_1v60 | clkinv_8 | extracted | 14.7% | -14.7% | 21.5% | 4/4 |
| ss_n40C_1v60 | nor3_2 | extracted | 5.4% | -5.4% | 16.4% | 12/12 |
| ss_n40C_1v60 | all 3 | extracted | 5.9% | -5.9% | 21.5% | 32/32 |

Reading: the plain netlists are 14 % fast at tt and 18-23 % fast at ss 1.60 V; with the junction
geometry and the extracted capacitance the gap shrinks to 6 % (tt, now +5 % signed), 10 % (ss 100 C)
and 6 % (ss -40 C), and every table meets the 25 % bar. So most of the ss gap is the same missing
diffusion/wiring load as at tt, weighing more on slow devices at 1.60 V. Not all of it: the signed error
moves with the corner in the full matrix (plain netlists, 7 cells, out/matrix report): ff points
-1.2 to +2.0 %, tt -13.6 / -14.3 %, ss -23.2 to -27.1 %; extracted, tt +5 % and ss -6 / -10 % here.
The kit's ff and ss tables are spread further from tt than the combined library's ff / ss model
sections put our runs, by roughly 10 points each way: the kit's corner Liberty files were probably
made with other corner models (e.g. with mismatch or a different model release); not established
here. It is not a mislabelled corner: the matrix orderings ff < tt < ss hold on every arc (0 errors).
clkinv_8 stays ~15 % fast even extracted at ss (it is -9 % at tt): unexplained, noted.
