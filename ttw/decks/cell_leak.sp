* ttw: leakage of ${cell} in every input state (issue 11), one DC operating point
* one instance, one operating point per input vector (inputs altered between them), every pg pin on its own source (VPWR VPB at VDD, VGND VNB
* at 0), so that every pg pin's current is read per state; outputs are left open (no load).
* gmin=1e-18: ngspice's default gmin (1e-12 S) sits across every junction and alone draws
* VDD*1e-12 = 1.8 pA into the wells, more than a whole off inverter (measured 0.12 pA at tt, 1.8 V).
* abstol=1e-15 reltol=1e-6: abstol=1e-18 made o311ai_1's operating point fail (gmin and source stepping
* failed; the transient-op fallback returned uA currents, wrong); 1e-15 converges directly, and 1e-15
* and 1e-14 give identical digits (Newton converges far below abstol). reltol 1e-6 vs the default 1e-3
* moved currents by at most 0.03 %; gmin 1e-16 instead of 1e-18 by up to 1.7 % (1.1 fA) on o311ai_1.
* itl1=1000 (DC iterations, default 100): over the matrix's PVTs 8 decks (o311ai_1 at ss -40 C, ebufn_4
* at fs and tt 1.4-1.8 V) needed gmin / source stepping, some failing; with 1000 Newton iterations
* all converge directly, within 0.05 % of a reltol=1e-5 run (which also converged directly).
* corner ${corner}, VDD ${vdd} V, ${temp} C
${models}
.temp ${temp}
${subckt}
Vhi hi 0 ${vdd}
${instances}
.option gmin=1e-18 abstol=1e-15 reltol=1e-6 itl1=1000
.control
set appendwrite
${steps}
.endc
.end
