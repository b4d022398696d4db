"""End-to-end commands that compose the stages: `ttw cell` (cell), the corner x VDD matrix (matrix), a
kit's sample end to end (sample), FO4 chains with their Liberty and STA (fo4), leakage with its report
(leakage), plain vs extracted netlists (extract)."""
