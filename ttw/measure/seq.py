"""Measures of the sequential-cell decks (ttw/decks/seq_*.sp) -> values.

  samples        the structure deck: each output's level before every input change -> 0 / 1 / Z
  c2q_tables     a clock-to-output (or clear / preset / latch D -> Q) deck -> delay and transition
                 tables (ns), every output level checked before the next event (settling)
  search_values  a constraint-search deck -> per probe the passing end of the final bracket (ns), the
                 bracket, the reference and final delays and the push-out at the answer; a missing
                 result, a violating end that passes (no bracket), a "stay" probe whose Q moved at the
                 generous end, or a push-out beyond the criterion at the answer is an error naming the
                 deck and the probe. Nothing is ever substituted.
"""
from __future__ import annotations

from ..errors import RunError


def samples(meas: dict, n: int, outs: list[str], vdd: float, deck: str) -> dict[str, list]:
    """{output: [level per sample]}, level '0' / '1' / 'Z' (0.4-0.6 VDD, the 100 k pull to mid), or
    None for sample 0 when it is neither (the DC state of a storage loop may be undefined)."""
    out: dict[str, list] = {}
    for o in outs:
        lv = []
        for k in range(n):
            x = meas[f"q{k}_{o.lower()}"] / vdd
            if x > 0.9:
                lv.append("1")
            elif x < 0.1:
                lv.append("0")
            elif 0.4 < x < 0.6:
                lv.append("Z")
            elif k == 0:
                lv.append(None)
            else:
                raise RunError(f"{deck}: output {o} at sample {k} is {x:.2f}*VDD: neither a logic level nor "
                               f"high impedance")
        out[o] = lv
    return out


def c2q_tables(meas: dict, nslews: int, nloads: int, qdirs: list[str], vdd: float, th,
               deck: str) -> dict[str, list[list[float]]]:
    """{cell_rise|cell_fall|rise_transition|fall_transition: [[ns per load] per related-pin slew]} for
    the output directions `qdirs` ('rise' / 'fall') the deck measures; th: the run's Thresholds."""
    out = {k: [] for q in qdirs for k in (f"cell_{q}", f"{q}_transition")}
    for j in range(nslews):
        rows = {k: [] for k in out}
        for k in range(nloads):
            for qd in qdirs:
                tag = f"{qd[0]}{k}_s{j}"
                for m in ("d", "t", "v"):
                    if m + tag not in meas:
                        raise RunError(f"{deck}: measure {m}{tag} missing")
                want = vdd if qd == "rise" else 0.0
                if abs(meas["v" + tag] - want) > 0.05 * vdd:
                    raise RunError(f"{deck}: output of load #{k} did not settle after the {qd} at slew #{j} "
                                   f"({meas['v' + tag]:.3f} V, wanted {want:.2f} V)")
                rows[f"cell_{qd}"].append(meas["d" + tag] * 1e9)
                rows[f"{qd}_transition"].append(meas["t" + tag] * 1e9 / th.derate)
        for name in out:
            out[name].append(rows[name])
    return out


def search_values(meas: dict, probes: list[tuple[str, str, float]], degrade: float, deck: str,
                  lenient: bool = False, tol_ps: float = 1.0) -> list[dict]:
    """probes: (name, mode 'delay' | 'pass' | 'stay', x_fail ns) per probe in deck order ('pass': a
    delay probe without the final-value check). Per probe: x (the
    passing end of the final bracket, ns), x_fail, bracket_ps, d_ref / d_final (ns; 1.0 = "held" for a
    stay probe) and pushout (d_final / d_ref - 1, delay probes). lenient: a probe whose violating end
    passes is {"name", "again": True} (ttw.char.seq runs it once more on a longer timeline) instead of an
    error. A search that reports the pass margin at its generous end (smp_i, V) must pass there, and one
    that reports its final bracket (sw_i, ps) must have closed it to tol_ps; its transient count (sn_i) is
    kept as "transients"."""
    out = []
    for i, (name, mode, x_fail) in enumerate(probes):
        keys = [f"sref_{i}", f"sfail_{i}", f"sx_{i}", f"sxf_{i}", f"sdf_{i}"]
        miss = [k for k in keys if k not in meas]
        if miss:
            raise RunError(f"{deck}: probe {i} ({name}): results {', '.join(miss)} not reported")
        r = {"name": name, "d_ref": meas[f"sref_{i}"] * 1e9, "x": meas[f"sx_{i}"],
             "x_fail": meas[f"sxf_{i}"], "d_final": meas[f"sdf_{i}"] * 1e9}
        if meas[f"sfail_{i}"] != 0 and name.startswith("mpw_") and x_fail == 0:
            # a pulse width probe whose zero-width pulse (a triangle to 50 % VDD over the whole ramp) already
            # passes: the width needed is below any pulse this slew can make; raw 0, written as the full
            # ramp (the floor every min_pulse_width table carries). Seen: sky130 dfxtp_1 CLK high at
            # 1.5 ns at ff_n40C_1v95
            out.append({**r, "x": 0.0, "x_fail": 0.0, "bracket_ps": 0.0, "pushout": float("nan"),
                        "note": "the zero-width pulse passes"})
            continue
        if f"smp_{i}" in meas and not meas[f"smp_{i}"] > 0:
            # the search reads the pass margin at the generous end too (smp_i, V): failing there, the bracket
            # has no passing end (never seen: 26 598 probes of sky130 tt and five sg13g2 PVTs, all > 1 mV)
            raise RunError(f"{deck}: probe {i} ({name}): the generous end fails (pass margin "
                           f"{meas[f'smp_{i}']:.3g} V): no bracket")
        if meas[f"sfail_{i}"] != 0 and lenient:
            out.append({"name": name, "again": True})
            continue
        if meas[f"sfail_{i}"] != 0:
            raise RunError(f"{deck}: probe {i} ({name}): the violating end x = {x_fail:g} ns passes: no bracket")
        if mode == "stay":
            if r["d_ref"] != 1.0 or r["d_final"] != 1.0:
                raise RunError(f"{deck}: probe {i} ({name}): Q moved at the generous end or at the answer")
            r["pushout"] = float("nan")
        else:
            if not r["d_ref"] > 0:
                raise RunError(f"{deck}: probe {i} ({name}): reference delay {r['d_ref']:.4g} ns is not positive")
            r["pushout"] = r["d_final"] / r["d_ref"] - 1
            if r["pushout"] > degrade + 1e-3:
                raise RunError(f"{deck}: probe {i} ({name}): the answer pushes the delay out by "
                               f"{100 * r['pushout']:.1f} % > {100 * degrade:g} %")
        r["bracket_ps"] = abs(r["x"] - r["x_fail"]) * 1e3
        if f"sw_{i}" in meas:     # the search's own final bracket, at full precision (ps)
            r["bracket_ps"] = meas[f"sw_{i}"]
            if r["bracket_ps"] > tol_ps:
                raise RunError(f"{deck}: probe {i} ({name}): the search stopped with a bracket of "
                               f"{r['bracket_ps']:.3g} ps > {tol_ps:g} ps")
        if f"sn_{i}" in meas:
            r["transients"] = int(meas[f"sn_{i}"])
        out.append(r)
    return out
