"""Our own measurement of the ihp-sg13g2 rules LU.b and wide-metal spacing on one flattened cell."""

import argparse
import heapq
import math
import sys
from collections import defaultdict
from dataclasses import dataclass
from itertools import combinations

import klayout.db as db

from kadri.checks.extract import CheckFailure, read_layout
from kadri.errors import KadriError

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
IND = (27, 0)

TIE_REACH = 20.0  # um, rule LU.b


@dataclass(frozen=True)
class SpacingRule:
    name: str
    layer: tuple
    space: float            # um, smallest space allowed
    width: float            # um, the rule holds beside a line wider than this
    run: float              # um, over a parallel run longer than this
    marker: tuple = None    # layer whose area never counts as a wide line

    @property
    def reach(self):
        """How far we look for a neighbour, so a passing cell still shows its closest pair."""
        return 2 * self.space


# values of sg13g2_tech_default.json
SPACING_RULES = (
    SpacingRule("M1.e", (8, 0), 0.22, 0.3, 1.0),
    SpacingRule("M1.f", (8, 0), 0.6, 10.0, 10.0),
    *(rule for number, layer in ((2, 10), (3, 30), (4, 50), (5, 67))
      for rule in (SpacingRule(f"M{number}.e", (layer, 0), 0.24, 0.39, 1.0),
                   SpacingRule(f"M{number}.f", (layer, 0), 0.6, 10.0, 10.0))),
    SpacingRule("TM2.bR", (134, 0), 5.0, 5.0, 50.0, marker=IND),
)


@dataclass
class Result:
    cell: str
    rule: str
    limit: float            # um
    failed: bool
    text: str
    worst: float = None     # um, None when the rule found nothing to judge
    where: tuple = None     # um
    tie: tuple = None       # um, nearest point of the nearest tie (LU.b)
    width: float = None     # um, the wide line beside the worst space
    run: float = None       # um, parallel run of the worst space
    violations: int = 0

    def line(self):
        return f"{'FAIL ' if self.failed else ''}{self.cell} {self.rule}: {self.text}"


def _point(x, y):
    return f"({x:.3f}, {y:.3f})"


def _flat(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def _dbu_count(value, dbu, what):
    count = value / dbu
    if abs(count - round(count)) > 1e-6:
        raise KadriError(f"{what} of {value} um is not a whole number of database units ({dbu} um)")
    return round(count)


# Distances

def _segment_nearest(x, y, segment):
    x1, y1, x2, y2 = segment
    dx = x2 - x1
    dy = y2 - y1
    t = ((x - x1) * dx + (y - y1) * dy) / (dx * dx + dy * dy)
    t = min(1.0, max(0.0, t))
    nx = x1 + t * dx
    ny = y1 + t * dy
    return math.hypot(x - nx, y - ny), (nx, ny)


def _nearest_tie(x, y, segments):
    best = (math.inf, None)
    for segment in segments:
        found = _segment_nearest(x, y, segment)
        if found[0] < best[0]:
            best = found
    return best


def _box_point(box, x, y):
    xl, yl, xh, yh = box
    return math.hypot(max(xl - x, 0.0, x - xh), max(yl - y, 0.0, y - yh))


def _crosses_box(box, segment):
    xl, yl, xh, yh = box
    x1, y1, x2, y2 = segment
    low, high = 0.0, 1.0
    for start, step, lower, upper in ((x1, x2 - x1, xl, xh), (y1, y2 - y1, yl, yh)):
        if step == 0:
            if start < lower or start > upper:
                return False
            continue
        a = (lower - start) / step
        b = (upper - start) / step
        if a > b:
            a, b = b, a
        low = max(low, a)
        high = min(high, b)
        if low > high:
            return False
    return True


def _box_segment(box, segment):
    if _crosses_box(box, segment):
        return 0.0
    x1, y1, x2, y2 = segment
    xl, yl, xh, yh = box
    found = min(_box_point(box, x1, y1), _box_point(box, x2, y2))
    for x, y in ((xl, yl), (xl, yh), (xh, yl), (xh, yh)):
        found = min(found, _segment_nearest(x, y, segment)[0])
    return found


def _bbox(points):
    xs = [x for x, _ in points]
    ys = [y for _, y in points]
    return min(xs), min(ys), max(xs), max(ys)


class _Grid:
    """Tie edges binned on a square grid for neighbourhood queries."""

    def __init__(self, segments):
        self.segments = segments
        xl, yl, xh, yh = _bbox([(s[0], s[1]) for s in segments] + [(s[2], s[3]) for s in segments])
        self.step = max(1000.0, max(xh - xl, yh - yl) / max(1.0, math.sqrt(len(segments))))
        self.cells = defaultdict(list)
        for index, (x1, y1, x2, y2) in enumerate(segments):
            for i in range(self._bin(min(x1, x2)), self._bin(max(x1, x2)) + 1):
                for j in range(self._bin(min(y1, y2)), self._bin(max(y1, y2)) + 1):
                    self.cells[i, j].append(index)
        self.low = (self._bin(xl), self._bin(yl))
        self.high = (self._bin(xh), self._bin(yh))

    def _bin(self, value):
        return math.floor(value / self.step)

    def near(self, box, reach):
        found = set()
        for i in range(max(self.low[0], self._bin(box[0] - reach)), min(self.high[0], self._bin(box[2] + reach)) + 1):
            for j in range(max(self.low[1], self._bin(box[1] - reach)),
                           min(self.high[1], self._bin(box[3] + reach)) + 1):
                found.update(self.cells.get((i, j), ()))
        return [self.segments[index] for index in sorted(found)]

    def covers(self, box, reach):
        return (self._bin(box[0] - reach) <= self.low[0] and self._bin(box[1] - reach) <= self.low[1]
                and self._bin(box[2] + reach) >= self.high[0] and self._bin(box[3] + reach) >= self.high[1])


# Farthest point of the N+ area from the ties

TOLERANCE = 1e-7        # dbu
SMALLEST = 1e-3         # dbu, a piece this small is judged at its corners
PRIMITIVES = 10         # lines and corners a piece is solved with, past that it is split
BUDGET = 200000         # pieces looked at before we give up


class _Undecided(Exception):
    pass


def _facing(piece, segments):
    """Tie edges with some of the piece on their outer side.

    Merged tie edges run with the tie on their right. A point strictly on the
    inner side of an edge's line has its nearest tie point on another edge, so
    such edges are dropped, which keeps the far side of a guard ring out.
    """
    kept = []
    for segment in segments:
        x1, y1, x2, y2 = segment
        if any((x - x1) * (y1 - y2) + (y - y1) * (x2 - x1) >= 0 for x, y in piece):
            kept.append(segment)
    return kept


def _bound(piece, segments):
    """Upper bound of the tie distance over the piece, and the tie edges that can be nearest in it."""
    segments = _facing(piece, segments)
    if not segments:
        return math.inf, segments
    bound = min(max(_segment_nearest(x, y, segment)[0] for x, y in piece) for segment in segments)
    box = _bbox(piece)
    return bound, [segment for segment in segments if _box_segment(box, segment) <= bound + TOLERANCE]


def _clip(piece, axis, cut, keep_low):
    sign = 1 if keep_low else -1
    out = []
    for index, here in enumerate(piece):
        there = piece[index - 1]
        inside_here = sign * (cut - here[axis]) >= 0
        inside_there = sign * (cut - there[axis]) >= 0
        if inside_here != inside_there:
            t = (cut - there[axis]) / (here[axis] - there[axis])
            crossing = [there[0] + t * (here[0] - there[0]), there[1] + t * (here[1] - there[1])]
            crossing[axis] = cut
            out.append(tuple(crossing))
        if inside_here:
            out.append(here)
    return out


def _halves(piece):
    xl, yl, xh, yh = _bbox(piece)
    axis = 0 if xh - xl >= yh - yl else 1
    cut = (xl + xh) / 2 if axis == 0 else (yl + yh) / 2
    return [half for half in (_clip(piece, axis, cut, True), _clip(piece, axis, cut, False)) if len(half) >= 3]


def _primitives(piece, segments, bound):
    """Tie edge lines (unit normal and offset) and tie corners that can be nearest in the piece."""
    box = _bbox(piece)
    lines = {}
    corners = set()
    for x1, y1, x2, y2 in segments:
        length = math.hypot(x2 - x1, y2 - y1)
        a = (y1 - y2) / length
        b = (x2 - x1) / length
        c = a * x1 + b * y1
        if a < -1e-12 or (abs(a) <= 1e-12 and b < 0):
            a, b, c = -a, -b, -c
        lines[round(a, 12), round(b, 12), round(c, 6)] = (a, b, c)
        for x, y in ((x1, y1), (x2, y2)):
            if _box_point(box, x, y) <= bound + TOLERANCE:
                corners.add((x, y))
    return list(lines.values()), sorted(corners)


def _roots(a, b, c):
    """Real roots of a t^2 + 2 b t + c = 0, a tangent root kept against rounding."""
    scale = abs(a) + abs(b) + abs(c)
    if scale == 0:
        return []
    if abs(a) <= 1e-12 * scale:
        return [] if abs(b) <= 1e-12 * scale else [-c / (2 * b)]
    disc = b * b - a * c
    if disc < 0:
        if disc < -1e-9 * (b * b + abs(a * c)):
            return []
        disc = 0.0
    root = math.sqrt(disc)
    q = -(b + math.copysign(root, b))
    if q == 0:
        return [0.0]
    return [q / a, c / q]


def _equal_along(origin, direction, first, second):
    """Parameters t where origin + t direction is as far from one primitive as from the other."""
    kinds = (len(first), len(second))
    ox, oy = origin
    ux, uy = direction
    if kinds == (3, 3):
        (a1, b1, c1), (a2, b2, c2) = first, second
        alpha1 = a1 * ox + b1 * oy - c1
        beta1 = a1 * ux + b1 * uy
        alpha2 = a2 * ox + b2 * oy - c2
        beta2 = a2 * ux + b2 * uy
        found = []
        for sign in (1, -1):
            slope = beta1 - sign * beta2
            if abs(slope) > 1e-12:
                found.append((sign * alpha2 - alpha1) / slope)
        return found
    if kinds == (2, 2):
        w1 = (ox - first[0], oy - first[1])
        w2 = (ox - second[0], oy - second[1])
        slope = 2 * (ux * (w1[0] - w2[0]) + uy * (w1[1] - w2[1]))
        if abs(slope) <= 1e-12:
            return []
        return [(w2[0] ** 2 + w2[1] ** 2 - w1[0] ** 2 - w1[1] ** 2) / slope]
    line, corner = (first, second) if len(first) == 3 else (second, first)
    a, b, c = line
    alpha = a * ox + b * oy - c
    beta = a * ux + b * uy
    wx, wy = ox - corner[0], oy - corner[1]
    return _roots(beta * beta - ux * ux - uy * uy, alpha * beta - wx * ux - wy * uy,
                  alpha * alpha - wx * wx - wy * wy)


def _bisectors(first, second):
    """Lines (origin, direction) of points as far from one primitive as from the other, if straight."""
    if len(first) == 3 and len(second) == 3:
        pairs = [(first[0] - sign * second[0], first[1] - sign * second[1], first[2] - sign * second[2])
                 for sign in (1, -1)]
    elif len(first) == 2 and len(second) == 2:
        pairs = [(2 * (second[0] - first[0]), 2 * (second[1] - first[1]),
                  second[0] ** 2 + second[1] ** 2 - first[0] ** 2 - first[1] ** 2)]
    else:
        return []
    found = []
    for kx, ky, e in pairs:
        norm = kx * kx + ky * ky
        if norm > 1e-18:
            found.append(((kx * e / norm, ky * e / norm), (-ky, kx)))
    return found


def _inside(piece, x, y):
    area = sum(piece[i - 1][0] * piece[i][1] - piece[i][0] * piece[i - 1][1] for i in range(len(piece)))
    sense = 1 if area > 0 else -1
    for index, (qx, qy) in enumerate(piece):
        px, py = piece[index - 1]
        length = math.hypot(qx - px, qy - py)
        if sense * ((qx - px) * (y - py) - (qy - py) * (x - px)) < -1e-6 * length:
            return False
    return True


def _candidates(piece, lines, corners):
    """Points of the piece where the tie distance can peak.

    The distance is the least of the distances to tie edge lines and corners.
    Its maximum over a convex piece is at a piece corner, where two of them
    are equal on a piece edge, or where three of them are equal inside.
    """
    ox, oy = (sum(x for x, _ in piece) / len(piece), sum(y for _, y in piece) / len(piece))
    local = [(x - ox, y - oy) for x, y in piece]
    shifted = [(a, b, c - a * ox - b * oy) for a, b, c in lines] + [(x - ox, y - oy) for x, y in corners]
    found = list(local)
    for first, second in combinations(shifted, 2):
        for index, (qx, qy) in enumerate(local):
            px, py = local[index - 1]
            for t in _equal_along((px, py), (qx - px, qy - py), first, second):
                if -1e-9 <= t <= 1 + 1e-9:
                    found.append((px + t * (qx - px), py + t * (qy - py)))
    for trio in combinations(shifted, 3):
        for i, j, k in ((0, 1, 2), (0, 2, 1), (1, 2, 0)):
            for origin, direction in _bisectors(trio[i], trio[j]):
                for t in _equal_along(origin, direction, trio[i], trio[k]):
                    point = (origin[0] + t * direction[0], origin[1] + t * direction[1])
                    if _inside(local, *point):
                        found.append(point)
    return [(x + ox, y + oy) for x, y in found]


def _farthest(pieces, segments):
    """Greatest distance from any point of the pieces to the nearest tie edge, with where and the tie point."""
    grid = _Grid(segments)
    best = [-1.0, None, None]
    queue = []
    order = 0

    def judge(points, near):
        for x, y in points:
            distance, tie = _nearest_tie(x, y, near)
            if distance > best[0]:
                best[:] = [distance, (x, y), tie]

    def push(piece, near):
        nonlocal order
        bound, near = _bound(piece, near)
        if not near:
            raise _Undecided(f"no tie edge faces the N+ area at {piece[0]}")
        judge([(sum(x for x, _ in piece) / len(piece), sum(y for _, y in piece) / len(piece))], near)
        if bound > best[0] + TOLERANCE:
            order += 1
            heapq.heappush(queue, (-bound, order, piece, near))

    for piece in pieces:
        box = _bbox(piece)
        reach = grid.step
        near = _facing(piece, grid.near(box, reach))
        while not near and not grid.covers(box, reach):
            reach *= 2
            near = _facing(piece, grid.near(box, reach))
        if not near:
            raise _Undecided(f"no tie edge faces the N+ area at {piece[0]}")
        push(piece, grid.near(box, _bound(piece, near)[0]))

    steps = 0
    while queue:
        bound, _, piece, near = heapq.heappop(queue)
        if -bound <= best[0] + TOLERANCE:
            break
        steps += 1
        if steps > BUDGET:
            raise _Undecided(f"the search stopped after {BUDGET} pieces")
        lines, corners = _primitives(piece, near, -bound)
        xl, yl, xh, yh = _bbox(piece)
        if math.hypot(xh - xl, yh - yl) < SMALLEST:
            judge(piece, near)
        elif len(lines) + len(corners) <= PRIMITIVES:
            judge(_candidates(piece, lines, corners), near)
        else:
            for half in _halves(piece):
                push(half, near)
    return best


# LU.b

def _latchup(layout, top):
    dbu = layout.dbu
    activ = _flat(layout, top, ACTIV)
    outside = activ - _flat(layout, top, NWELL)
    psd = _flat(layout, top, PSD)
    nplus = (outside - psd).merged()
    ties = (outside & psd).merged()
    result = Result(top.name, "LU.b", TIE_REACH, False, "")
    if nplus.is_empty():
        result.text = "no N+ Activ outside NWell, nothing to judge"
        return result
    if ties.is_empty():
        box = next(nplus.each()).bbox()
        result.failed = True
        result.where = (box.center().x * dbu, box.center().y * dbu)
        result.text = (f"{nplus.count()} N+ Activ area(s) outside NWell, one at {_point(*result.where)} um, "
                       "and no pSD tie outside NWell")
        return result

    segments = [(float(edge.p1.x), float(edge.p1.y), float(edge.p2.x), float(edge.p2.y))
                for edge in ties.edges().each() if edge.length() > 0]
    pieces = [[(float(point.x), float(point.y)) for point in polygon.each_point_hull()]
              for polygon in nplus.decompose_trapezoids_to_region().each()]
    try:
        distance, worst, tie = _farthest(pieces, segments)
    except _Undecided as error:
        result.failed = True
        result.text = f"undecided, {error}"
        return result

    result.worst = distance * dbu
    result.where = (worst[0] * dbu, worst[1] * dbu)
    result.tie = (tie[0] * dbu, tie[1] * dbu)
    result.failed = distance > TIE_REACH / dbu + TOLERANCE
    result.violations = int(result.failed)
    result.text = (f"worst {result.worst:.3f} um from {_point(*result.where)} to the tie at "
                   f"{_point(*result.tie)}, limit {TIE_REACH:g} um")
    return result


# Wide-line spacing

def _run(metal_edge, wide_edge):
    """Span of the two edges along the wide edge, as positions on its direction."""
    length = wide_edge.length()
    ux = (wide_edge.p2.x - wide_edge.p1.x) / length
    uy = (wide_edge.p2.y - wide_edge.p1.y) / length
    spans = []
    for edge in (metal_edge, wide_edge):
        ends = sorted(point.x * ux + point.y * uy for point in (edge.p1, edge.p2))
        spans.append(ends)
    return (ux, uy), max(spans[0][0], spans[1][0]), min(spans[0][1], spans[1][1])


def _at(edge, direction, position):
    """Point of the edge's line whose position along the direction is the one given."""
    ux, uy = direction
    dx = edge.p2.x - edge.p1.x
    dy = edge.p2.y - edge.p1.y
    along = dx * ux + dy * uy
    t = (position - (edge.p1.x * ux + edge.p1.y * uy)) / along
    return edge.p1.x + t * dx, edge.p1.y + t * dy


def _free(low, high, blocked):
    """Parts of [low, high] outside every blocked span."""
    parts = []
    for start, end in sorted(blocked):
        if start > low:
            parts.append((low, min(start, high)))
        low = max(low, end)
        if low >= high:
            break
    if low < high:
        parts.append((low, high))
    return [(start, end) for start, end in parts if end > start]


class _Polygons:
    """Merged polygons of one layer, found by a point in them."""

    def __init__(self, region):
        self.region = region
        self.polygons = None

    def _index(self):
        self.polygons = list(self.region.each())
        box = self.region.bbox()
        self.step = max(1000, max(box.width(), box.height()) // max(1, math.isqrt(len(self.polygons))))
        self.cells = defaultdict(list)
        for index, polygon in enumerate(self.polygons):
            box = polygon.bbox()
            for i in range(box.left // self.step, box.right // self.step + 1):
                for j in range(box.bottom // self.step, box.top // self.step + 1):
                    self.cells[i, j].append(index)

    def at(self, point):
        if self.polygons is None:
            self._index()
        for index in self.cells.get((point.x // self.step, point.y // self.step), ()):
            if self.polygons[index].inside(point):
                return self.polygons[index]
        return None

    def behind(self, edge):
        """The polygon on the inner side of an edge of it, and the unit normal into it."""
        length = edge.length()
        normal = ((edge.p2.y - edge.p1.y) / length, -(edge.p2.x - edge.p1.x) / length)
        x = (edge.p1.x + edge.p2.x) / 2
        y = (edge.p1.y + edge.p2.y) / 2
        for sign in (1, -1):
            polygon = self.at(db.Point(round(x + sign * normal[0]), round(y + sign * normal[1])))
            if polygon is not None:
                return polygon, (sign * normal[0], sign * normal[1])
        return None, normal


def _width(polygon, point, direction):
    """Width of the polygon across the point, measured along the direction into it."""
    x, y = point
    crossings = []
    contours = [list(polygon.each_point_hull())]
    contours += [list(polygon.each_point_hole(hole)) for hole in range(polygon.holes())]
    for points in contours:
        for index, end in enumerate(points):
            start = points[index - 1]
            ex = end.x - start.x
            ey = end.y - start.y
            det = direction[1] * ex - direction[0] * ey
            if abs(det) < 1e-12:
                continue
            rx = start.x - x
            ry = start.y - y
            t = (ry * ex - rx * ey) / det
            s = (direction[0] * ry - direction[1] * rx) / det
            if t > 0.5 and -1e-9 <= s <= 1 + 1e-9:
                crossings.append(t)
    return min(crossings) if crossings else None


def _spacing(layout, top, rule):
    dbu = layout.dbu
    space = _dbu_count(rule.space, dbu, f"{rule.name} space")
    half = _dbu_count(rule.width / 2, dbu, f"{rule.name} half width")
    run = _dbu_count(rule.run, dbu, f"{rule.name} run")
    reach = _dbu_count(rule.reach, dbu, f"{rule.name} reach")
    result = Result(top.name, rule.name, rule.space, False, "")
    nothing = (f"no line wider than {rule.width:g} um beside another within {rule.reach:g} um "
               f"over a run above {rule.run:g} um, nothing to judge")

    metal = _flat(layout, top, rule.layer)
    source = metal - _flat(layout, top, rule.marker) if rule.marker else metal
    # Shrinking by half the width and growing back keeps the parts of a
    # Manhattan line wider than the width. A line of exactly the width shrinks
    # to nothing, which needs the half width to be a whole number of dbu.
    wide = source.sized(-half).sized(half)
    if wide.is_empty():
        result.text = nothing
        return result

    # Checked unshielded, because the metal edge lying on a wide edge shields
    # it, so two wide lines side by side would never be paired. Notches of one
    # polygon count, as they do in the kit deck.
    pairs = metal.separation_check(wide, reach, False, db.Region.Projection, None, None, None, False)
    found = []
    for pair in pairs.each():
        direction, low, high = _run(pair.first, pair.second)
        if high - low > run:
            found.append((pair, direction, low, high))

    # another line between the two shields them along the part it covers
    polygons = _Polygons(metal)
    gaps = db.Region()
    for index, (pair, *_) in enumerate(found):
        gaps.insert(db.PolygonWithProperties(pair.polygon(0), {0: index}))
    blocked = defaultdict(list)
    owners = {}
    for piece in gaps.and_(metal, db.Region.NoPropertyConstraint).each():
        index = piece.property(0)
        pair, direction = found[index][:2]
        if index not in owners:
            owners[index] = polygons.behind(pair.second)[0]
        # a narrow stub on the side of the wide line itself does not end the run
        inner = next(db.Region(piece).decompose_trapezoids_to_region().each()).bbox().center()
        if owners[index] is not None and polygons.at(inner) is owners[index]:
            continue
        ends = [point.x * direction[0] + point.y * direction[1] for point in piece.each_point_hull()]
        blocked[index].append((min(ends), max(ends)))

    spaces = {}
    for index, (pair, direction, low, high) in enumerate(found):
        for start, end in _free(low, high, blocked[index]):
            if end - start <= run:
                continue
            middle = (start + end) / 2
            near = _at(pair.second, direction, middle)
            far = _at(pair.first, direction, middle)
            distance = math.hypot(far[0] - near[0], far[1] - near[1])
            centre = ((near[0] + far[0]) / 2, (near[1] + far[1]) / 2)
            key = (round(distance, 3), round(centre[0], 3), round(centre[1], 3), round(end - start, 3))
            spaces.setdefault(key, (distance, end - start, centre, pair.second, near))
    if not spaces:
        result.text = nothing
        return result

    distance, length, centre, edge, near = min(spaces.values(), key=lambda item: (item[0], -item[1], item[2]))
    polygon, inward = polygons.behind(edge)
    width = _width(polygon, near, inward) if polygon is not None else None
    result.worst = distance * dbu
    result.where = (centre[0] * dbu, centre[1] * dbu)
    result.run = length * dbu
    result.width = width * dbu if width is not None else None
    result.violations = sum(1 for item in spaces.values() if item[0] < space)
    result.failed = result.violations > 0
    wide_text = f"{result.width:.3f} um" if result.width is not None else "of unknown width"
    result.text = (f"worst {result.worst:.3f} um at {_point(*result.where)}, wide line {wide_text}, "
                   f"run {result.run:.3f} um, limit {rule.space:g} um")
    if result.failed:
        result.text += f", {result.violations} space(s) under"
    return result


# Entry points

def measure(path, cell=None):
    """LU.b and the wide-line spacing rules of one cell, one Result each."""
    layout, top = read_layout(path, cell)
    return [_latchup(layout, top)] + [_spacing(layout, top, rule) for rule in SPACING_RULES]


def run(path, cell=None, out=print):
    results = measure(path, cell)
    for result in results:
        out(result.line())
    failed = [result.rule for result in results if result.failed]
    if failed:
        raise CheckFailure(f"{results[0].cell}: {', '.join(failed)} failed")
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kadri.checks.ihp_rules",
                                     description="measure LU.b and the wide-metal spacing rules "
                                                 "of ihp-sg13g2 on one cell of a GDS")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to judge (default: the only top cell)")
    args = parser.parse_args(argv)
    try:
        run(args.gds, args.cell)
    except CheckFailure as failure:
        print(f"FAIL: {failure}", file=sys.stderr)
        return 1
    except KadriError as error:
        print(f"kadri: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
