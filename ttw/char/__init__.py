"""What is characterised: combinational and three-state cells (comb, tristate, pincap, leakage), devices
(device, fitting), FO4 chains and flavour inverters (fo4, flavours), energy per operation (energy),
extracted netlists (extract). Each module renders decks (ttw.decks), runs them (ttw.run) and reads the
measures (ttw.measure) into results; Liberty is built from them later (ttw.liberty)."""
