import math
import os
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

from kadri.blocks.opamp2s import analysis
from kadri.blocks.opamp2s.design import TOPOLOGY, Design, Device, design_path, spice_number
from kadri.errors import KadriError
from kadri.study.corners import crossings

IREF = 5e-6
# tail and sink units against the bias diode
SPLIT = {"sky130": (5, 12), "sg13g2": (4, 13)}

# targets of the sizing, each at the worst of the locked corners and the crossings
TARGETS = {
    "ugb_mhz": 12.0,        # at least
    "pm_deg": 65.0,         # at least
    "gain_db": 63.0,        # at least
    "cmrr_db": 66.0,        # at least
    "vos_sys_mv": 0.5,      # at most
    "vos_sigma_mv": 1.4,    # at most, at the locked corners, where the offset row samples
    "idd_ua": 100.0,        # at most, scaled with the reference where a crossing moves it
}
# The ihp-sg13g2 mirrors run a few percent high, so its current is held at
# 95 uA to keep the 20% high reference under 120 uA.
KIT_TARGETS = {"sg13g2": {"idd_ua": 95.0}}
TAIL_MARGIN = 0.05
PM_FLOOR = 60.0
UGB_FLOOR = 10.0
# Cc and Rz against their present values, searched together; each range is
# symmetric in log about 1 with an odd step count, so the present values are
# candidates and a refinement of an optimal design leaves it as it is
CC_RANGE, CC_STEPS = (0.8, 1.25), 13
# plates the layout draws Cc in; sky130 keeps the one its signed-off design has
MAX_PLATES = {"sky130": 1, "sg13g2": 2}
RZ_RANGE, RZ_STEPS = (0.625, 1.6), 21
# common modes tried for the bench: coarse steps, then the neighbours of the best, V
VCM_COARSE = 0.025
VCM_STEP = 0.01

FINGERS = (8, 12, 16, 24, 32, 48, 64, 96, 128)
SEARCH = {
    "sky130": dict(pair=(0.5, 1, 2), load=(1, 2, 4), bias=(1, 2, 4), pair_fingers=FINGERS, load_fingers=FINGERS,
                   cc=(0.5e-12, 3e-12)),
    # the nmos intrinsic gain of ihp-sg13g2 asks for long pair and sink units,
    # and a short load keeps M6 and its gate charge small; the space is held
    # to the region of doc/sg13g2_resize_attempts.md
    "sg13g2": dict(pair=(4,), load=(0.5,), bias=(8,), pair_fingers=(16, 20, 24), load_fingers=(16, 24, 32),
                   cc=(0.5e-12, 3e-12)),
}
MAX_FINGERS = 400
# VDSAT of the bias unit; PSP reports no less than about 0.12 V in weak inversion
VDSAT_BIAS = {"sky130": 0.12, "sg13g2": 0.125}
REFINE_ROUNDS = 3
# shortest driver length that a post-layout phase-margin miss may take
SHORT_DRIVER = {"sky130": 0.5}
# sizes that an unmet target may move between rounds
MOVES = {"sky130": ("load", "driver"), "sg13g2": ()}

# On ihp-sg13g2 the driver is drawn shorter than the load, which takes most of
# its gate charge off out1. The tables hold no such length, so its fingers are
# set on the operating point at tt, as the count that puts out1 on n1.
DRIVER_LENGTH = {"sg13g2": 0.3}
DRIVER_STEP = 1.5

# ihp-sg13g2 layout: one-finger units on a pitch of L plus this overhead, two
# dummies at each row end, at most four rows, and no row wider than the limit,
# which keeps the block near the area row
UNIT_PITCH = {"sg13g2": 0.89}
ROW_LIMIT = {"sg13g2": 150.0}
ROW_DUMMIES = 2
MAX_ROWS = 4


def corners_for(kit, vdd):
    """The locked corners, their supplies scaled to the nominal asked for."""
    nominal = kit.corner("tt").vdd
    return [replace(corner, vdd=round(corner.vdd * vdd / nominal, 4)) for corner in kit.corners]


def dc_key(corner):
    """Corners that differ only in their passives share one operating point."""
    return (corner.process, corner.vdd, corner.temp, corner.params)


def pool_map(function, items, jobs=None):
    jobs = jobs or len(os.sched_getaffinity(0))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(function, items))


def check_inputs(kit, vdd, cl):
    low, high = kit.vdd_range
    if not (vdd >= low and vdd * 1.1 <= high + 1e-9):
        raise KadriError(f"supply {vdd:g} V is outside the rating of the {kit.name} core devices: the nominal "
                         f"must be at least {low:g} V, and 10% above it at most {high:g} V")
    if not cl > 0:
        raise KadriError(f"load {cl:g} F must be above zero")
    if cl > 100e-12:
        raise KadriError(f"load {cl:g} F is beyond the 100 pF this op-amp is sized for")


@dataclass
class Candidate:
    design: Design
    predictions: dict = field(default_factory=dict)     # corner name -> figures
    slack: float = -math.inf
    area: float = math.inf


class TablePoint:
    """The operating point of a candidate as the tables give it, in the shape
    of analysis.OperatingPoint. Body effect and the mirrors' drain-voltage
    errors are left out here; the operating point of the sized schematic has them."""

    def __init__(self, sizer, design, corner):
        self.design, self.kit, self.corner = design, sizer.kit, corner
        self.fits = True
        nmos, pmos = sizer.table("n", corner.name), sizer.table("p", corner.name)
        d = design.devices
        vdd, vcm = corner.vdd, design.vcm
        tail_units, sink_units = sizer.split
        i1 = tail_units * IREF / 2
        i6 = sink_units * IREF
        unit = d["m8"].fingers

        def look(table, name, vds, current):
            low, high = table.vds[0], table.vds[-1]
            if vds < low or vds > high:
                self.fits = self.fits and vds >= low
                vds = min(max(vds, low), high)
            try:
                row = table.at(d[name].length, vds, id=current / d[name].fingers)
            except KadriError:
                self.fits = False
                row = table.at(d[name].length, vds, vgs=table.vgs[-1])
            entry = {key: row[key] * d[name].fingers if key in ("id", "gm", "gds", "cgg", "cgd", "cdd") else row[key]
                     for key in ("id", "gm", "gds", "vth", "vdsat", "cgg", "cgd", "cdd")}
            entry["gmb"] = 0.0
            entry["vgs"] = row["vgs"]
            # the tables hold intrinsic charges only; the overlaps and the
            # junction wait for the operating point, and Cdg is taken as the
            # usual saturation share of the gate charge
            entry.update(cgso=0.0, cgdo=0.0, cjd=0.0, cdg=entry["cgg"] / 3)
            entry["cgate"], entry["cdrain"] = entry["cgg"], entry["cdd"]
            return entry

        vgs8 = 0.5
        for _ in range(4):
            m8 = look(nmos, "m8", vgs8, IREF)
            vgs8 = m8["vgs"]
        m1 = look(nmos, "m1", 0.4, i1)
        tail = vcm - m1["vgs"]
        m5 = look(nmos, "m5", tail, tail_units * IREF * d["m5"].fingers / (tail_units * unit))
        vsg3 = 0.7
        for _ in range(4):
            m3 = look(pmos, "m3", vsg3, i1)
            vsg3 = m3["vgs"]
        n1 = vdd - vsg3
        m1 = look(nmos, "m1", n1 - tail, i1)
        m2 = dict(m1)
        m4 = dict(m3)
        m6 = look(pmos, "m6", vdd - vcm, i6)
        m7 = look(nmos, "m7", vcm, i6)
        self.device = {"m1": m1, "m2": m2, "m3": m3, "m4": m4, "m5": m5, "m6": m6, "m7": m7, "m8": m8}
        self.node = {"out": vcm, "xdut.out1": n1, "xdut.n1": n1, "xdut.tail": tail, "ibias": vgs8, "inp": vcm}
        self.idd = IREF + tail_units * IREF + i6
        self.cc = sizer.cc_at(design, corner)
        self.rz = sizer.rz_at(design, corner)

    def vds(self, name):
        return analysis.OperatingPoint.vds(self, name)


class Sizer:
    def __init__(self, kit, vdd, cl, folder, log=print, targets=None, wiring=None):
        check_inputs(kit, vdd, cl)
        self.wiring = dict(wiring or {})
        self.targets = dict(TARGETS, **KIT_TARGETS.get(kit.short, {}), **(targets or {}))
        self.split = SPLIT[kit.short]
        from kadri.opdata import Table
        self.kit, self.vdd, self.cl = kit, vdd, cl
        self.folder = Path(folder)
        self.log = log
        self.locked = corners_for(kit, vdd)
        self.corners = self.locked + crossings(kit, IREF, vdd)
        self._tables = {}
        self._table_class = Table
        self._spread = {}
        self._resistor = None

    def table(self, polarity, corner_name):
        key = (polarity, corner_name)
        if key not in self._tables:
            self._tables[key] = self._table_class.load(self.kit, polarity, corner_name)
        return self._tables[key]

    def corner(self, name):
        return next(corner for corner in self.corners if corner.name == name)

    # passives
    def cc_at(self, design, corner):
        factor = {"high": self.kit.passives.cap_high, "wcs": self.kit.passives.cap_high,
                  "low": 2 - self.kit.passives.cap_high, "bcs": 2 - self.kit.passives.cap_high}.get(corner.cap, 1.0)
        return design.cc_plates * design.cc_side ** 2 * self.kit.passives.cap_density * 1e-15 * factor

    def resistor(self):
        """Resistance against length of the kit's poly resistor at tt, from two probes."""
        if self._resistor is None:
            passives, spice = self.kit.passives, self.kit.spice
            lines = ["* resistor probe"]
            for index, length in enumerate((5.0, 20.0)):
                lines.append(spice.res(f"r{index}", f"p{index}", "0", "0", passives.res_width, length))
                lines.append(f"v{index} p{index} 0 0.1")
            lines += [".control", "op", "let ishort = -i(v0)", "let ilong = -i(v1)", "print ishort ilong",
                      ".endc", ".end", ""]
            values = analysis.simulate(self.kit, self.corner("tt"), "\n".join(lines), self.folder / "resistor")
            try:
                short, long = 0.1 / values["ishort"], 0.1 / values["ilong"]
            except KeyError as error:
                raise KadriError(f"resistor probe: {error} was not printed") from error
            slope = (long - short) / 15.0
            self._resistor = (short - 5.0 * slope, slope)
        return self._resistor

    def rz_length(self, ohms):
        offset, slope = self.resistor()
        return max(round((ohms - offset) / slope, 2), 1.0)

    def rz_at(self, design, corner):
        offset, slope = self.resistor()
        return offset + slope * design.rz_length

    def spread(self, polarity, length, current, corner_name="tt"):
        key = (polarity, length, round(current, 12), corner_name)
        if key not in self._spread:
            folder = self.folder / f"spread_{polarity}_{length:g}_{corner_name}"
            self._spread[key] = analysis.unit_spread(self.kit, self.corner(corner_name), polarity, length,
                                                     current, folder)
        return self._spread[key]

    # first cut from the tables
    def bias_fingers(self, length):
        # Even counts only: the bias mirror's two-row common centroid then
        # needs no doubling, so the layout draws the sized devices. Where the
        # kit limits the row width, the widest unit that fits is taken if no
        # unit reaches the VDSAT, so the mirror then runs in strong inversion.
        table = self.table("n", "tt")
        units = 1 + sum(self.split)
        fitting = None
        for fingers in range(2, MAX_FINGERS // self.split[1] + 1, 2):
            if not fits(self.kit, fingers * units, length, MAX_ROWS):
                break
            fitting = fingers
            try:
                row = table.at(length, 0.5, id=IREF / fingers)
            except KadriError:
                continue
            if row["vdsat"] <= VDSAT_BIAS[self.kit.short]:
                return fingers
        return fitting if self.kit.short in ROW_LIMIT else None

    def compensation(self, length, fingers):
        """Cc that puts gm1/Cc at the loop unity-gain target at ss_hot, with a
        quarter more for the higher poles and the high capacitor corner on top."""
        table = self.table("n", "ss_hot")
        current = self.split[0] * IREF / 2
        row = table.at(length, 0.4, id=current / fingers)
        gm = row["gm"] * fingers
        return gm / (2 * math.pi * self.targets["ugb_mhz"] * 1e6 * 1.25 * self.kit.passives.cap_high)

    def build(self, lengths, fingers, cc, vcm, rz_length=5.0):
        pair, load, bias = lengths
        n1, n3, unit = fingers
        tail_units, sink_units = self.split
        devices = {
            "m1": Device("m1", n1, pair), "m2": Device("m2", n1, pair),
            "m3": Device("m3", n3, load), "m4": Device("m4", n3, load),
            "m5": Device("m5", tail_units * unit, bias),
            "m6": Device("m6", max(1, round(n3 * 2 * sink_units / tail_units)), load),
            "m7": Device("m7", sink_units * unit, bias), "m8": Device("m8", unit, bias),
        }
        plates, side = self.plates(cc)
        return Design(kit=self.kit.name, vdd=self.vdd, cl=f"{self.cl * 1e12:g}p", ibias="5u", vcm=vcm,
                      devices=devices, cc_side=side, cc_plates=plates, rz_length=rz_length,
                      rz_width=self.kit.passives.res_width, wiring=dict(self.wiring))

    def plates(self, cc):
        """Square MIM plates in parallel, each within the largest side."""
        passives = self.kit.passives
        area = cc / (passives.cap_density * 1e-15)
        plates = max(1, math.ceil(area / passives.cap_max_side ** 2))
        return plates, round(math.sqrt(area / plates), 2)

    def sigma_units(self, design, corner_name="tt", exact=True):
        """Measured unit-finger spreads of the pair and the load; the search
        takes them at one current density per length to save runs."""
        if not any(corner.name == corner_name for corner in self.locked):
            # the offset row samples the locked corners only
            corner_name = "tt"
        i1 = self.split[0] * IREF / 2
        d = design.devices
        pair = i1 / d["m1"].fingers if exact else 1e-6 * self.kit.unit_width
        load = i1 / d["m3"].fingers if exact else 0.5e-6 * self.kit.unit_width
        return {"m1": self.spread("n", d["m1"].length, pair, corner_name),
                "m3": self.spread("p", d["m3"].length, load, corner_name)}

    def set_rz(self, design, point):
        """Rz = (1 + (C2 + C1)/Cc)/gm6, the zero on the output pole."""
        d = point.device
        wiring = design.wiring
        c1 = d["m6"]["cgate"] + d["m2"]["cdrain"] + d["m4"]["cdrain"] + wiring.get("out1", 0.0)
        c2 = self.cl + wiring.get("OUT", 0.0) + d["m6"]["cdrain"] + d["m7"]["cdrain"]
        ohms = (1 + (c1 + c2) / point.cc) / d["m6"]["gm"]
        design.rz_length = self.rz_length(ohms)

    def table_predictions(self, design):
        sigma = self.sigma_units(design, exact=False)
        result, fits = {}, True
        for corner in self.locked:
            point = TablePoint(self, design, corner)
            fits = fits and point.fits
            result[corner.name] = analysis.predict(point, sigma)
        return result, fits

    def search(self, vcm):
        space = SEARCH[self.kit.short]
        best = None
        for pair in space["pair"]:
            for load in space["load"]:
                for bias in space["bias"]:
                    unit = self.bias_fingers(bias)
                    if unit is None:
                        continue
                    for n1 in space["pair_fingers"]:
                        try:
                            cc = self.compensation(pair, n1)
                        except KadriError:
                            continue
                        if not space["cc"][0] <= cc <= space["cc"][1]:
                            continue
                        for n3 in space["load_fingers"]:
                            design = self.build((pair, load, bias), (n1, n3, unit), cc, vcm)
                            if design.devices["m6"].fingers > MAX_FINGERS:
                                continue
                            if any(width > ROW_LIMIT[self.kit.short]
                                   for width, _ in row_widths(self.kit, design).values()):
                                continue
                            try:
                                self.set_rz(design, TablePoint(self, design, self.corner("tt")))
                                predictions, fits = self.table_predictions(design)
                            except KadriError:
                                continue
                            candidate = Candidate(design, predictions,
                                                  slack(predictions, self.targets) if fits else -1.0,
                                                  area(self.kit, design))
                            if best is None or better(candidate, best):
                                best = candidate
        if best is None:
            raise KadriError(f"no sizing in the search space of {self.kit.name} fits the tables")
        return best


    # the sized schematic
    def operating_points(self, design, corners, tag):
        """Operating points in the order of corners, one ngspice run for each model key."""
        groups = {}
        for corner in corners:
            groups.setdefault(analysis.model_key(corner), []).append(corner)
        found = pool_map(lambda group: analysis.group_operating_points(
            design, self.kit, group, self.folder / tag / group[0].name), list(groups.values()))
        by_name = {point.corner.name: point for points in found for point in points}
        return [by_name[corner.name] for corner in corners]

    def verify(self, design, tag):
        # spreads first, one run each, so the pool below only runs operating points
        sigmas = {corner.name: self.sigma_units(design, corner.name) for corner in self.corners}
        ops = dict(zip((corner.name for corner in self.corners),
                       self.operating_points(design, self.corners, tag)))
        predictions = {name: analysis.predict(op, sigmas[name]) for name, op in ops.items()}
        return ops, predictions

    def window(self, predictions):
        """The common window over every corner and crossing, less the tail margin each side."""
        low = max(figures["icmr_lo_v"] for figures in predictions.values()) + TAIL_MARGIN
        high = min(figures["icmr_hi_v"] for figures in predictions.values()) - TAIL_MARGIN
        return low, high

    def vcm_score(self, predictions):
        """The least CMRR and gain margin over the corners, in dB, when every
        device keeps the tail margin; otherwise the least margin, far below."""
        least_margin = min(margin for figures in predictions.values()
                           for device, margin in figures["margins"].items() if device != "m8")
        if least_margin < TAIL_MARGIN:
            return -1000 + 1000 * least_margin
        return min(min(figures["cmrr_db"] - self.targets["cmrr_db"], figures["gain_db"] - self.targets["gain_db"])
                   for figures in predictions.values())

    def choose_vcm(self, design, predictions, tag):
        """The bench common mode with the best least CMRR and gain over every
        corner and crossing, among the steps of the common window.

        Only the operating point moves with the common mode, so one corner of
        each process, supply, temperature and reference stands for its
        passive corners."""
        low, high = self.window(predictions)
        if high < low:
            return design.vcm, low, high, {}
        unique = {}
        for corner in self.corners:
            unique.setdefault(dc_key(corner), corner)
        unique = list(unique.values())
        scores = {}
        saved = design.vcm

        def score(vcm):
            vcm = round(vcm / 0.005) * 0.005
            if vcm not in scores and low - 1e-9 <= vcm <= high + 1e-9:
                design.vcm = vcm
                ops = self.operating_points(design, unique, f"{tag}/vcm_{vcm:.3f}")
                scores[vcm] = self.vcm_score({op.corner.name: analysis.predict(op, {"m1": 0.0, "m3": 0.0})
                                             for op in ops})

        # coarse steps over the window, then the neighbours of the best
        try:
            steps = int((high - low) / VCM_COARSE)
            for index in range(steps + 1):
                score(low + index * VCM_COARSE)
            score(high)
            for step in (VCM_STEP, VCM_STEP / 2):
                middle = max(scores, key=scores.get)
                for offset in (-step, step):
                    score(middle + offset)
        finally:
            design.vcm = saved
        best = max(scores, key=lambda vcm: (scores[vcm], -abs(vcm - 0.5 * (low + high))))
        return best, low, high, scores

    def tune_compensation(self, design, ops):
        """Cc and Rz that give the best least phase margin and loop unity-gain
        frequency over every corner and crossing together.

        A larger Cc buys phase margin with unity-gain frequency, so neither
        target is taken alone: the score is the smaller of the two margins
        over their floors, each as a share of the target's margin. The
        operating point does not depend on Cc or Rz, so no rerun is needed."""
        offset, slope = self.resistor()
        present_rz = offset + slope * design.rz_length
        present_cc = self.cc_at(design, self.corner("tt"))

        def figures(cc_scale, rz_scale, names):
            margins, frequencies = [], []
            for name in names:
                op = ops[name]
                saved = op.cc, op.rz
                op.cc, op.rz = saved[0] * cc_scale, saved[1] * rz_scale
                try:
                    loop = analysis.loop_response(op, self.cl)
                finally:
                    op.cc, op.rz = saved
                margins.append(loop["pm_deg"])
                frequencies.append(loop["ugb_hz"] / 1e6)
            return min(margins), min(frequencies)

        def score(pm, ugb):
            return min((pm - PM_FLOOR) / (self.targets["pm_deg"] - PM_FLOOR),
                       (ugb - UGB_FLOOR) / (self.targets["ugb_mhz"] - UGB_FLOOR))

        # The corners within reach of the worst at today's values decide; the
        # predictions after this take every corner again.
        loops = {name: analysis.loop_response(op, self.cl) for name, op in ops.items()}
        least_pm = min(loop["pm_deg"] for loop in loops.values())
        least_ugb = min(loop["ugb_hz"] for loop in loops.values())
        names = [name for name, loop in loops.items()
                 if loop["pm_deg"] < least_pm + 12 or loop["ugb_hz"] < 1.4 * least_ugb]

        best = None
        for cc_step in range(CC_STEPS):
            cc_scale = CC_RANGE[0] * (CC_RANGE[1] / CC_RANGE[0]) ** (cc_step / (CC_STEPS - 1))
            plates, side = self.plates(present_cc * cc_scale)
            if plates > MAX_PLATES[self.kit.short]:
                continue
            cc_scale = plates * side ** 2 / (design.cc_plates * design.cc_side ** 2)
            for rz_step in range(RZ_STEPS):
                length = max(round(design.rz_length * RZ_RANGE[0] * (RZ_RANGE[1] / RZ_RANGE[0])
                                   ** (rz_step / (RZ_STEPS - 1)), 2), 1.0)
                rz_scale = (offset + slope * length) / present_rz
                pm, ugb = figures(cc_scale, rz_scale, names)
                candidate = (score(pm, ugb), plates, side, length, cc_scale, rz_scale)
                if best is None or candidate[0] > best[0]:
                    best = candidate
        _, design.cc_plates, design.cc_side, design.rz_length, cc_scale, rz_scale = best
        for op in ops.values():
            op.cc *= cc_scale
            op.rz *= rz_scale

    def place_driver(self, design, tag="driver"):
        """The driver at the kit's own length, with the fingers that put out1 on n1 at tt."""
        m6, m3 = design.devices["m6"], design.devices["m3"]
        tail_units, sink_units = self.split
        m6.length = DRIVER_LENGTH[self.kit.short]
        corner = [self.corner("tt")]

        errors = {}

        def error(fingers):
            if fingers not in errors:
                m6.fingers = fingers
                op = self.operating_points(design, corner, f"{tag}/m6_{fingers}")[0]
                errors[fingers] = op.node["xdut.out1"] - op.node["xdut.n1"]
            return errors[fingers]

        # out1 rises as the driver widens; step out from the load's W/L until
        # the sign turns, then halve the interval
        low = high = max(1, round(m3.fingers * 2 * sink_units / tail_units * m6.length / m3.length))
        if error(low) < 0:
            while error(high) < 0:
                low, high = high, math.ceil(high * DRIVER_STEP)
                if high > MAX_FINGERS:
                    raise KadriError(f"no driver of {m6.length:g} um and up to {MAX_FINGERS} fingers "
                                     f"puts out1 on n1")
        else:
            while error(low) >= 0:
                if low == 1:
                    raise KadriError(f"a driver of {m6.length:g} um and one finger still holds out1 above n1")
                high, low = low, max(1, math.floor(low / DRIVER_STEP))
        while high - low > 1:
            middle = (low + high) // 2
            if error(middle) < 0:
                low = middle
            else:
                high = middle
        m6.fingers = min((low, high), key=lambda fingers: abs(error(fingers)))
        self.log(f"size: driver at {m6.length:g} um with {m6.fingers} fingers puts out1 on n1 at tt")

    def refine(self, design):
        # the first cut is taken from the tables alone; the wiring of a drawn
        # layout, when given, is added for the rounds on the sized schematic
        design.wiring = dict(self.wiring)
        attempts = []
        for _ in range(REFINE_ROUNDS):
            tag = f"round{len(attempts) + 1}"
            ops, predictions = self.verify(design, tag)
            vcm, low, high, scores = self.choose_vcm(design, predictions, tag)
            if scores:
                self.log(f"size: common window {low:.3f} to {high:.3f} V over {len(self.corners)} corners and "
                         f"crossings; least CMRR or gain margin {scores[vcm]:+.1f} dB at {vcm:.3f} V")
            if abs(vcm - design.vcm) > 0.004:
                design.vcm = vcm
                ops, predictions = self.verify(design, tag)
            self.tune_compensation(design, ops)
            predictions = {name: analysis.predict(op, self.sigma_units(design, name)) for name, op in ops.items()}
            missed = unmet(predictions, self.targets)
            attempts.append((summary(design), missed, predictions))
            self.log(f"size: round {len(attempts)}: {summary(design)}; "
                     + ("every target met" if not missed else "unmet " + ", ".join(missed)))
            # the design must stay the one whose figures were printed
            if not missed or len(attempts) == REFINE_ROUNDS or not self.adjust(design, missed):
                break
        return design, attempts

    def adjust(self, design, missed):
        """One step toward the first unmet target that a size can move."""
        d = design.devices
        moves = MOVES[self.kit.short]
        tail_units, sink_units = self.split
        # A wider load lowers its VSG, which gives the pair more room at cold and
        # low supply, where the CMRR is lost first.
        if "load" in moves and any(item.startswith(("margin_m1", "margin_m2", "vos_sigma", "cmrr_db"))
                                   for item in missed):
            # whole ABBA rows of the layout: a multiple of eight
            # at least one row of eight more, since a small load rounds back to itself
            fingers = max(8 * round(d["m3"].fingers * 1.25 / 8), d["m3"].fingers + 8)
            d["m3"].fingers = d["m4"].fingers = fingers
            ratio = d["m6"].length / d["m3"].length
            d["m6"].fingers = max(1, round(fingers * 2 * sink_units / tail_units * ratio))
            return True
        if "driver" in moves and any(item.startswith("pm_deg") for item in missed):
            # Past layout, most of the charge at out1 is the driver's gate and
            # wiring, so M6 is shortened. Its fingers shrink with its length,
            # which keeps W/L and so the systematic offset. Cc and Rz are
            # already the best pair for phase margin and unity-gain frequency.
            floor = SHORT_DRIVER[self.kit.short]
            if design.wiring and d["m6"].length > floor:
                length = max(floor, d["m6"].length / 2)
                d["m6"].fingers = max(1, round(d["m6"].fingers * length / d["m6"].length))
                d["m6"].length = length
                return True
        return False


LOCKED_NAMES = ("tt", "ss_hot", "ff_cold", "sf", "fs")


def _scale(figures):
    """The reference of a corner against 5 uA; a crossing may move it."""
    return figures.get("ibias", IREF) / IREF


def worst_items(predictions, T):
    """(item, corner, figure, margin) for every target at the corner where it is worst.

    The margin is normalised so that zero is just met; the offset sigma is
    judged at the locked corners only, where the offset row samples."""
    checks = [
        ("vos_sigma_mv", lambda f: (T["vos_sigma_mv"] - f["vos_sigma_mv"]) / T["vos_sigma_mv"], True),
        ("vos_sys_mv", lambda f: (T["vos_sys_mv"] - abs(f["vos_sys_mv"])) / T["vos_sys_mv"], False),
        ("ugb_mhz", lambda f: f["ugb_mhz"] / T["ugb_mhz"] - 1, False),
        ("pm_deg", lambda f: (f["pm_deg"] - T["pm_deg"]) / T["pm_deg"], False),
        ("gain_db", lambda f: (f["gain_db"] - T["gain_db"]) / 20, False),
        ("cmrr_db", lambda f: (f["cmrr_db"] - T["cmrr_db"]) / 20, False),
        ("idd_ua", lambda f: 1 - f["idd_ua"] / (T["idd_ua"] * _scale(f)), False),
    ]
    items = []
    for key, margin, locked_only in checks:
        names = [name for name in predictions if name in LOCKED_NAMES or not locked_only]
        if not names:
            continue
        name = min(names, key=lambda corner: margin(predictions[corner]))
        items.append((key, name, predictions[name][key], margin(predictions[name])))
    devices = sorted({device for figures in predictions.values() for device in figures["margins"]} - {"m8"})
    for device in devices:
        name = min(predictions, key=lambda corner: predictions[corner]["margins"][device])
        value = predictions[name]["margins"][device]
        items.append((f"margin_{device}", name, value, (value - TAIL_MARGIN) / 0.2))
    return items


def unmet(predictions, T):
    """Every target missed at its worst corner, as target@corner."""
    return [f"{key}@{name}" for key, name, _, margin in worst_items(predictions, T) if margin < 0]


def summary(design):
    d = design.devices
    return (f"pair {d['m1'].fingers}x{d['m1'].length:g}, load {d['m3'].fingers}x{d['m3'].length:g}, "
            f"driver {d['m6'].fingers}x{d['m6'].length:g}, bias unit {d['m8'].fingers}x{d['m8'].length:g}, "
            f"Cc {design.cc_plates} x {design.cc_side:g} um, Rz {design.rz_length:g} um, vcm {design.vcm:.3f} V")


def slack(predictions, T):
    """The least normalised margin over every target; at or above zero when all are met."""
    terms = []
    for name, figures in predictions.items():
        terms.append((T["vos_sigma_mv"] - figures["vos_sigma_mv"]) / T["vos_sigma_mv"])
        terms.append((T["vos_sys_mv"] - abs(figures["vos_sys_mv"])) / T["vos_sys_mv"])
        terms.append((figures["pm_deg"] - PM_FLOOR) / PM_FLOOR)
        for device, margin in figures["margins"].items():
            if device != "m8":
                terms.append((margin - TAIL_MARGIN) / 0.2)
    terms.append(predictions["ss_hot"]["ugb_mhz"] / T["ugb_mhz"] - 1)
    terms.append((predictions["ff_cold"]["pm_deg"] - T["pm_deg"]) / T["pm_deg"])
    terms.append((predictions["ss_hot"]["gain_db"] - T["gain_db"]) / 20)
    for name in ("ss_hot", "fs"):
        terms.append((predictions[name]["cmrr_db"] - T["cmrr_db"]) / 20)
    terms.append(1 - predictions["ff_cold"]["idd_ua"] / T["idd_ua"])
    return min(terms)


def row_widths(kit, design):
    """Widest row of each layout group and its row count, um; empty where the kit sets no pitch.

    The pair and the load are ABBA rows, so each device has an even count in
    every row; the bias mirror and the driver fill up to four rows."""
    overhead = UNIT_PITCH.get(kit.short)
    if overhead is None:
        return {}
    d = design.devices

    def width(units, length):
        return (units + 2 * ROW_DUMMIES) * (length + overhead)

    def interleaved(name):
        rows = max(rows for rows in range(1, MAX_ROWS + 1) if d[name].fingers % (2 * rows) == 0 or rows == 1)
        return width(math.ceil(2 * d[name].fingers / rows), d[name].length), rows

    bias = sum(d[name].fingers for name in ("m5", "m7", "m8"))
    return {"pair": interleaved("m1"), "load": interleaved("m3"),
            "bias": (width(math.ceil(bias / MAX_ROWS), d["m8"].length), MAX_ROWS),
            "driver": (width(math.ceil(d["m6"].fingers / MAX_ROWS), d["m6"].length), MAX_ROWS)}


def fits(kit, units, length, rows):
    """Whether units of one length fit the kit's row limit in that many rows."""
    if kit.short not in ROW_LIMIT:
        return True
    return (math.ceil(units / rows) + 2 * ROW_DUMMIES) * (length + UNIT_PITCH[kit.short]) <= ROW_LIMIT[kit.short]


def area(kit, design):
    gates = sum(device.fingers * kit.unit_width * device.length for device in design.devices.values())
    return gates + design.cc_plates * design.cc_side ** 2


def better(first, second):
    if (first.slack >= 0) != (second.slack >= 0):
        return first.slack >= 0
    if first.slack >= 0:
        return first.area < second.area
    return first.slack > second.slack


START_VCM = {"sky130": 1.0, "sg13g2": 0.62}

ROWS = (
    ("gain1_db", "first-stage gain", "dB", 1),
    ("gain2_db", "second-stage gain", "dB", 1),
    ("gain_db", "DC gain", "dB", 1),
    ("ugb_mhz", "loop unity-gain frequency", "MHz", 2),
    ("pm_deg", "phase margin", "deg", 1),
    ("cmrr_db", "CMRR", "dB", 1),
    ("vos_sys_mv", "systematic offset", "mV", 3),
    ("vos_sigma_mv", "offset sigma", "mV", 3),
    ("slew_vus", "slew rate", "V/us", 1),
    ("idd_ua", "supply current", "uA", 1),
    ("icmr_lo_v", "common-mode window, bottom", "V", 3),
    ("icmr_hi_v", "common-mode window, top", "V", 3),
    ("cc_pf", "Cc", "pF", 3),
    ("rz_kohm", "Rz", "kohm", 2),
)


def report(predictions):
    names = list(predictions)
    lines = ["| figure | unit | " + " | ".join(names) + " |", "|---|---|" + "---|" * len(names)]
    for key, label, unit, digits in ROWS:
        cells = [f"{predictions[name][key]:.{digits}f}" for name in names]
        lines.append(f"| {label} | {unit} | " + " | ".join(cells) + " |")
    for device in TOPOLOGY:
        cells = [f"{predictions[name]['margins'][device]:.3f}" for name in names]
        lines.append(f"| VDS - VDSAT of {device} | V | " + " | ".join(cells) + " |")
    for device in ("m4", "m5", "m7"):
        cells = [f"{predictions[name]['ratios'][device] * 100:+.2f}" for name in names]
        lines.append(f"| mirror error of {device} | % | " + " | ".join(cells) + " |")
    return "\n".join(lines)


CROSSING_COLUMNS = (("gain_db", 1), ("ugb_mhz", 2), ("pm_deg", 1), ("cmrr_db", 1), ("vos_sys_mv", 3),
                    ("idd_ua", 1), ("icmr_lo_v", 3), ("icmr_hi_v", 3))


def crossing_report(predictions):
    """One row per corner or crossing, with the figures the targets judge and the least VDS margin."""
    header = ["corner", *(key for key, _ in CROSSING_COLUMNS), "least VDS - VDSAT"]
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for name, figures in predictions.items():
        device = min((item for item in figures["margins"] if item != "m8"), key=figures["margins"].get)
        cells = [f"{figures[key]:.{digits}f}" for key, digits in CROSSING_COLUMNS]
        lines.append(f"| {name} | " + " | ".join(cells) + f" | {figures['margins'][device]:.3f} ({device}) |")
    return "\n".join(lines)


def size(kit, vdd, cl, *, command, out=None, folder=None, targets=None, wiring=None, start=None, log=print):
    """Sizes the op-amp, prints its predicted figures and writes the design file.
    Returns the design, its predictions per corner and the targets it misses."""
    vdd = spice_number(vdd, "V", "supply")
    cl = spice_number(cl, "F", "load")
    folder = Path(folder or Path("build") / "size" / kit.short)
    sizer = Sizer(kit, vdd, cl, folder, log=log, targets=targets, wiring=wiring)
    path = Path(out) if out else design_path(kit)

    if start is None:
        best = sizer.search(START_VCM[kit.short])
        first = best.design
        log(f"size: first cut from the tables: {summary(first)}"
            + ("" if best.slack >= 0 else f" (tables show a least margin of {best.slack:+.2f})"))
        if kit.short in DRIVER_LENGTH:
            sizer.place_driver(first)
    else:
        # a drawn design is refined as it stands, since its wiring is the one given
        first = start
        log(f"size: starting from the drawn design: {summary(first)}")
    design, attempts = sizer.refine(first)
    predictions, missed = attempts[-1][2], attempts[-1][1]
    design.command = command
    design.notes = [f"round {index}: {text}; " + ("every target met" if not miss else "unmet " + ", ".join(miss))
                    for index, (text, miss, _) in enumerate(attempts, start=1)]

    log("")
    log(f"opamp2s on {kit.name}, {vdd:g} V, {cl * 1e12:g} pF, bench common mode {design.vcm:.3f} V")
    log(report({name: figures for name, figures in predictions.items() if name in LOCKED_NAMES}))
    log("")
    log(crossing_report(predictions))
    log("")
    for key, name, value, margin in worst_items(predictions, sizer.targets):
        log(f"size: worst {key} {value:.3f} at {name}" + (" (unmet)" if margin < 0 else ""))
    for item in missed:
        key, corner = item.split("@")
        figure = predictions[corner].get(key, predictions[corner]["margins"].get(key.replace("margin_", "")))
        log(f"size: UNMET {key} at {corner}: best figure {figure:.3f}")
    if not missed:
        log("size: every target met at every corner and crossing")
    for group, (width, rows) in row_widths(kit, design).items():
        log(f"size: {group} group, widest row {width:.1f} um in {rows} rows")

    path.parent.mkdir(parents=True, exist_ok=True)
    staging = path.with_suffix(".toml.new")
    staging.write_text(design.to_toml())
    staging.replace(path)
    log(f"wrote {path}")
    return design, predictions, missed
