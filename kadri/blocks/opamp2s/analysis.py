import cmath
import math

from kadri.blocks.opamp2s.design import TOPOLOGY, spice_number
from kadri.blocks.opamp2s.netlist import render_netlist, unit_path
from kadri.errors import KadriError
from kadri.spice.runner import Run, run_one

QUANTITIES = ("id", "gm", "gds", "gmb", "vth", "vdsat", "cgg", "cgd", "cdd", "cgso", "cgdo", "cjd", "cdg")
SCALED = ("id", "gm", "gds", "gmb", "cgg", "cgd", "cdd", "cgso", "cgdo", "cjd", "cdg")
NODES = ("out", "xdut.out1", "xdut.n1", "xdut.tail", "ibias", "inp")
PROBE_VOLTS = 0.1
PROBE_HZ = 1e6


def op_deck(design, kit, corner):
    """Follower at the bench common mode, as the dc bench has it, with copies of
    Cc and Rz on their own probes to read their values at the corner."""
    spice = kit.spice
    prints = []
    for name in TOPOLOGY:
        for quantity in QUANTITIES:
            prints.append(spice.op_vector(f"xdut.{unit_path(name)}", TOPOLOGY[name][1], quantity))
    lines = [
        "* opamp2s operating point",
        render_netlist(design, kit),
        "vdd vdd 0 {vdd}",
        f".param ibias = {spice_number(design.ibias, 'A', 'bias'):g}",
        "ibias vdd ibias {ibias}",
        f"vinp inp 0 {design.vcm}",
        "xdut inp out out ibias vdd 0 opamp2s",
        f"cl out 0 {design.cl}",
        "\n".join(spice.cap(f"ccprobe_{index}", "pc", "0", design.cc_side, design.cc_side)
                  for index in range(1, design.cc_plates + 1)),
        "vpc pc 0 dc 0 ac 1",
        spice.res("rzprobe", "pr", "0", "0", design.rz_width, design.rz_length),
        f"vpr pr 0 {PROBE_VOLTS}",
        ".control",
        "op",
    ]
    for index, vector in enumerate(prints):
        lines.append(f"let q{index} = {vector}")
    lines.append("print " + " ".join(f"q{index}" for index in range(len(prints))))
    lines.append("let idd = -i(vdd)")
    lines.append("let irz = -i(vpr)")
    lines.append("print " + " ".join(f"v({node})" for node in NODES) + " idd irz")
    lines += [f"ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}", "let icc = imag(i(vpc))", "print icc", ".endc", ".end", ""]
    return "\n".join(lines), prints


def simulate(kit, corner, deck, folder, mismatch=False, seed=None):
    """Figures of one deck (title line first, no models) at one corner; a failed run raises."""
    result = run_one(Run(name=f"{corner.name}/{deck.splitlines()[0].lstrip('* ')}", folder=folder, deck=deck,
                         kit=kit, corner=corner, mismatch=mismatch, seed=seed))
    if not result.ok:
        raise KadriError(f"ngspice failed in {folder}: {result.error}")
    return result.figures


class OperatingPoint:
    """Unit-finger small-signal values of every device, scaled to the whole device."""

    def __init__(self, design, kit, corner, values, prints):
        self.design, self.kit, self.corner = design, kit, corner
        self.device = {}
        index = 0
        for name in TOPOLOGY:
            fingers = design.devices[name].fingers
            entry = {}
            for quantity in QUANTITIES:
                key = f"q{index}"
                if key not in values:
                    raise KadriError(f"operating point at {corner.name}: {prints[index]} was not printed")
                value = values[key]
                if quantity in SCALED:
                    value = abs(value) * fingers
                elif quantity == "vdsat":
                    value = abs(value)
                entry[quantity] = value
                index += 1
            # the models report intrinsic charges only, so the overlaps and
            # the drain junction are added to the node capacitances
            entry["cgate"] = entry["cgg"] + entry["cgso"] + entry["cgdo"]
            entry["cdrain"] = entry["cdd"] + entry["cgdo"] + entry["cjd"]
            self.device[name] = entry
        try:
            self.node = {node: values[f"v({node})"] for node in NODES}
            self.idd = values["idd"]
            self.rz = PROBE_VOLTS / values["irz"]
            self.cc = abs(values["icc"]) / (2 * math.pi * PROBE_HZ)
        except KeyError as error:
            raise KadriError(f"operating point at {corner.name}: {error} was not printed") from error

    def vds(self, name):
        """Drain-source voltage magnitude of a device at this point."""
        node, vdd = self.node, self.corner.vdd
        tail, n1, out1, out = node["xdut.tail"], node["xdut.n1"], node["xdut.out1"], node["out"]
        return {"m1": n1 - tail, "m2": out1 - tail, "m3": vdd - n1, "m4": vdd - out1, "m5": tail,
                "m6": vdd - out, "m7": out, "m8": node["ibias"]}[name]


def operating_point(design, kit, corner, folder):
    deck, prints = op_deck(design, kit, corner)
    values = simulate(kit, corner, deck, folder)
    return OperatingPoint(design, kit, corner, values, prints)


def model_key(corner):
    """Corners of one key read the same model files; they differ in temperature, supply and reference."""
    return corner.process, corner.res, corner.cap


def group_deck(design, kit, corners):
    """The operating-point deck of several corners of one model key, one after another in one
    ngspice process: each sets its temperature, supply and reference, then runs the operating
    point and the probes' AC point, and prints its values under its own index."""
    if len({model_key(corner) for corner in corners}) != 1:
        raise KadriError("a group deck takes corners of one process and one passive corner only")
    deck, prints = op_deck(design, kit, corners[0])
    head = deck[:deck.index(".control")]
    default = spice_number(design.ibias, "A", "bias")
    lines = [head.rstrip("\n"), ".control"]
    for member, corner in enumerate(corners):
        ibias = dict(corner.params).get("ibias", default)
        unknown = sorted(name for name, _ in corner.params if name != "ibias")
        if unknown:
            raise KadriError(f"corner {corner.name}: the operating point cannot set {', '.join(unknown)}")
        lines += [f"option temp = {corner.temp:g}", f"alter vdd dc = {corner.vdd:g}",
                  f"alter ibias dc = {ibias:g}", "op"]
        names = [f"q{index}_{member}" for index in range(len(prints))]
        lines += [f"let {name} = {vector}" for name, vector in zip(names, prints)]
        lines.append("print " + " ".join(names))
        nodes = [f"n{index}_{member}" for index in range(len(NODES))]
        lines += [f"let {name} = v({node})" for name, node in zip(nodes, NODES)]
        lines += [f"let idd_{member} = -i(vdd)", f"let irz_{member} = -i(vpr)"]
        lines.append("print " + " ".join(nodes) + f" idd_{member} irz_{member}")
        lines += [f"ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}", f"let icc_{member} = imag(i(vpc))", f"print icc_{member}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), prints


def group_operating_points(design, kit, corners, folder):
    """OperatingPoint of every corner of one model key, from one run."""
    deck, prints = group_deck(design, kit, corners)
    values = simulate(kit, corners[0], deck, folder)
    points = []
    for member, corner in enumerate(corners):
        own = {f"q{index}": values.get(f"q{index}_{member}") for index in range(len(prints))}
        own.update({f"v({node})": values.get(f"n{index}_{member}") for index, node in enumerate(NODES)})
        own.update({name: values.get(f"{name}_{member}") for name in ("idd", "irz", "icc")})
        missing = sorted(name for name, value in own.items() if value is None)
        if missing:
            raise KadriError(f"operating point at {corner.name}: {', '.join(missing[:3])} not printed in {folder}")
        points.append(OperatingPoint(design, kit, corner, own, prints))
    return points


def _solve(matrix, vector):
    """Gaussian elimination with partial pivoting, for the few nodes here."""
    size = len(vector)
    rows = [list(row) + [value] for row, value in zip(matrix, vector)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if abs(rows[pivot][column]) == 0:
            raise KadriError("small-signal matrix is singular")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(column + 1, size):
            factor = rows[row][column] / rows[column][column]
            for index in range(column, size + 1):
                rows[row][index] -= factor * rows[column][index]
    result = [0.0] * size
    for row in reversed(range(size)):
        total = rows[row][size] - sum(rows[row][index] * result[index] for index in range(row + 1, size))
        result[row] = total / rows[row][row]
    return result


def first_stage(op, vinp, vinn):
    """DC small-signal output of the first stage (nodes tail, n1, out1), body effect included."""
    d = op.device
    g1, g2, g3, g4, g5 = (d[name] for name in ("m1", "m2", "m3", "m4", "m5"))
    # unknowns: vt, va (n1), vb (out1); currents into drains positive
    matrix = [
        # tail: i1 + i2 = gds5 vt
        [-(g1["gm"] + g1["gmb"] + g1["gds"]) - (g2["gm"] + g2["gmb"] + g2["gds"]) - g5["gds"],
         g1["gds"], g2["gds"]],
        # n1: i1 + (gm3 + gds3) va = 0
        [-(g1["gm"] + g1["gmb"] + g1["gds"]), g1["gds"] + g3["gm"] + g3["gds"], 0.0],
        # out1: i2 + gm4 va + gds4 vb = 0
        [-(g2["gm"] + g2["gmb"] + g2["gds"]), g4["gm"], g2["gds"] + g4["gds"]],
    ]
    vector = [-(g1["gm"] * vinn + g2["gm"] * vinp), -g1["gm"] * vinn, -g2["gm"] * vinp]
    return _solve(matrix, vector)[2]


# the loop model's nodes in the order of its matrix, as wiring names them
WIRED = ("tail", "n1", "out1", "cz", "OUT")


def loop_response(op, cl):
    """Loop gain of the follower from the small-signal model of the whole
    op-amp (tail, mirror node, first-stage output, the node between Cc and
    Rz, OUT and INN), taken as the loop bench takes it: a voltage and a
    current injected in the OUT to INN wire, combined by Middlebrook's formula.
    The INN side loads OUT through the pair's gate capacitance, which costs
    about 10 degrees against a bare voltage injection."""
    d = op.device
    m1, m2, m3, m4, m5, m6, m7 = (d[name] for name in ("m1", "m2", "m3", "m4", "m5", "m6", "m7"))
    cgd1 = m1["cgd"] + m1["cgdo"]
    cgd6 = m6["cgd"] + m6["cgdo"]
    cgs1 = m1["cgate"] - cgd1
    cgs2 = m2["cgate"] - m2["cgd"] - m2["cgdo"]
    ctail = m5["cdrain"]
    cn1 = m3["cgate"] + m4["cgate"] + m3["cdrain"] + m1["cdrain"] - cgd1
    c1 = m6["cgate"] - cgd6 + m2["cdrain"] + m4["cdrain"]
    c2 = cl + m6["cdrain"] - m6["cgdo"] + m7["cdrain"]
    cc, gz = op.cc, 1 / op.rz

    # wiring of the extracted layout, when the design carries it: each
    # node to ground, and between two nodes where the key is "a-b"
    wiring = op.design.wiring
    ctail += wiring.get("tail", 0.0)
    cn1 += wiring.get("n1", 0.0)
    c1 += wiring.get("out1", 0.0)
    c2 += wiring.get("OUT", 0.0)
    cz = wiring.get("cz", 0.0)
    couplings = [(WIRED.index(a), WIRED.index(b), value) for a, b, value in
                 (key.split("-") + [value] for key, value in wiring.items() if "-" in key)]

    def solve(s, voltage):
        # The drain charge follows the gate (the transcapacitance Cdg), which
        # delays each gm; it costs the large weak-inversion devices here about
        # ten degrees at the unity-gain frequency.
        gm = {name: d[name]["gm"] - s * d[name]["cdg"] for name in ("m1", "m2", "m3", "m4", "m6")}
        k1 = gm["m1"] + m1["gmb"] + m1["gds"]
        k2 = gm["m2"] + m2["gmb"] + m2["gds"]
        # unknowns: tail, n1, out1, cz, OUT, INN, wire current from OUT to INN
        matrix = [
            [k1 + k2 + m5["gds"] + s * (cgs1 + cgs2 + ctail), -m1["gds"], -m2["gds"], 0, 0,
             -gm["m1"] - s * cgs1, 0],
            [-k1, m1["gds"] + gm["m3"] + m3["gds"] + s * (cn1 + cgd1), 0, 0, 0, gm["m1"] - s * cgd1, 0],
            [-k2, gm["m4"], m2["gds"] + m4["gds"] + s * (c1 + cc + cgd6), -s * cc, -s * cgd6, 0, 0],
            [0, 0, -s * cc, s * (cc + cz) + gz, -gz, 0, 0],
            [0, 0, gm["m6"] - s * cgd6, -gz, m6["gds"] + m7["gds"] + gz + s * (c2 + cgd6), 0, 1],
            [-s * cgs1, -s * cgd1, 0, 0, 0, s * (cgs1 + cgd1), -1],
            [0, 0, 0, 0, -1, 1, 0],
        ]
        for a, b, value in couplings:
            matrix[a][a] += s * value
            matrix[b][b] += s * value
            matrix[a][b] -= s * value
            matrix[b][a] -= s * value
        vector = [0, 0, 0, 0, 0, 0, 1] if voltage else [0, 0, 0, 0, 0, 1, 0]
        return _solve(matrix, vector)

    def gain(omega):
        s = 1j * omega
        volts = solve(s, True)
        forward_voltage = -volts[4] / volts[5]
        wire = solve(s, False)[6]
        forward_current = -wire / (1 + wire)
        return (forward_voltage * forward_current - 1) / (forward_voltage + forward_current + 2)

    dc = abs(gain(1e-3))
    if dc < 1:
        raise KadriError("loop gain is under one at DC")
    low, high = 1e-3, 1e13
    for _ in range(80):
        middle = math.sqrt(low * high)
        if abs(gain(middle)) > 1:
            low = middle
        else:
            high = middle
    omega = math.sqrt(low * high)
    phase = math.degrees(cmath.phase(gain(omega)))
    margin = 180 + phase if phase <= 0 else phase - 180
    a1 = abs(first_stage(op, 0.5, -0.5))
    gm6 = m6["gm"]
    return dict(a1=a1, a2=gm6 / (m6["gds"] + m7["gds"]), c1=c1, c2=c2, zero=1 / (cc * (1 / gm6 - op.rz)),
                dc=dc, ugb_hz=omega / (2 * math.pi), pm_deg=margin)


def predict(op, sigma_unit):
    """Predicted figures at one corner from its operating point and the measured
    unit-finger threshold spread (sigma_unit[name], V)."""
    design, corner, d = op.design, op.corner, op.device
    cl = spice_number(design.cl, "F", "load")
    ibias = dict(corner.params).get("ibias", spice_number(design.ibias, "A", "bias"))
    loop = loop_response(op, cl)
    adm = first_stage(op, 0.5, -0.5)
    acm = first_stage(op, 1.0, 1.0)
    a2 = loop["a2"]
    out1, n1 = op.node["xdut.out1"], op.node["xdut.n1"]
    sigma_pair = sigma_unit["m1"] * math.sqrt(2 / design.devices["m1"].fingers)
    sigma_load = sigma_unit["m3"] * math.sqrt(2 / design.devices["m3"].fingers)
    ratio = d["m3"]["gm"] / d["m1"]["gm"]
    vgs1 = op.node["inp"] - op.node["xdut.tail"]
    vsg3 = corner.vdd - n1
    # In weak inversion VTN sits above VGS1 - VDSAT1, so the top edge is taken
    # where M1 keeps its VDSAT, not where it would reach VTN.
    window = (vgs1 + d["m5"]["vdsat"], corner.vdd - vsg3 + vgs1 - d["m1"]["vdsat"])
    margins = {}
    for name in TOPOLOGY:
        margins[name] = op.vds(name) - d[name]["vdsat"]
    unit = d["m8"]["id"] / design.devices["m8"].fingers
    ratios = {
        "m5": d["m5"]["id"] / (unit * design.devices["m5"].fingers) - 1,
        "m7": d["m7"]["id"] / (unit * design.devices["m7"].fingers) - 1,
        "m4": d["m4"]["id"] / d["m3"]["id"] * design.devices["m3"].fingers / design.devices["m4"].fingers - 1,
    }
    return {
        "gain1_db": 20 * math.log10(abs(adm)),
        "gain2_db": 20 * math.log10(a2),
        "gain_db": 20 * math.log10(abs(adm) * a2),
        "ugb_mhz": loop["ugb_hz"] / 1e6,
        "pm_deg": loop["pm_deg"],
        "cmrr_db": 20 * math.log10(abs(adm / acm)),
        "vos_sys_mv": (out1 - n1) / abs(adm) * 1e3,
        "vos_sigma_mv": math.hypot(sigma_pair, ratio * sigma_load) * 1e3,
        "slew_vus": min(d["m5"]["id"] / op.cc, d["m7"]["id"] / (cl + op.cc)) / 1e6,
        "idd_ua": op.idd * 1e6,
        "icmr_lo_v": window[0],
        "icmr_hi_v": window[1],
        "cc_pf": op.cc * 1e12,
        "rz_kohm": op.rz / 1e3,
        "margins": margins,
        "ratios": ratios,
        "loop": loop,
        "ibias": ibias,
    }


SPREAD_UNITS = 100


def spread_deck(kit, corner, polarity, length, current, count=SPREAD_UNITS):
    """Diode-connected unit fingers, each on its own current source; with the
    kit's mismatch on, the spread of their gate voltages is the unit's threshold
    spread at that current."""
    spice = kit.spice
    rail = "0" if polarity == "n" else "vdd"
    # a shunt on every node keeps the solver away from a singular start
    lines = ["* unit finger gate-voltage spread", ".option rshunt=1e12", "vdd vdd 0 {vdd}"]
    for index in range(count):
        node = f"g{index}"
        lines.append(spice.mos(f"u{index}", polarity, node, node, rail, rail, kit.unit_width, length))
        if polarity == "n":
            lines.append(f"i{index} vdd {node} {current:g}")
        else:
            lines.append(f"i{index} {node} 0 {current:g}")
    lines += [".control", "op"]
    lines += [f"print v(g{index})" for index in range(count)]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def unit_spread(kit, corner, polarity, length, current, folder, seed=1, count=SPREAD_UNITS):
    """Sample standard deviation of the gate voltage of one unit finger, V."""
    values = simulate(kit, corner, spread_deck(kit, corner, polarity, length, current, count), folder,
                      mismatch=True, seed=seed)
    volts = []
    for index in range(count):
        key = f"v(g{index})"
        if key not in values:
            raise KadriError(f"unit spread at {corner.name}: {key} was not printed")
        volts.append(values[key])
    mean = sum(volts) / count
    return math.sqrt(sum((value - mean) ** 2 for value in volts) / (count - 1))
