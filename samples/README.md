Small Liberty samples written by `ttw cell` (tables from this project's own ngspice runs, header facts
from the kit): `tt_025C_1v80/sky130_fd_sc_hd__clkinv_8.lib` - kit plain netlist, tt models, 25 C, 1.80 V;
with leakage_power per input state and cell_leakage_power (issue 11, ttw.leakage).
Regenerate: `ttw cell --cells sky130_fd_sc_hd__clkinv_8 --pvt tt_025C_1v80` (writes out/lib/...).
