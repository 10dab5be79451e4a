# ============================================================================
# design.py : class-E sizing equations for the switch and load
# ============================================================================

import argparse
import math
import sys

F0       = 2.4e9
LOAD_OHM = 50.0
K        = 0.8

# Raab, Idealized Operation of the Class E Tuned Power Amplifier
RAAB_SHUNT     = 0.1836
RAAB_REACTANCE = 1.1525
RAAB_POWER     = 0.5768
RAAB_PEAK      = 3.562

# Acar, Annema and Nauta, Analytical Design Equations for Class-E Power
# Amplifiers with Finite DC-Feed Inductance and Switch On-Resistance, q = 1.412
ACAR_POWER = 1.365
ACAR_SHUNT = 0.685
ACAR_FEED  = 0.732

# Zero-voltage switching on the extracted core needed an inductive branch and
# more shunt capacitance than the design set. Both figures are empirical, from
# trial runs of the whole IP with the core extracted, and come from no paper.
ZVS_REACTANCE = 0.55
ZVS_SHUNT     = 0.88

# switch, nfet_g5v0d10v5 at L 0.5 um
FINGER_UM       = 10.0
FINGER_F        = 5.6e-15
RON_OHM_UM      = 4000.0

# inter-winding capacitance at the drain, per winding, scaled by sqrt(L1)
WINDING_F       = 20e-15
WINDING_AT_H    = 3.61e-9

# MIM plates, square, from the kit's generator
MIM_AREA_F_UM2  = 2.00e-15
MIM_EDGE_F_UM   = 0.19e-15
MIM_MAX_UM      = 30.0

# winding Q at f0
QUALITY = {"l1": 13, "l2": 10, "tank": 13, "trap": 13, "match": 13}

DEFAULTS = {
    "fingers":   60,
    "n":         1.18,
    "k":         K,
    "tank_nh":   2.77,
    "cs_pf":     3.2,
    "trap_ghz":  5.1,
    "cm_um":     1.0,
    "reactance": ZVS_REACTANCE,
    "shunt":     ZVS_SHUNT,
    "windings":  True,
    "f0":        F0,
}


class DesignError(Exception):
    pass


def positive(name, value):
    if value is None:
        raise DesignError(f"{name} is missing")
    if not math.isfinite(value) or value <= 0:
        raise DesignError(f"{name} must be positive, not {value}")
    return value


# ----------------------------------------------------------------------------
# Design sets
# ----------------------------------------------------------------------------

def acar(R, vdd, f0=F0):
    """Finite DC feed at q = 1.412 with zero series reactance."""
    w = 2 * math.pi * f0
    return {"c_sh": ACAR_SHUNT / (w * R), "l1": ACAR_FEED * R / w, "p_dc": ACAR_POWER * vdd ** 2 / R}


def acar_q():
    return 1 / math.sqrt(ACAR_FEED * ACAR_SHUNT)


def raab(R, vdd, f0=F0):
    """RF choke and infinite Q."""
    w = 2 * math.pi * f0
    return {"c_sh": RAAB_SHUNT / (w * R), "x": RAAB_REACTANCE * R, "p": RAAB_POWER * vdd ** 2 / R,
            "peak": RAAB_PEAK * vdd}


def feed_inductance(R, f0=F0):
    return ACAR_FEED * R / (2 * math.pi * f0)


def shunt_capacitance(R, f0=F0, shunt=ZVS_SHUNT):
    return shunt / (2 * math.pi * f0 * R)


# ----------------------------------------------------------------------------
# Switch and shunt fill
# ----------------------------------------------------------------------------

def on_resistance(fingers):
    """A rough figure: R_on W runs from 3.4 to 4.7 kohm um at a 1.8 V gate."""
    return RON_OHM_UM / (fingers * FINGER_UM)


def winding_capacitance(l1):
    return 2 * WINDING_F * math.sqrt(l1 / WINDING_AT_H)


def fill_capacitance(c_sh, fingers, l1):
    switch = fingers * FINGER_F
    winding = winding_capacitance(l1)
    fill = c_sh - switch - winding
    if fill < 0:
        raise DesignError(f"{fingers} fingers ({switch * 1e15:.0f} fF) and the windings ({winding * 1e15:.0f} fF) "
                          f"exceed the {c_sh * 1e15:.0f} fF of C_sh")
    return fill


# ----------------------------------------------------------------------------
# Coupled pair
# ----------------------------------------------------------------------------

def turns_ratio(l1, l2, k=K):
    return 1 + k * math.sqrt(l2 / l1)


def series_winding(l1, n, k=K):
    return l1 * ((n - 1) / k) ** 2


def pair(l1, l2, frequency, k=K, r1=0.0, r2=0.0):
    """Impedance matrix of the pair with vddpa at AC ground, ports at the
    drain and at ser. r1 is in series with L1 and r2 with L2."""
    w = 2 * math.pi * frequency
    m = k * math.sqrt(l1 * l2)
    return (1j * w * l1 + r1,
            1j * w * (l1 + m) + r1,
            1j * w * (l1 + l2 + 2 * m) + r1 + r2)


def pair_split(z11, z12, z22):
    """Shunt arm at the drain, turns ratio and series leakage on the ser side.
    Without resistance these are jw L1, n = 1 + M/L1 and jw L2 (1 - k^2); with
    it the ratio is complex, which keeps the split exact."""
    return z11, z12 / z11, z22 - z12 ** 2 / z11


# ----------------------------------------------------------------------------
# Tank, series branch and L-section
# ----------------------------------------------------------------------------

def tank_capacitance(l_tk, f0=F0):
    return 1 / ((2 * 2 * math.pi * f0) ** 2 * l_tk)


def tank_reactance(l_tk, f0=F0):
    return 2 * math.pi * f0 * l_tk / (1 - 1 / 4)


def tank_impedance(l_tk, c_tk, frequency, r_tk=0.0):
    w = 2 * math.pi * frequency
    return 1 / (1 / (1j * w * l_tk + r_tk) + 1j * w * c_tk)


def mid_impedance(branch, ratio, leakage, tank, c_s, f0=F0):
    """What the L-section must present at mid so that the drain sees branch."""
    return ratio ** 2 * branch - leakage - tank - 1 / (1j * 2 * math.pi * f0 * c_s)


def l_section(z_mid, load=LOAD_OHM):
    """Series reactance toward the load and shunt susceptance at mid, so that
    jB + 1/(load + jX) = 1/Z_mid."""
    y = 1 / z_mid
    if y.real > 1 / load:
        raise DesignError(f"G = {y.real * 1e3:.2f} mS is above 1/{load:g} ohm, so no L-section reaches "
                          f"Z_mid = {z_mid:.1f} ohm")
    x = math.sqrt(load / y.real - load ** 2)
    b = y.imag + x / (load ** 2 + x ** 2)
    if b <= 0:
        raise DesignError(f"Z_mid = {z_mid:.1f} ohm needs a shunt inductance at mid, which the trap cannot give")
    return x, b


def trap(c_eff, f0=F0, f_t=5.1e9):
    """Series Lt and Ct, resonant at f_t, that look like c_eff at f0."""
    if f_t <= f0:
        raise DesignError(f"the trap at {f_t / 1e9:g} GHz must resonate above f0 to be capacitive there")
    if c_eff <= 0:
        raise DesignError(f"the match MIM alone exceeds the shunt capacitance of {c_eff * 1e15:.0f} fF left for the trap")
    c_t = c_eff * (1 - (f0 / f_t) ** 2)
    return 1 / ((2 * math.pi * f_t) ** 2 * c_t), c_t


# ----------------------------------------------------------------------------
# MIM plates
# ----------------------------------------------------------------------------

def mim_capacitance(side, units=1):
    return units * (MIM_AREA_F_UM2 * side ** 2 + 4 * MIM_EDGE_F_UM * side)


def mim_side(capacitance):
    """Side of square plates, in um, and their count; a plate wider than
    MIM_MAX_UM is split into equal plates in parallel."""
    positive("MIM capacitance", capacitance)
    units = max(1, math.ceil(capacitance / mim_capacitance(MIM_MAX_UM) - 1e-9))
    each = capacitance / units
    a, b = MIM_AREA_F_UM2, 4 * MIM_EDGE_F_UM
    return (-b + math.sqrt(b ** 2 + 4 * a * each)) / (2 * a), units


# ----------------------------------------------------------------------------
# Drain readings
# ----------------------------------------------------------------------------

def drain_impedance(frequency, c_sh, l1, branch=None, r_l1=0.0):
    """The drain as an AC bench reads it; branch None is an open branch."""
    w = 2 * math.pi * frequency
    y = 1j * w * c_sh + 1 / (1j * w * l1 + r_l1)
    return 1 / (y if branch is None else y + 1 / branch)


def branch_from_drain(z_drain, frequency, c_sh, l1, r_l1=0.0):
    w = 2 * math.pi * frequency
    return 1 / (1 / z_drain - 1j * w * c_sh - 1 / (1j * w * l1 + r_l1))


def network_drain(sized, frequency):
    """Drain of the sized network, windings with their resistance."""
    w = 2 * math.pi * frequency
    trap_arm = sized["r_t"] + 1j * w * sized["l_t"] + 1 / (1j * w * sized["c_t"])
    match_arm = LOAD_OHM + sized["r_m"] + 1j * w * sized["l_m"]
    z_mid = 1 / (1j * w * sized["c_m"] + 1 / trap_arm + 1 / match_arm)
    z_ser = (tank_impedance(sized["l_tk"], sized["c_tk"], frequency, sized["r_tk"])
             + 1 / (1j * w * sized["c_s"]) + z_mid)
    z11, z12, z22 = pair(sized["l1"], sized["l2"], frequency, sized["k"], sized["r_l1"], sized["r_l2"])
    z_pair = z11 - z12 ** 2 / (z22 + z_ser)
    return 1 / (1j * w * sized["c_sh"] + 1 / z_pair)


# ----------------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------------

def design(ohms, vdd, **options):
    """Every element of the switch and load network for a branch of R + jX at
    the drain, in SI units, with the figures that go with it."""
    unknown = set(options) - set(DEFAULTS)
    if unknown:
        raise DesignError(f"unknown options: {', '.join(sorted(unknown))}")
    given = dict(DEFAULTS, **options)
    R, vdd, f0, k = positive("R", ohms), positive("VDD", vdd), positive("f0", given["f0"]), given["k"]
    fingers = given["fingers"]
    if fingers is None or int(fingers) != fingers or fingers < 1:
        raise DesignError(f"fingers must be a whole number above zero, not {fingers}")
    n = positive("n", given["n"])
    if n <= 1:
        raise DesignError(f"n must be above 1, not {n}")
    if not 0 < k < 1:
        raise DesignError(f"k must lie between 0 and 1, not {k}")
    w = 2 * math.pi * f0

    def loss(inductance, name):
        return w * inductance / QUALITY[name]

    # switch and shunt capacitance
    X = given["reactance"] * R
    c_sh = shunt_capacitance(R, f0, given["shunt"])
    l1 = feed_inductance(R, f0)
    fill = fill_capacitance(c_sh, int(fingers), l1)

    # pair, tank and series capacitor
    l2 = series_winding(l1, n, k)
    l_tk = positive("tank inductance", given["tank_nh"]) * 1e-9
    c_tk = tank_capacitance(l_tk, f0)
    c_s = positive("Cs", given["cs_pf"]) * 1e-12
    r_l1, r_l2, r_tk = loss(l1, "l1"), loss(l2, "l2"), loss(l_tk, "tank")
    lossy = 1.0 if given["windings"] else 0.0
    _, ratio, leakage = pair_split(*pair(l1, l2, f0, k, lossy * r_l1, lossy * r_l2))
    tank = tank_impedance(l_tk, c_tk, f0, lossy * r_tk)
    z_mid = mid_impedance(complex(R, X), ratio, leakage, tank, c_s, f0)

    # L-section and trap
    # The match and trap resistances follow Lm and Lt, so the L-section is
    # solved again until they settle.
    f_t = positive("trap frequency", given["trap_ghz"]) * 1e9
    c_m = mim_capacitance(positive("match MIM side", given["cm_um"]))
    trap_conductance, r_m, r_t = 0.0, 0.0, 0.0
    for _ in range(20 if given["windings"] else 1):
        x_lm, b = l_section(1 / (1 / z_mid - trap_conductance), LOAD_OHM + r_m)
        l_t, c_t = trap(b / w - c_m, f0, f_t)
        r_m, r_t = lossy * loss(x_lm / w, "match"), lossy * loss(l_t, "trap")
        trap_conductance = (1 / (r_t + 1j * (w * l_t - 1 / (w * c_t)))).real

    return {"R": R, "X": X, "vdd": vdd, "f0": f0, "k": k, "n": n, "fingers": int(fingers),
            "c_sh": c_sh, "fill": fill, "winding": winding_capacitance(l1), "r_on": on_resistance(fingers),
            "l1": l1, "l2": l2, "l_tk": l_tk, "c_tk": c_tk, "c_s": c_s, "z_mid": z_mid,
            "l_m": x_lm / w, "b": b, "c_m": c_m, "l_t": l_t, "c_t": c_t, "f_t": f_t,
            "r_l1": r_l1, "r_l2": r_l2, "r_tk": r_tk, "r_m": loss(x_lm / w, "match"), "r_t": loss(l_t, "trap"),
            "p_dc": ACAR_POWER * vdd ** 2 / R, "p_raab": RAAB_POWER * vdd ** 2 / R, "windings": given["windings"]}


def knobs(sized):
    """A sized design in the knob names and units of scpa.tune."""
    return {"l1_nh":      sized["l1"] * 1e9,
            "l2_nh":      sized["l2"] * 1e9,
            "ltk_nh":     sized["l_tk"] * 1e9,
            "lt_nh":      sized["l_t"] * 1e9,
            "lm_nh":      sized["l_m"] * 1e9,
            "csh_um":     mim_side(sized["fill"])[0],
            "ctk_um":     mim_side(sized["c_tk"])[0],
            "cs_um":      mim_side(sized["c_s"])[0],
            "ct_um":      mim_side(sized["c_t"])[0],
            "cm_um":      mim_side(sized["c_m"])[0],
            "sw_fingers": sized["fingers"]}


def start_values(ohms, vdd, **options):
    return knobs(design(ohms, vdd, **options))


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def ohms_text(z):
    return f"{z.real:6.1f} {'+-'[z.imag < 0]} j{abs(z.imag):<6.1f}"


def show(sized):
    R, f0, vdd = sized["R"], sized["f0"], sized["vdd"]
    plates = {"csh_um": sized["fill"], "ctk_um": sized["c_tk"], "cs_um": sized["c_s"], "ct_um": sized["c_t"],
              "cm_um": sized["c_m"]}
    lines = [f"R = {R:g} ohm, X = {sized['X']:+.1f} ohm, VDD = {vdd:g} V, f0 = {f0 / 1e9:g} GHz", "",
             "  knob           value  unit"]
    for name, value in knobs(sized).items():
        if name in plates:
            count = mim_side(plates[name])[1]
            note = f"{plates[name] * 1e15:.1f} fF" + (f" in {count} plates" if count > 1 else "")
            lines.append(f"  {name:<11} {value:8.2f}  um    {note}")
        elif name == "sw_fingers":
            lines.append(f"  {name:<11} {value:8d}        {value * FINGER_UM:.0f} um wide")
        else:
            lines.append(f"  {name:<11} {value:8.3f}  nH")

    switch = sized["fingers"] * FINGER_F
    c_eff = sized["b"] / (2 * math.pi * f0) - sized["c_m"]
    lines += ["", "  figure         value  unit",
              f"  C_sh        {sized['c_sh'] * 1e15:8.1f}  fF    switch {switch * 1e15:.0f}, "
              f"windings {sized['winding'] * 1e15:.0f}, fill {sized['fill'] * 1e15:.0f}",
              f"  R_on        {sized['r_on']:8.2f}  ohm   R_on/R = {sized['r_on'] / R:.3f}",
              f"  n           {turns_ratio(sized['l1'], sized['l2'], sized['k']):8.3f}",
              f"  C_tk        {sized['c_tk'] * 1e12:8.3f}  pF",
              f"  C_eff       {c_eff * 1e12:8.3f}  pF    trap shunt at f0",
              f"  R_m         {sized['z_mid'].real:8.1f}  ohm   Z_mid at f0",
              f"  X_m         {sized['z_mid'].imag:8.1f}  ohm",
              f"  P_DC        {sized['p_dc'] * 1e3:8.1f}  mW    design set",
              f"  P_Raab      {sized['p_raab'] * 1e3:8.1f}  mW    RF choke, peak {RAAB_PEAK * vdd:.2f} V"]

    # readings, the design's with its branch open at the harmonics
    branch = complex(R, sized["X"])
    r_l1 = sized["r_l1"] if sized["windings"] else 0.0
    network = network_drain(sized, f0)
    rows = [("drain at f0", drain_impedance(f0, sized["c_sh"], sized["l1"], branch, r_l1), network),
            ("drain at 2f0", drain_impedance(2 * f0, sized["c_sh"], sized["l1"], None, r_l1),
             network_drain(sized, 2 * f0)),
            ("drain at 3f0", drain_impedance(3 * f0, sized["c_sh"], sized["l1"], None, r_l1),
             network_drain(sized, 3 * f0)),
            ("branch at f0", branch, branch_from_drain(network, f0, sized["c_sh"], sized["l1"], sized["r_l1"]))]
    lines += ["", "  reading (ohm)  design           network"]
    lines += [f"  {name:<13} {ideal}  {ohms_text(actual)}".rstrip()
              for name, ideal, actual in ((name, ohms_text(ideal), actual) for name, ideal, actual in rows)]
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m scpa.design")
    parser.add_argument("--ohms", type=float, required=True, help="branch resistance R at the drain")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--fingers", type=int, default=DEFAULTS["fingers"])
    parser.add_argument("--n", type=float, default=DEFAULTS["n"], help="turns ratio of the pair")
    parser.add_argument("--tank-nh", type=float, default=DEFAULTS["tank_nh"])
    parser.add_argument("--cs-pf", type=float, default=DEFAULTS["cs_pf"])
    parser.add_argument("--trap-ghz", type=float, default=DEFAULTS["trap_ghz"])
    parser.add_argument("--cm-um", type=float, default=DEFAULTS["cm_um"])
    parser.add_argument("--reactance", type=float, default=DEFAULTS["reactance"], help="X/R of the branch")
    parser.add_argument("--shunt", type=float, default=DEFAULTS["shunt"], help="w C_sh R")
    parser.add_argument("--lossless", action="store_true", help="size as if the windings had no resistance")
    options = parser.parse_args(argv)
    given = {"fingers": options.fingers, "n": options.n, "tank_nh": options.tank_nh, "cs_pf": options.cs_pf,
             "trap_ghz": options.trap_ghz, "cm_um": options.cm_um, "reactance": options.reactance,
             "shunt": options.shunt, "windings": not options.lossless}
    try:
        sized = design(options.ohms, options.vdd, **given)
    except DesignError as error:
        raise SystemExit(f"design: {error}")
    print(show(sized))

if __name__ == "__main__":
    main(sys.argv[1:])
