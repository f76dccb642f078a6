"""The closed loop's presets at a corner, told by the corner's conditions (process, temperature,
supply), never by its name.

A bench is told the corner's conditions by signoff (SIGNOFF_PROCESS, SIGNOFF_TEMP, SIGNOFF_VDD);
from_env() reads them and preset() returns the preset for them:

  band, trim   B1:B0 and TRIM2:0: the band and trim that the logic's search locks for a 200 MHz
               reference at the corner (the loop bench's start; the jitter bench's and the power
               bench's band and trim)
  vinit        V, the loop bench's VCTRL start (.ic), a few tens of mV below its lock point, so the
               loop starts with a large phase error that it must settle (benches/loop.sp's header)
  ncyc         the loop bench's reference cycles: the edge from which the phase error settled in a
               longer run from the same start (settled), plus 4 as margin, plus the 20 judged
               cycles and the one after the last tracked edge: ncyc = settled + 4 + 20 + 1
  vlock        V, the loop's lock point at 200 MHz (vctrl_lock_v of the longer run): the jitter
               bench's search start, and the power bench's VCTRL start
  slope        s/V, dD/dVCTRL of the line at the lock point: the jitter bench's first secant slope
  starts       {reference MHz: (VCTRL, slope)}: the jitter bench's search start at another
               reference, where one was typed in; search_start() gives the 200 MHz one otherwise
  settled      the edge from which the longer run's phase error stayed within 0.2 ps of the mean
               of its last 20 (None where no run measured it)
  chosen       the runs that chose the values (the same words as the comment beside each preset)
  provisional  True where no run chose the values yet

Every value is typed in, with the run that chose it beside it. A condition with no preset is an
error that says so (PresetError): a bench never falls back on another corner's preset.
"""
from __future__ import annotations

import dataclasses
import math
import os

TEMP_TOL = 0.5      # C: a condition matches a preset within this
VDD_TOL = 1e-3      # V
REF_MHZ = 200       # the reference of band, trim, vinit, ncyc, vlock and slope
JUDGED = 20         # the loop bench's judged cycles (benches/loop_post.py)
MARGIN = 4          # cycles kept after the settling edge


class PresetError(ValueError):
    """A condition that has no preset, or a preset that can't be read."""


@dataclasses.dataclass(frozen=True)
class Preset:
    process: str
    temp: float
    vdd: float
    band: int
    trim: int
    vinit: float
    ncyc: int
    vlock: float
    slope: float
    chosen: str
    provisional: bool = False
    settled: int | None = None
    starts: tuple[tuple[int, float, float], ...] = ()

    def conditions(self) -> str:
        return f"{self.process}, {self.temp:g} C, {self.vdd:g} V"


# ---- typed-in presets -------------------------------------------------------------------------
# tt, ss_hot and ff_cold: the band and trim that the logic's search locks for 200 MHz on the drawn
# line, from the agreement bench's run of the RTL against the model with the drawn line's measured
# blocks (`signoff sim signoff/odtap.toml agreement --corner C` at 8e6176a): band 01 (trim 3) at
# tt, 00 (7) at ss_hot, 11 (0) at ff_cold. vinit 0.031, 0.042 and 0.028 V below the loop bench's
# lock points vlock (vctrl_lock_v 0.8158, 0.7772, 0.8584 V), and the settling edges 54, 80, 41,
# in the settling runs `signoff sim signoff/odtap.toml loop --corner C` on the deck of 0a4e5fc with
# 100 / 120 / 80 cycles (schematic blocks, the line extracted from its layout); their
# init_error_ps read 179.7, 178.0 and 186.5 ps. slope: the line bench's gain at the lock point
# (odtap_vcdl's header). These are the values that benches/loop.sp held as brace expressions on
# the supply until the loop bench told corners by their conditions.
PRESETS = (
    # tt: band, trim from the agreement run at 8e6176a; vinit, vlock, settled from the settling
    # run at tt on 0a4e5fc (100 cycles); the 150 MHz start a guess from the line bench's band 01
    # tuning, moved as the extracted line's 200 MHz point is (the jitter bench's table before)
    Preset("tt", 27, 1.8, band=1, trim=3, vinit=0.785, ncyc=79, vlock=0.8158, slope=-5.9e-9,
           settled=54, starts=((150, 0.66, -8.0e-9),),
           chosen="band and trim: `signoff sim signoff/odtap.toml agreement --corner tt` at 8e6176a; "
                  "vinit, vlock, ncyc: `signoff sim signoff/odtap.toml loop --corner tt` on the deck of "
                  "0a4e5fc with 100 cycles"),
    # ss_hot: band, trim from the agreement run at 8e6176a; vinit, vlock, settled from the
    # settling run at ss_hot on 0a4e5fc (120 cycles)
    Preset("ss", 125, 1.71, band=0, trim=7, vinit=0.735, ncyc=105, vlock=0.7772, slope=-4.0e-9,
           settled=80,
           chosen="band and trim: `signoff sim signoff/odtap.toml agreement --corner ss_hot` at 8e6176a; "
                  "vinit, vlock, ncyc: `signoff sim signoff/odtap.toml loop --corner ss_hot` on the deck "
                  "of 0a4e5fc with 120 cycles"),
    # ff_cold: band, trim from the agreement run at 8e6176a; vinit, vlock, settled from the
    # settling run at ff_cold on 0a4e5fc (80 cycles)
    Preset("ff", -40, 1.89, band=3, trim=0, vinit=0.83, ncyc=66, vlock=0.8584, slope=-6.7e-9,
           settled=41,
           chosen="band and trim: `signoff sim signoff/odtap.toml agreement --corner ff_cold` at 8e6176a; "
                  "vinit, vlock, ncyc: `signoff sim signoff/odtap.toml loop --corner ff_cold` on the deck "
                  "of 0a4e5fc with 80 cycles"),
    # ss_cold: PROVISIONAL, no run chose these yet: ss_hot's values (the same process and supply)
    Preset("ss", -40, 1.71, band=0, trim=7, vinit=0.735, ncyc=105, vlock=0.7772, slope=-4.0e-9,
           provisional=True,
           chosen="provisional: no run chose these yet; ss at 125 C's values (the same process and "
                  "supply)"),
    # ff_hot: PROVISIONAL, no run chose these yet: ff_cold's values (the same process and supply)
    Preset("ff", 125, 1.89, band=3, trim=0, vinit=0.83, ncyc=66, vlock=0.8584, slope=-6.7e-9,
           provisional=True,
           chosen="provisional: no run chose these yet; ff at -40 C's values (the same process and "
                  "supply)"),
)


def _check(p: Preset) -> None:
    if p.band not in range(4) or p.trim not in range(8):
        raise PresetError(f"the preset at {p.conditions()}: band {p.band} or trim {p.trim} out of range")
    if not (0 < p.vinit < p.vdd and 0 < p.vlock < p.vdd) or p.slope >= 0:
        raise PresetError(f"the preset at {p.conditions()}: vinit, vlock or slope out of range")
    if p.ncyc < JUDGED + 2:
        raise PresetError(f"the preset at {p.conditions()}: {p.ncyc} cycles, fewer than {JUDGED + 2}")


def preset(process: str, temp: float, vdd: float, presets: tuple[Preset, ...] = PRESETS) -> Preset:
    """The preset at these conditions; PresetError when none (or more than one) matches."""
    try:
        temp, vdd = float(temp), float(vdd)
    except (TypeError, ValueError):
        raise PresetError(f"conditions {process!r}, {temp!r} C, {vdd!r} V are not numbers") from None
    if not (math.isfinite(temp) and math.isfinite(vdd)):
        raise PresetError(f"conditions {process}, {temp} C, {vdd} V are not finite")
    found = [p for p in presets if p.process == process and abs(p.temp - temp) <= TEMP_TOL
             and abs(p.vdd - vdd) <= VDD_TOL]
    if not found:
        have = "; ".join(p.conditions() for p in presets)
        raise PresetError(f"no preset for {process}, {temp:g} C, {vdd:g} V (presets exist for {have}): "
                          "add one to odtap/presets.py, with the run that chose it")
    if len(found) > 1:
        raise PresetError(f"{len(found)} presets match {process}, {temp:g} C, {vdd:g} V")
    _check(found[0])
    return found[0]


def conditions_from_env(environ=None) -> tuple[str, float, float]:
    """(process, temperature, supply) from SIGNOFF_PROCESS, SIGNOFF_TEMP and SIGNOFF_VDD."""
    environ = os.environ if environ is None else environ
    names = ("SIGNOFF_PROCESS", "SIGNOFF_TEMP", "SIGNOFF_VDD")
    missing = [n for n in names if not environ.get(n)]
    if missing:
        raise PresetError(f"not set: {', '.join(missing)} (run through signoff)")
    try:
        return environ["SIGNOFF_PROCESS"], float(environ["SIGNOFF_TEMP"]), float(environ["SIGNOFF_VDD"])
    except ValueError:
        raise PresetError(f"SIGNOFF_TEMP = {environ['SIGNOFF_TEMP']!r} or SIGNOFF_VDD = "
                          f"{environ['SIGNOFF_VDD']!r} is not a number") from None


def from_env(environ=None) -> Preset:
    """The preset at the conditions that signoff sets for this run."""
    return preset(*conditions_from_env(environ))


def search_start(p: Preset, mhz: float) -> tuple[float, float]:
    """The jitter bench's search start (VCTRL, dD/dVCTRL) at a reference of `mhz`: the one typed
    in for that reference, or the 200 MHz one (vlock, slope)."""
    for f, v, g in p.starts:
        if abs(f - mhz) < 0.5:
            return v, g
    return p.vlock, p.slope


def settled_cycles(settled: int) -> int:
    """The cycle count that judges only settled cycles: the last JUDGED tracked edges (k = 0 ..
    ncyc - 2) start MARGIN edges after the settling edge."""
    return settled + MARGIN + JUDGED + 1
