"""The closed loop's presets at a corner, told by the corner's conditions (process, temperature,
supply), never by its name.

A bench is told the corner's conditions by signoff (SIGNOFF_PROCESS, SIGNOFF_TEMP, SIGNOFF_VDD);
from_env() reads them and preset() returns the preset for them:

  band, trim   B1:B0 and TRIM2:0: the band and trim that the logic's search locks for a 200 MHz
               reference at the corner (the loop bench's start; the jitter bench's and the power
               bench's band and trim)
  vinit        V, the loop bench's VCTRL start (.ic), a few tens of mV below its lock point, so the
               loop starts with a large phase error that it must settle (benches/loop.sp's header)
  ncyc         the loop bench's reference cycles before its reference step: the edge from which
               the phase error settled in a longer run from the same start (settled), plus 4 as
               margin, plus the 20 judged cycles and the one after the last tracked edge: ncyc =
               settled + 4 + 20 + 1; the step comes at reference cycle ncyc
  post         the loop bench's cycles from the step's on (the run is ncyc + post cycles, and the
               response is followed over post - 1 cycles after the step's own): 3.5 time
               constants of the model's response there and a tenth more, from the model's loop
               gain at the corner's 200 MHz lock point on the blocks named above the presets
               (odtap.agreement checks at least 3 on the run's own blocks)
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
    post: int
    chosen: str
    provisional: bool = False
    settled: int | None = None
    starts: tuple[tuple[int, float, float], ...] = ()

    def conditions(self) -> str:
        return f"{self.process}, {self.temp:g} C, {self.vdd:g} V"


# ---- typed-in presets -------------------------------------------------------------------------
# The band and trim are those that the logic's search locks for 200 MHz at the corner (the model
# bench's search_band_200 and the RTL's trim table, `signoff sim signoff/odtap.toml model --corner
# C` at 9e86501: band 10 at tt, 01 at ss_hot, 11 at ff_cold and ff_hot, 00 at ss_cold). vinit lies
# 30 to 65 mV under the loop's lock point vlock, so that the second P8 edge starts at least 3 % of
# the period late (init_error_ps); vlock and the settling edge come from a longer run of the loop
# bench from that start (`signoff sim signoff/odtap.toml loop --corner C --at band=B --at
# trimcode=K --at vinit=V --at ncyc=N` at 9e86501, ss_hot's at 3e78275 with the same circuits,
# N = 100 to 150; the phase error stays within
# 0.2 ps of the mean of its last 20 from the settling edge on); slope: the line's dD/dVCTRL at vlock
# on the model bench's line table of the same commit. post: 3.5 of the model's time constants
# -1 / ln(1 - g) at the preset's band, trim and 200 MHz lock point on the model bench's blocks of
# 3e78275 (tests/cases/blocks_<corner>.json: 8.58 / 12.29 / 7.36 / 9.43 / 7.13 cycles at tt /
# ss_hot / ff_cold / ss_cold / ff_hot, so 31 / 44 / 26 / 34 / 25 cycles), plus a tenth for the
# blocks' drift since, rounded up.
PRESETS = (
    # tt: band 10, trim 1; from 0.94 V (init_error_ps 165.6) the 120-cycle run settled from edge 61
    # and locked at 0.9760 V; the 150 MHz start: band 10's lock point on the model bench's line
    # table at tt (0.749 V, dD/dV -11.4 ns/V)
    Preset("tt", 27, 1.8, band=2, trim=1, vinit=0.94, ncyc=86, vlock=0.9760, slope=-4.72e-9, post=34,
           settled=61, starts=((150, 0.749, -11.4e-9),),
           chosen="`signoff sim signoff/odtap.toml loop --corner tt --at band=2 --at trimcode=1 --at "
                  "vinit=0.94 --at ncyc=120` at 9e86501; band and trim: the model bench at tt at 9e86501"),
    # ss_hot: band 01, trim 3; from 0.99 V (init_error_ps 192.4) the 115-cycle run settled from
    # edge 70 and locked at 1.0550 V
    Preset("ss", 125, 1.71, band=1, trim=3, vinit=0.99, ncyc=95, vlock=1.0550, slope=-2.77e-9, post=48,
           settled=70,
           chosen="`signoff sim signoff/odtap.toml loop --corner ss_hot --at band=1 --at trimcode=3 "
                  "--at vinit=0.99 --at ncyc=115` at 3e78275 (the circuits of 9e86501); band and trim: "
                  "the model bench at ss_hot at 9e86501"),
    # ff_cold: band 11, trim 0; from 0.835 V (init_error_ps 222.4) the 100-cycle run settled from
    # edge 38 and locked at 0.8673 V
    Preset("ff", -40, 1.89, band=3, trim=0, vinit=0.835, ncyc=63, vlock=0.8673, slope=-7.12e-9, post=29,
           settled=38,
           chosen="`signoff sim signoff/odtap.toml loop --corner ff_cold --at band=3 --at trimcode=0 "
                  "--at vinit=0.835 --at ncyc=100` at 9e86501; band and trim: the model bench at "
                  "ff_cold at 9e86501"),
    # ss_cold: band 00, trim 7; from 0.86 V (init_error_ps 197.6) the 150-cycle run settled from
    # edge 83 and locked at 0.8973 V
    Preset("ss", -40, 1.71, band=0, trim=7, vinit=0.86, ncyc=108, vlock=0.8973, slope=-5.33e-9, post=38,
           settled=83,
           chosen="`signoff sim signoff/odtap.toml loop --corner ss_cold --at band=0 --at trimcode=7 "
                  "--at vinit=0.86 --at ncyc=150` at 9e86501; band and trim: the model bench at "
                  "ss_cold at 9e86501"),
    # ff_hot: band 11, trim 0; from 0.815 V (init_error_ps 176.9) the 100-cycle run settled from
    # edge 42 and locked at 0.8473 V
    Preset("ff", 125, 1.89, band=3, trim=0, vinit=0.815, ncyc=67, vlock=0.8473, slope=-6.05e-9, post=28,
           settled=42,
           chosen="`signoff sim signoff/odtap.toml loop --corner ff_hot --at band=3 --at trimcode=0 "
                  "--at vinit=0.815 --at ncyc=100` at 9e86501; band and trim: the model bench at "
                  "ff_hot at 9e86501"),
)


def _check(p: Preset) -> None:
    if p.band not in range(4) or p.trim not in range(8):
        raise PresetError(f"the preset at {p.conditions()}: band {p.band} or trim {p.trim} out of range")
    if not (0 < p.vinit < p.vdd and 0 < p.vlock < p.vdd) or p.slope >= 0:
        raise PresetError(f"the preset at {p.conditions()}: vinit, vlock or slope out of range")
    if p.ncyc < JUDGED + 2:
        raise PresetError(f"the preset at {p.conditions()}: {p.ncyc} cycles, fewer than {JUDGED + 2}")
    if not 12 <= p.post <= 100:
        raise PresetError(f"the preset at {p.conditions()}: {p.post} cycles after the step, not 12..100")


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
