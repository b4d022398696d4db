Small Liberty samples written by `ttw cell` (tables from this project's own ngspice runs, header facts
from the kit): `tt_025C_1v80/sky130_fd_sc_hd__clkinv_8.lib` - kit plain netlist, tt models, 25 C, 1.80 V;
superset index grids (the kit's points plus the midpoints a bilinear table needs: cell_fall 13x13,
the others 13x12), leakage_power per input state and cell_leakage_power. Its first line is the provenance
digest; `manifest.json` beside it lists every model file (sha256 of its content) and option of the run.
Regenerate: `ttw cell --cells sky130_fd_sc_hd__clkinv_8 --pvt tt_025C_1v80` (writes out/lib/...).
