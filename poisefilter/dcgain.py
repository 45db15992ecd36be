"""fuse_section's DC gain from its small-signal terms, one 'name = value' line a term.

At DC, per volt of VIN, with u = V1 - VOUT and dG = o2_G1 - o2_G2:

    KCL at V1:    gm1 (VIN - V1) - gout1 V1 + fuse dG + copy drain_pos V(o1_PM) - drain_neg V1 = 0
    KCL at VOUT:  gm2 u - gout2 VOUT = 0
    OTA2's gates: dG = split_v1 V1 + split_vout VOUT,    V(o1_PM) = pm_swing V1

so that VOUT/VIN = 1 / ((1 + e1 + d)(1 + e2) - f (split_v1 (1 + e2) + split_vout)), where e = gout/gm of each OTA,
f = fuse/gm1 and d = (drain_neg - copy drain_pos pm_swing)/gm1, and V1/VIN = (1 + e2) VOUT/VIN. The fuse term holds
the gates' part of the arm currents alone; each arm's drain part is in d, where it loads V1 like OTA1's own output
conductance.
"""

import math
from pathlib import Path

TERMS = {
    "gm1_s": "OTA1's g_m",
    "gout1_s": "OTA1's output conductance, with every other load on V1 but the fuse arms",
    "gm2_s": "OTA2's g_m",
    "gout2_s": "OTA2's output conductance, with every other load on VOUT",
    "split_v1": "o2_G1 - o2_G2 per volt of V1, VOUT held",
    "split_vout": "o2_G1 - o2_G2 per volt of VOUT, V1 held",
    "fuse_s": "current into V1 per volt of o2_G1 - o2_G2 through the arms' gates, at DC",
    "fuse_1k_s": "the same through the mirror as V1 sees it, resistive part at 1 kHz",
    "copy": "OTA1's mirror MP2 over a current drawn from o1_PM",
    "drain_pos_s": "positive arm's drain conductance on o1_PM",
    "pm_swing": "o1_PM per volt of V1 in the section at 1 Hz",
    "drain_neg_s": "negative arm's drain conductance on V1",
    "bench_v1_gain_db": "V1/VIN that the section bench printed at 1 Hz",
    "bench_dc_gain_db": "VOUT/VIN that the section bench printed at 1 Hz",
}
DRAINS = ("drain_pos_s", "drain_neg_s")
DB_PER_NEPER = 20 / math.log(10)


class TermsError(ValueError):
    pass


def read_terms(path):
    path = Path(path)
    if not path.is_file():
        raise TermsError(f"{path}: no such file")
    terms = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        name, separator, value = (part.strip() for part in text.partition("="))
        if not separator or not name or not value:
            raise TermsError(f"{path}:{number}: not a 'name = value' line: {text!r}")
        if name not in TERMS:
            raise TermsError(f"{path}:{number}: unknown term {name!r}")
        if name in terms:
            raise TermsError(f"{path}:{number}: {name} is given a second time")
        try:
            terms[name] = float(value)
        except ValueError:
            raise TermsError(f"{path}:{number}: not a number for {name}: {value!r}") from None
        if not math.isfinite(terms[name]):
            raise TermsError(f"{path}:{number}: {name} is not finite: {value!r}")
    missing = [name for name in TERMS if name not in terms]
    if missing:
        raise TermsError(f"{path}: no {', '.join(missing)}")
    return terms


def write_terms(path, terms, heading):
    lines = [f"# {heading}"] + [f"{name} = {terms[name]:.9e}" for name in TERMS]
    Path(path).write_text("\n".join(lines) + "\n")


def ratios(terms):
    """e1, e2, the fuse over gm1 and the drain load over gm1."""
    for name in ("gm1_s", "gm2_s"):
        if terms[name] <= 0:
            raise TermsError(f"{name} is {terms[name]:g}, not positive")
    e1 = terms["gout1_s"] / terms["gm1_s"]
    e2 = terms["gout2_s"] / terms["gm2_s"]
    fuse = terms["fuse_s"] / terms["gm1_s"]
    return e1, e2, fuse, sum(drain_terms(terms).values())


def drain_terms(terms):
    """The load that each arm's drain puts on V1, per volt of V1, as a fraction of gm1. The positive arm's reaches
    V1 through OTA1's mirror."""
    return {"positive": -terms["copy"] * terms["drain_pos_s"] * terms["pm_swing"] / terms["gm1_s"],
            "negative": terms["drain_neg_s"] / terms["gm1_s"]}


def denominator(terms):
    e1, e2, fuse, drain = ratios(terms)
    value = (1 + e1 + drain) * (1 + e2) - fuse * (terms["split_v1"] * (1 + e2) + terms["split_vout"])
    if value <= 0:
        raise TermsError(f"the terms give no stable follower at DC: the denominator is {value:g}")
    return value


def gains_db(terms):
    """(V1/VIN, VOUT/VIN) at DC in dB."""
    vout = 1 / denominator(terms)
    e2 = ratios(terms)[1]
    return DB_PER_NEPER * math.log((1 + e2) * vout), DB_PER_NEPER * math.log(vout)


def without_drains(terms):
    return dict(terms, **{name: 0.0 for name in DRAINS})


def larger_drain(terms):
    """The arm whose drain term loads V1 more, 'positive' or 'negative', or 'neither' when they are equal."""
    positive, negative = (abs(value) for value in drain_terms(terms).values())
    if positive == negative:
        return "neither"
    return "positive" if positive > negative else "negative"


def fuse_g(terms):
    """The fuse's g through its gates per G1 (V1 - VOUT): at DC, and its resistive part at 1 kHz."""
    differential = (terms["split_v1"] - terms["split_vout"]) / 2
    return tuple(terms[name] * differential / terms["gm1_s"] for name in ("fuse_s", "fuse_1k_s"))


def sensitivity_db(terms):
    """d(VOUT/VIN in dB)/d e1 and d/d e2, the other terms held."""
    e1, e2, fuse, drain = ratios(terms)
    value = denominator(terms)
    return (-DB_PER_NEPER * (1 + e2) / value,
            -DB_PER_NEPER * (1 + e1 + drain - fuse * terms["split_v1"]) / value)
