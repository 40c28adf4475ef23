"""Look-up in the operating-point tables of one unit finger (kadri/kits/data)."""
import bisect
import math
from pathlib import Path

from kadri.errors import KadriError

DATA = Path(__file__).resolve().parent / "kits" / "data"

COLUMNS = ("l_um", "vds", "vgs", "id", "gm", "gds", "gm_id", "vth", "vdsat", "cgg", "cgs", "cgd", "cdd")
QUANTITIES = ("id", "gm", "gds", "vth", "vdsat", "cgg", "cgs", "cgd", "cdd")
POLARITIES = {"n": "nmos", "p": "pmos"}

# grid values are written with a few digits, so a request this close to a
# grid point or an edge is taken as on it
SNAP = 1e-9
BISECTIONS = 60

# gm, id and gm_id are each rounded to 4 digits
GM_ID_TOLERANCE = 2e-3


def table_name(kit, polarity, corner_name):
    if polarity not in POLARITIES:
        raise KadriError(f"polarity {polarity!r} must be 'n' or 'p'")
    return f"{kit.short}_{POLARITIES[polarity]}_{corner_name}"


def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise KadriError(f"{what} {value!r} is not a finite number")
    return float(value)


def _mix(first, second, weight):
    return first + (second - first) * weight


class Curve:
    """Every quantity against VGS at one length and one VDS."""

    def __init__(self, vgs, columns):
        self.vgs = vgs
        self.columns = columns
        self.log_id = [math.log(value) for value in columns["id"]]

    def _place(self, vgs):
        grid = self.vgs
        index = min(max(bisect.bisect_right(grid, vgs) - 1, 0), len(grid) - 2)
        return index, (vgs - grid[index]) / (grid[index + 1] - grid[index])

    def at(self, vgs):
        index, weight = self._place(vgs)
        if weight in (0, 1):
            return {name: values[index + int(weight)] for name, values in self.columns.items()}
        row = {name: _mix(values[index], values[index + 1], weight) for name, values in self.columns.items()}
        row["id"] = math.exp(_mix(self.log_id[index], self.log_id[index + 1], weight))
        return row

    def current_and_gm(self, vgs):
        index, weight = self._place(vgs)
        gm = self.columns["gm"]
        return (math.exp(_mix(self.log_id[index], self.log_id[index + 1], weight)),
                _mix(gm[index], gm[index + 1], weight))


class Table:
    """Operating points of one finger of one polarity at one corner."""

    def __init__(self, name, curves):
        self.name = name
        self.curves = curves
        self.lengths = tuple(sorted({length for length, _ in curves}))
        self.vds = tuple(sorted({vds for _, vds in curves}))
        self.vgs = tuple(next(iter(curves.values())).vgs)

    @classmethod
    def load(cls, kit, polarity, corner_name, folder=None):
        if isinstance(kit, str):
            from kadri.kits import get_kit
            kit = get_kit(kit)
        kit.corner(corner_name)
        name = table_name(kit, polarity, corner_name)
        path = Path(folder or DATA) / f"{name}.csv"
        if not path.is_file():
            raise KadriError(f"operating-point table {path} is missing (make opdata writes it)")
        return cls.read(path)

    @classmethod
    def read(cls, path):
        path = Path(path)
        try:
            lines = path.read_text().splitlines()
        except (OSError, UnicodeDecodeError) as error:
            raise KadriError(f"operating-point table {path} cannot be read: {error}") from None

        # header
        comments = [line for line in lines if line.startswith("#")]
        body = [(number, line) for number, line in enumerate(lines, start=1)
                if line.strip() and not line.startswith("#")]
        if not any("generated" in line.lower() for line in comments):
            raise KadriError(f"{path} does not say that it was generated, so it is not an operating-point table")
        if not body:
            raise KadriError(f"{path} has no column names")
        names = tuple(name.strip() for name in body[0][1].split(","))
        missing = [name for name in COLUMNS if name not in names]
        extra = [name for name in names if name not in COLUMNS]
        if missing or extra or len(names) != len(COLUMNS):
            raise KadriError(f"{path}: columns {', '.join(names)} are not {', '.join(COLUMNS)}"
                             + (f" (missing {', '.join(missing)})" if missing else ""))

        # rows, grouped by length and VDS
        groups = {}
        for number, line in body[1:]:
            fields = line.split(",")
            if len(fields) != len(names):
                raise KadriError(f"{path}:{number}: {len(fields)} fields, not {len(names)}")
            row = {}
            for name, field in zip(names, fields):
                try:
                    value = float(field)
                except ValueError:
                    raise KadriError(f"{path}:{number}: {name} {field.strip()!r} is not a number") from None
                if not math.isfinite(value) or value < 0:
                    raise KadriError(f"{path}:{number}: {name} {field.strip()} is not a finite magnitude")
                row[name] = value
            if row["id"] <= 0:
                raise KadriError(f"{path}:{number}: id must be above zero")
            if abs(row["gm_id"] - row["gm"] / row["id"]) > GM_ID_TOLERANCE * row["gm_id"]:
                raise KadriError(f"{path}:{number}: gm_id {row['gm_id']:g} is not gm/id")
            groups.setdefault((row["l_um"], row["vds"]), []).append(row)
        if not groups:
            raise KadriError(f"{path} holds no operating points")

        # a full grid with rising VGS and current
        lengths = sorted({length for length, _ in groups})
        voltages = sorted({vds for _, vds in groups})
        if len(voltages) < 2:
            raise KadriError(f"{path} needs at least two VDS points")
        curves = {}
        reference = None
        for length in lengths:
            for vds in voltages:
                rows = groups.get((length, vds))
                if rows is None:
                    raise KadriError(f"{path} has no points at L = {length:g} um, VDS = {vds:g} V")
                vgs = [row["vgs"] for row in rows]
                if reference is None:
                    reference = vgs
                if vgs != reference:
                    raise KadriError(f"{path}: the VGS points at L = {length:g} um, VDS = {vds:g} V "
                                     f"differ from those of the first curve")
                if len(vgs) < 2 or any(low >= high for low, high in zip(vgs, vgs[1:])):
                    raise KadriError(f"{path}: VGS does not rise at L = {length:g} um, VDS = {vds:g} V")
                current = [row["id"] for row in rows]
                if any(low >= high for low, high in zip(current, current[1:])):
                    raise KadriError(f"{path}: id does not rise with VGS at L = {length:g} um, VDS = {vds:g} V")
                columns = {name: [row[name] for row in rows] for name in QUANTITIES}
                curves[(length, vds)] = Curve(vgs, columns)
        return cls(path.stem, curves)

    def _length(self, l_um):
        l_um = _number(l_um, "length")
        for length in self.lengths:
            if abs(length - l_um) <= SNAP:
                return length
        grid = ", ".join(f"{length:g}" for length in self.lengths)
        raise KadriError(f"{self.name}: length {l_um:g} um is not on the grid ({grid} um)")

    def _bracket(self, vds):
        """The two VDS curves round vds and the weight of the upper one."""
        vds = _number(vds, "VDS")
        grid = self.vds
        if not grid[0] - SNAP <= vds <= grid[-1] + SNAP:
            raise KadriError(f"{self.name}: VDS {vds:g} V is outside the table ({grid[0]:g} to {grid[-1]:g} V)")
        vds = min(max(vds, grid[0]), grid[-1])
        index = min(bisect.bisect_right(grid, vds) - 1, len(grid) - 2)
        return grid[index], grid[index + 1], (vds - grid[index]) / (grid[index + 1] - grid[index])

    def _parts(self, length, bracket):
        """The VDS curves to mix and their weights."""
        low, high, weight = bracket
        if weight in (0, 1):
            return [(self.curves[(length, high if weight else low)], 1.0)]
        return [(self.curves[(length, low)], 1 - weight), (self.curves[(length, high)], weight)]

    def _row(self, parts, vgs):
        if len(parts) == 1:
            row = parts[0][0].at(vgs)
        else:
            rows = [(curve.at(vgs), weight) for curve, weight in parts]
            row = {name: sum(weight * values[name] for values, weight in rows) for name in QUANTITIES}
        row["vgs"] = vgs
        row["gm_id"] = row["gm"] / row["id"]
        return row

    def _current_and_gm(self, parts, vgs):
        current = gm = 0.0
        for curve, weight in parts:
            values = curve.current_and_gm(vgs)
            current += weight * values[0]
            gm += weight * values[1]
        return current, gm

    def _grid(self, parts, name):
        return [sum(weight * curve.columns[name][index] for curve, weight in parts) for index in range(len(self.vgs))]

    def _solve(self, function, target, low, high):
        """Bisection for function(vgs) = target on a VGS span that brackets it."""
        rising = function(high) > function(low)
        for _ in range(BISECTIONS):
            middle = 0.5 * (low + high)
            if (function(middle) < target) == rising:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)

    def at(self, l_um, vds, *, vgs=None, id=None, gm_id=None):
        """Operating point of one finger, by VGS, by drain current or by gm/ID."""
        given = [name for name, value in (("vgs", vgs), ("id", id), ("gm_id", gm_id)) if value is not None]
        if len(given) != 1:
            raise KadriError("give exactly one of vgs, id and gm_id")
        length = self._length(l_um)
        parts = self._parts(length, self._bracket(vds))
        grid = self.vgs

        if vgs is not None:
            vgs = _number(vgs, "VGS")
            if not grid[0] - SNAP <= vgs <= grid[-1] + SNAP:
                raise KadriError(f"{self.name}: VGS {vgs:g} V is outside the table ({grid[0]:g} to {grid[-1]:g} V)")
            return self._row(parts, min(max(vgs, grid[0]), grid[-1]))

        currents = self._grid(parts, "id")
        if id is not None:
            target = _number(id, "drain current")
            if not currents[0] <= target <= currents[-1]:
                raise KadriError(f"{self.name}: {target:.4g} A is outside the current range at L = {length:g} um, "
                                 f"VDS = {vds:g} V ({currents[0]:.4g} to {currents[-1]:.4g} A)")
            index = bisect.bisect_left(currents, target)
            if currents[index] == target:
                return self._row(parts, grid[index])
            found = self._solve(lambda point: self._current_and_gm(parts, point)[0], target,
                                grid[index - 1], grid[index])
            return self._row(parts, found)

        # The weak-inversion plateau gives two VGS for one gm/ID near its
        # peak. We take the strong-inversion side, where sizing works.
        target = _number(gm_id, "gm/ID")
        ratios = [gm / current for gm, current in zip(self._grid(parts, "gm"), currents)]
        peak = max(range(len(ratios)), key=ratios.__getitem__)
        if not ratios[-1] <= target <= ratios[peak]:
            raise KadriError(f"{self.name}: gm/ID {target:g} is outside the range at L = {length:g} um, "
                             f"VDS = {vds:g} V ({ratios[-1]:.4g} at the top VGS to the peak of {ratios[peak]:.4g})")
        if ratios[peak] == target:
            return self._row(parts, grid[peak])
        index = next(index for index in range(peak, len(grid) - 1) if ratios[index] >= target >= ratios[index + 1])
        if ratios[index + 1] == target:
            return self._row(parts, grid[index + 1])

        def ratio(point):
            current, gm = self._current_and_gm(parts, point)
            return gm / current

        found = self._solve(ratio, target, grid[index], grid[index + 1])
        return self._row(parts, found)
