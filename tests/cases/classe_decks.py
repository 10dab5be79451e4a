# ============================================================================
# classe_decks.py : ideal class-E benches for the model's tests
# ============================================================================

import math

F0 = 2.4e9
OMEGA = 2 * math.pi * F0
LOAD_OHM = 50.0
VDD = 1.0


def deck(feed_h, series_h, series_f, coupling=0.0, series_reversed=False, extra="", pair=True):
    """A bench in the form of the pa bench: the switch in scpa_core, the feed
    and series inductors as one pair in scpa_load, the load at rfout."""
    series = "x2    drain" if series_reversed else "drain x2   "
    return f"""* ideal class-E bench, written by tests/cases/classe_decks.py
vddpa  vddpa_src 0  {{vdd}}
xpa    rfout vddpa_src scpa_top
rload  rfout 0  {LOAD_OHM:g}

.subckt scpa_top rfout vddpa
xcore  gate drain 0 scpa_core
xload  vddpa drain rfout scpa_load
.ends scpa_top

.subckt scpa_core gate drain vss
xsw    drain gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
.ends scpa_core

.subckt scpa_load vddpa drain rfout
l1     vddpa drain {feed_h:.9g}
l2     {series} {series_h:.9g}
c2     x2    rfout {series_f:.9g}
{"k12    l1    l2    " + format(coupling, "g") if pair else ""}
{extra}
.ends scpa_load

.control
tran 1p 10n
.endc
.end
"""


def resonator(quality):
    """Series inductance and capacitance resonant at f0 with this loaded Q."""
    inductance = quality * LOAD_OHM / OMEGA
    return inductance, 1 / (OMEGA ** 2 * inductance)


def grounded_deck(feed_h, series_h, series_f, coupling, lead_h, lead_ohm, supply_h, extra=""):
    """A bench in the form of the pa bench behind its package: the core
    metered by 0 V sources at its drain and vss, its vss on a ground lead,
    and a MOS decoupling bank from vdd, which sits behind its own lead, to vss."""
    return f"""* grounded class-E bench, written by tests/cases/classe_decks.py
vddpa  vddpa_src 0  {{vdd}}
vdd    vdd_src   0  {{vdd}}
vpd    pd        0  0
xpa    rfout vddpa_src vdd_src vss scpa_top
xgnd   vss ground
rload  rfout 0  {LOAD_OHM:g}

.subckt ground vss
lvss   vss   xvss  {lead_h:.9g}
rvss   xvss  0     {lead_ohm:.9g}
.ends ground

.subckt scpa_top rfout vddpa vdd_src vss
lvdd   vdd_src vdd {supply_h:.9g}
xcore  gate core_drain vdd core_vss scpa_core
xload  vddpa drain rfout scpa_load
vdrain drain core_drain 0
vcvss  vss   core_vss   0
.ends scpa_top

.subckt scpa_core gate drain vdd vss
xsw    drain gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
xlsn   gate  vdd  vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
xdec   vss   vdd  vss vss sky130_fd_pr__nfet_01v8 w=25 l=16
{extra}
.ends scpa_core

.subckt scpa_load vddpa drain rfout
l1     vddpa drain {feed_h:.9g}
l2     drain x2    {series_h:.9g}
c2     x2    rfout {series_f:.9g}
k12    l1    l2    {coupling:g}
.ends scpa_load

.control
tran 1p 10n
.endc
.end
"""
