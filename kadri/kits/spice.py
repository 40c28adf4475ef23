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


# operating-point quantities, in the project's names; each kit maps the ones it names otherwise
QUANTITIES = ("id", "gm", "gds", "gmb", "vth", "vdsat", "cgg", "cgs", "cgd", "cdd", "cgso", "cgdo", "cjd", "cdg")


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

    def header(self, corner, *, mismatch=False, seed=None):
        """The model set-up of the corner, then its seed, temperature and supply."""
        for value in (corner.res, corner.cap):
            if value not in self.passive_words:
                words = ", ".join(word for word in self.passive_words if word)
                raise KadriError(f"corner {corner.name}: {self.kit} passives are {words} or typical, not {value!r}")
        res, cap = self.passive_words[corner.res], self.passive_words[corner.cap]
        lines = [f"* {corner.name}: {corner.process}, {corner.vdd:g} V, {corner.temp:g} C, "
                 f"res {res}, cap {cap}{', mismatch' if mismatch else ''}"]
        lines += self.models(corner, mismatch)
        if seed is not None:
            if isinstance(seed, bool) or not isinstance(seed, int) or seed < 1:
                raise KadriError(f"seed {seed!r} must be a whole number from 1 up")
            lines.append(f".option seed={seed}")
        lines += [f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
        return "\n".join(lines) + "\n"

    def mos(self, name, polarity, drain, gate, source, body, width, length, diffusion=None):
        """One transistor; diffusion = (area, perimeter) of each source and drain, in um2 and um."""
        model = self.nmos if polarity == "n" else self.pmos
        junctions = ""
        if diffusion:
            if self.scale:
                raise KadriError(f"junction sizes are written for scaled models only, not for {self.kit}")
            area, perimeter = diffusion
            junctions = f" ad={_um(area)} as={_um(area)} pd={_um(perimeter)} ps={_um(perimeter)}"
        return f"X{name} {drain} {gate} {source} {body} {model} {self._size(width, length)}{junctions}{self.mos_extra}"

    def cap(self, name, top, bottom, width, length):
        return f"X{name} {top} {bottom} {self.capacitor} {self._size(width, length)}"

    def res(self, name, first, second, body, width, length):
        return f"X{name} {first} {second} {body} {self.resistor} {self._size(width, length)}{self.res_extra}"

    def _size(self, width, length):
        return f"w={_um(width)}{self.scale} l={_um(length)}{self.scale}"

    def op_vector(self, path, polarity, quantity):
        """Operating-point vector of a kit transistor instance at path (x1.xm3)."""
        if quantity not in QUANTITIES:
            raise KadriError(f"no operating-point quantity '{quantity}' (quantities: {', '.join(QUANTITIES)})")
        model = self.nmos if polarity == "n" else self.pmos
        return f"@{self.prefix}.{path.lower()}.{self.prefix}{model}[{self.vectors.get(quantity, quantity)}]"


class Sky130Spice(Spice):
    kit = "sky130"
    library = "sky130A/libs.tech/combined"
    nmos = "sky130_fd_pr__nfet_01v8"
    pmos = "sky130_fd_pr__pfet_01v8"
    capacitor = "sky130_fd_pr__cap_mim_m3_1"
    resistor = "sky130_fd_pr__res_high_po"
    scale, mos_extra, res_extra = "", "", ""
    prefix = "m"
    vectors = {"gmb": "gmbs", "cjd": "capbd"}
    passive_words = {None: "nom", "high": "high", "low": "low"}
    rescap_words = {None: "typical", "high": "high", "low": "low"}

    def _section(self, name):
        path = _folder(self.library) / "sky130.lib.spice"
        text = path.read_text()
        match = re.search(rf"^\.lib {re.escape(name)}\n(.*?)^\.endl {re.escape(name)}", text, re.M | re.S)
        if not match:
            raise KadriError(f"{path} has no section '{name}'")
        return path.parent, match.group(1)

    def models(self, corner, mismatch):
        """The kit's own library section of the corner's process, with the
        resistor and capacitor parameter files of the corner's passives."""
        folder, body = self._section(corner.process + ("_mm" if mismatch else ""))
        res, cap = self.passive_words[corner.res], self.passive_words[corner.cap]
        rescap = f"res_{self.rescap_words[corner.res]}__cap_{self.rescap_words[corner.cap]}"
        body = body.replace("parameters_res_nom.spice", f"parameters_res_{res}.spice")
        body = body.replace("parameters_cap_nom.spice", f"parameters_cap_{cap}.spice")
        body = body.replace("res_typical__cap_typical", rescap)
        lines = []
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
        return lines


class Sg13g2Spice(Spice):
    kit = "ihp-sg13g2"
    library = "ihp-sg13g2/libs.tech/ngspice/models"
    spiceinit = "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    nmos = "sg13_lv_nmos"
    pmos = "sg13_lv_pmos"
    capacitor = "cap_cmim"
    resistor = "rppd"
    scale, mos_extra, res_extra = "u", " ng=1", " b=0"
    prefix = "n"
    vectors = {"id": "ids", "vdsat": "vdss", "cgso": "cgsol", "cgdo": "cgdol"}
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

    def models(self, corner, mismatch):
        folder = _folder(self.library)
        suffix = "_mismatch" if mismatch else ""
        res, cap = self.passive_words[corner.res], self.passive_words[corner.cap]
        lines = []
        for library, section in (("cornerMOSlv.lib", f"mos_{corner.process}{suffix}"),
                                 ("cornerRES.lib", f"res_{res}"), ("cornerCAP.lib", f"cap_{cap}")):
            path = folder / library
            if not path.is_file():
                raise KadriError(f"model file {path} is missing")
            if not re.search(rf"^\.lib\s+{re.escape(section)}\s*$", path.read_text(), re.M | re.I):
                raise KadriError(f"{path} has no section '{section}'")
            lines.append(f".lib {path} {section}")
        return lines


def ngspice_env(kit):
    env = dict(os.environ)
    env.update(kit.spice.env())
    return env
