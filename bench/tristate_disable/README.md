# three_state_disable experiments (issue 19 part 2; reports/tristate_disable.md)

Run from the repository root (results go to `out/`, git-ignored; decks through the result cache, 2 ngspice):

    D='{"R0":["R",0],"R1k5":["R",1500],"R2k":["R",2000],"R2k5":["R",2500]}'     # ["R", ohms(, clamp offset)]
    python3 bench/tristate_disable/exp_disable.py sky130A R2 "$D"                # or ihp-sg13g2; ["cell", name, inverting]
    python3 bench/tristate_disable/cands.py out/exp_sky130A_R2.pkl out/exp_ihp-sg13g2_R2.pkl   # rules ranked
    python3 bench/tristate_disable/mkreport.py                                   # the report's two tables
    python3 bench/tristate_disable/exp_enable.py sky130A 0,2000                  # enable arcs with / without the R
    python3 bench/tristate_disable/exp_start.py typ_1p20V_25C                    # sg13g2 ebufn_2 enable fall from 1.65 V
    python3 bench/tristate_disable/probe_einvn0.py                               # einvn_0 / einvn_1 1->Z currents
    python3 bench/tristate_disable/stepcheck.py                                  # the rule's decks at 1 ps vs 0.25 ps

exp_disable.py records per slew the ramp's and the pin's 50 % crossings and the times |I(out)| last falls
through each fraction; ana.py / cands.py make the rules of them (delay from the ramp or the pin, fraction),
with the worst over vectors and the compare-kit error as tests/test_tristate.py computes them.
