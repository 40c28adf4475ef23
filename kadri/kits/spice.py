import math
import os
import re
import shutil
from pathlib import Path

from kadri.errors import KadriError


def _folder(path):
    from kadri.kits import pdk_root
    folder = pdk_root() / path
    if not folder.is_dir():
        raise KadriError(f"model folder {folder} is missing")
    return folder


def _um(value):
    return f"{value:.6g}"


class Spice:
    """Model set-up and instance lines of one kit for ngspice."""

    def env(self):
        return {"OMP_NUM_THREADS": "1"}

    def prepare(self, folder):
        """Files ngspice needs beside a deck of this kit."""
        spiceinit = Path(folder) / ".spiceinit"
        spiceinit.write_text("set num_threads=1\n")

    def seed_lines(self, seed):
        if seed is None:
            return []
        if isinstance(seed, bool) or not isinstance(seed, int) or seed < 1:
            raise KadriError(f"seed {seed!r} must be a whole number from 1 up")
        return [f".option seed={seed}"]


class Sky130Spice(Spice):
    library = "sky130A/libs.tech/combined"
    nmos = "sky130_fd_pr__nfet_01v8"
    pmos = "sky130_fd_pr__pfet_01v8"
    passive_words = {None: "nom", "high": "high", "low": "low"}
    rescap_words = {None: "typical", "high": "high", "low": "low"}

    def _section(self, name):
        path = _folder(self.library) / "sky130.lib.spice"
        text = path.read_text()
        match = re.search(rf"^\.lib {re.escape(name)}\n(.*?)^\.endl {re.escape(name)}", text, re.M | re.S)
        if not match:
            raise KadriError(f"{path} has no section '{name}'")
        return path.parent, match.group(1)

    def header(self, corner, *, mismatch=False, seed=None):
        """The kit's own library section of the corner's process, with the
        resistor and capacitor parameter files of the corner's passives."""
        for value in (corner.res, corner.cap):
            if value not in self.passive_words:
                raise KadriError(f"corner {corner.name}: sky130 passives are high, low or typical, not {value!r}")
        folder, body = self._section(corner.process + ("_mm" if mismatch else ""))
        res, cap = self.passive_words[corner.res], self.passive_words[corner.cap]
        rescap = f"res_{self.rescap_words[corner.res]}__cap_{self.rescap_words[corner.cap]}"
        body = body.replace("parameters_res_nom.spice", f"parameters_res_{res}.spice")
        body = body.replace("parameters_cap_nom.spice", f"parameters_cap_{cap}.spice")
        body = body.replace("res_typical__cap_typical", rescap)
        lines = [f"* {corner.name}: {corner.process}, {corner.vdd:g} V, {corner.temp:g} C, "
                 f"res {res}, cap {cap}{', mismatch' if mismatch else ''}"]
        for line in body.splitlines():
            line = line.strip()
            if not line or line.startswith("*"):
                continue
            if line.startswith(".include"):
                name = line.split(None, 1)[1].strip().strip('"')
                path = folder / name
                if not path.is_file():
                    raise KadriError(f"model file {path} is missing")
                line = f".include {path}"
            lines.append(line)
        lines += self.seed_lines(seed)
        lines += [f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
        return "\n".join(lines) + "\n"

    def mos(self, name, polarity, drain, gate, source, body, width, length):
        model = self.nmos if polarity == "n" else self.pmos
        return f"X{name} {drain} {gate} {source} {body} {model} w={_um(width)} l={_um(length)}"

    def cap(self, name, top, bottom, width, length):
        return f"X{name} {top} {bottom} sky130_fd_pr__cap_mim_m3_1 w={_um(width)} l={_um(length)}"

    def res(self, name, first, second, body, width, length):
        return f"X{name} {first} {second} {body} sky130_fd_pr__res_high_po w={_um(width)} l={_um(length)}"

    def op_vector(self, path, polarity, quantity):
        """Operating-point vector of a kit transistor instance at path (x1.xm3)."""
        model = self.nmos if polarity == "n" else self.pmos
        names = {"id": "id", "gm": "gm", "gds": "gds", "gmb": "gmbs", "vth": "vth", "vdsat": "vdsat",
                 "cgg": "cgg", "cgs": "cgs", "cgd": "cgd", "cdd": "cdd",
                 "cgso": "cgso", "cgdo": "cgdo", "cjd": "capbd", "cdg": "cdg"}
        return f"@m.{path.lower()}.m{model}[{names[quantity]}]"


class Sg13g2Spice(Spice):
    models = "ihp-sg13g2/libs.tech/ngspice/models"
    spiceinit = "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    nmos = "sg13_lv_nmos"
    pmos = "sg13_lv_pmos"
    passive_words = {None: "typ", "wcs": "wcs", "bcs": "bcs"}

    def env(self):
        from kadri.kits import pdk_root
        return dict(super().env(), PDK="ihp-sg13g2", PDK_ROOT=str(pdk_root()))

    def prepare(self, folder):
        from kadri.kits import pdk_root
        source = pdk_root() / self.spiceinit
        if not source.is_file():
            raise KadriError(f"ngspice start-up file {source} of ihp-sg13g2 is missing")
        target = Path(folder) / ".spiceinit"
        shutil.copyfile(source, target)
        with target.open("a") as stream:
            stream.write("set num_threads=1\n")

    def header(self, corner, *, mismatch=False, seed=None):
        for value in (corner.res, corner.cap):
            if value not in self.passive_words:
                raise KadriError(f"corner {corner.name}: ihp-sg13g2 passives are bcs, wcs or typical, "
                                 f"not {value!r}")
        folder = _folder(self.models)
        suffix = "_mismatch" if mismatch else ""
        res, cap = self.passive_words[corner.res], self.passive_words[corner.cap]
        lines = [f"* {corner.name}: {corner.process}, {corner.vdd:g} V, {corner.temp:g} C, "
                 f"res {res}, cap {cap}{', mismatch' if mismatch else ''}"]
        for library, section in (("cornerMOSlv.lib", f"mos_{corner.process}{suffix}"),
                                 ("cornerRES.lib", f"res_{res}"), ("cornerCAP.lib", f"cap_{cap}")):
            path = folder / library
            if not path.is_file():
                raise KadriError(f"model file {path} is missing")
            if not re.search(rf"^\.lib\s+{re.escape(section)}\s*$", path.read_text(), re.M | re.I):
                raise KadriError(f"{path} has no section '{section}'")
            lines.append(f".lib {path} {section}")
        lines += self.seed_lines(seed)
        lines += [f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
        return "\n".join(lines) + "\n"

    def mos(self, name, polarity, drain, gate, source, body, width, length):
        model = self.nmos if polarity == "n" else self.pmos
        return f"X{name} {drain} {gate} {source} {body} {model} w={_um(width)}u l={_um(length)}u ng=1"

    def cap(self, name, top, bottom, width, length):
        return f"X{name} {top} {bottom} cap_cmim w={_um(width)}u l={_um(length)}u"

    def res(self, name, first, second, body, width, length):
        return f"X{name} {first} {second} {body} rppd w={_um(width)}u l={_um(length)}u b=0"

    def op_vector(self, path, polarity, quantity):
        model = self.nmos if polarity == "n" else self.pmos
        names = {"id": "ids", "gm": "gm", "gds": "gds", "gmb": "gmb", "vth": "vth", "vdsat": "vdss",
                 "cgg": "cgg", "cgs": "cgs", "cgd": "cgd", "cdd": "cdd",
                 "cgso": "cgsol", "cgdo": "cgdol", "cjd": "cjd", "cdg": "cdg"}
        return f"@n.{path.lower()}.n{model}[{names[quantity]}]"


def ngspice_env(kit):
    env = dict(os.environ)
    env.update(kit.spice.env())
    return env


def finite(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise KadriError(f"{what} {value!r} is not a finite number")
    return float(value)
