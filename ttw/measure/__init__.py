"""ngspice `.measure` results (the runner's dicts) -> values: delays, transitions and settle checks
(timing), logic levels (levels), capacitances from charges (charge). Knows measure names, not cells."""
