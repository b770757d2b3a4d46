# ----------------------------------------------------------------------------
# devices.py    operating points from the gm/ID tables
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass

from furl.studies import gmid

MODELS   = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
BOLTZMANN = 1.380649e-23
CHARGE    = 1.602176634e-19
STEPS     = 36


class SizingError(ValueError):
    pass


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


@dataclass
class Point:
    """One device at one corner: its size, current and small-signal figures."""
    kind: str
    width: float        # um
    length: float       # um
    current: float      # A
    vds: float          # V, magnitude
    gm_id: float
    gm: float
    gds: float
    vgs: float          # V, magnitude, body effect included
    vth: float
    vdsat: float
    cgg: float          # F
    cgd: float = 0.0    # F
    note: str = ""

    @property
    def ro(self):
        return 1.0 / self.gds

    @property
    def gain(self):
        return self.gm / self.gds


class Tables:
    """The gm/ID tables of one corner, with the table range enforced."""

    def __init__(self, corner, folder=None):
        if corner not in gmid.CORNERS:
            raise SizingError(f"corner '{corner}' is not one of {', '.join(gmid.CORNERS)}")
        self.corner = corner
        self.process, self.temp = gmid.CORNERS[corner]
        try:
            self.tables = {kind: gmid.load(kind, corner, folder) for kind in MODELS}
        except gmid.TableError as error:
            raise SizingError(str(error)) from error

    def clamp_vds(self, vds, kind="nmos"):
        """The nearest Vds the tables hold; point() notes every clamp."""
        drains = self.tables[kind].drains
        return min(max(vds, drains[0]), drains[-1])

    def at(self, kind, length, vds, gm_id):
        try:
            return self.tables[kind].at(length, self.clamp_vds(vds, kind), gm_id)
        except gmid.TableError as error:
            raise SizingError(f"{kind} L = {length:g} um at {self.corner}: {error}") from error

    def limit(self, kind, length, vds):
        return self.tables[kind].limit(length, self.clamp_vds(vds, kind))

    def width_for(self, kind, length, vds, gm_id, current, step=0.5):
        """Width that runs current at the given gm/ID, rounded up to step."""
        limit = self.limit(kind, length, vds)
        if gm_id > limit:
            raise SizingError(f"{kind} L = {length:g} um at {self.corner}: gm/ID of {gm_id:g} is "
                              f"above the weak-inversion limit of {limit:.2f} 1/V")
        density = self.at(kind, length, vds, gm_id)["id_w"]
        return step * math.ceil(current / density / step - 1e-9)

    def point(self, kind, width, length, current, vds, vsb=0.0, weakest=False):
        """Operating point of a sized device; gm/ID found from its current density."""
        if width <= 0 or current <= 0:
            raise SizingError(f"{kind} {width:g}/{length:g} um with {current:g} A has no operating point")
        density = current / width
        table = self.tables[kind]
        held = self.clamp_vds(vds, kind)
        low, high = table.floor(length, held), self.limit(kind, length, vds) - 1e-6
        lowest = self.at(kind, length, vds, low)["id_w"]
        highest = self.at(kind, length, vds, high)["id_w"]
        beyond = density < highest and weakest
        if beyond:
            density = highest
        if not highest <= density <= lowest:
            raise SizingError(f"{kind} {width:g}/{length:g} um at {self.corner}: "
                              f"{density * 1e6:.4g} uA/um lies outside the table "
                              f"({highest * 1e6:.4g} to {lowest * 1e6:.4g} uA/um)")
        for _ in range(STEPS):
            middle = 0.5 * (low + high)
            if self.at(kind, length, vds, middle)["id_w"] > density:
                low = middle
            else:
                high = middle
        gm_id = 0.5 * (low + high)
        row = self.at(kind, length, vds, gm_id)
        gm = gm_id * current
        try:
            shift = table.vth_shift(length, vsb) if vsb > 0 else 0.0
        except gmid.TableError as error:
            raise SizingError(f"{kind} {width:g}/{length:g} um at {self.corner}: {error}") from error
        note = "" if abs(held - vds) < 1e-9 else f"Vds {vds:.3f} V read at {held:g} V"
        if beyond:
            note = (note + "; " if note else "") + "below the table's weakest density, read there"
        return Point(kind, width, length, current, vds, gm_id, gm, gm / row["gm_gds"],
                     row["vgs"] + shift, row["vth"] + shift, row.get("vdsat", 2.0 / gm_id),
                     row["cgg_w"] * width, row.get("cgd_w", 0.0) * width, note)
