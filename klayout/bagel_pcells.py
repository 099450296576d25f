# BAGEL PCell library

import os
import re
import subprocess
import tempfile
from decimal import Decimal
from pathlib import Path

try:
    import pya
except ImportError:
    import klayout.db as pya

LIBRARY = "BAGEL"
ROOT = Path(__file__).resolve().parent.parent
GRID_NM = 5
GEO_TIMEOUT_S = 120
LENGTH = re.compile(r"([+-]?)(\d+\.?\d*|\.\d+)(u|um|n|nm)?")
COUNT = re.compile(r"[+-]?\d+")


class ParameterError(Exception):
    pass


class Length:
    def __init__(self, name, description, default, least_nm, most_nm, note=""):
        self.name, self.default, self.least, self.most = name, default, least_nm, most_nm
        self.range = f"{microns(least_nm)} to {microns(most_nm)}"
        self.description = f"{description} ({self.range}{note})"

    def read(self, pcell, text):
        allowed = f"({self.name} is {self.range} on the {GRID_NM} nm grid)"
        match = LENGTH.fullmatch(text.strip())
        if not match:
            raise ParameterError(f"{pcell}: {self.name} '{text}' is not a length such as 0.5u, 500n or 0.5 {allowed}")
        value = Decimal(match.group(2)) * (1 if (match.group(3) or "u").startswith("n") else 1000)
        if match.group(1) == "-":
            value = -value
        if value != value.to_integral_value() or int(value) % GRID_NM:
            raise ParameterError(f"{pcell}: {self.name} '{text}' is off the {GRID_NM} nm grid {allowed}")
        if not self.least <= value <= self.most:
            raise ParameterError(f"{pcell}: {self.name} '{text}' is out of range {allowed}")
        return int(value)

    def option(self, value):
        return f"{Decimal(value) / 1000:.3f}"


class Count:
    def __init__(self, name, description, default, least, most):
        self.name, self.default, self.least, self.most = name, default, least, most
        self.range = f"{least} to {most}"
        self.description = f"{description} ({self.range})"

    def read(self, pcell, text):
        allowed = f"({self.name} is a whole number from {self.range})"
        if not COUNT.fullmatch(text.strip()):
            raise ParameterError(f"{pcell}: {self.name} '{text}' is not a whole number {allowed}")
        value = int(text)
        if not self.least <= value <= self.most:
            raise ParameterError(f"{pcell}: {self.name} '{text}' is out of range {allowed}")
        return value

    def option(self, value):
        return str(value)


class Drive:
    def __init__(self, drives):
        self.name, self.drives = "drive", sorted(drives)
        self.default = str(self.drives[0])
        self.range = ", ".join(str(drive) for drive in self.drives)
        self.description = f"Drive strength ({self.range})"

    def read(self, pcell, text):
        allowed = f"(drives of {pcell}: {self.range})"
        if not COUNT.fullmatch(text.strip()):
            raise ParameterError(f"{pcell}: drive '{text}' is not a whole number {allowed}")
        if int(text) not in self.drives:
            raise ParameterError(f"{pcell}: drive '{text}' is out of range {allowed}")
        return int(text)


def microns(nm):
    return f"{(Decimal(nm) / 1000).normalize():f}u"


# Widths that the row template leaves for each device row, found by trial with bagel-geo
WN = (300, 700)
WP = (300, 975)
CHANNEL_NOTE = ", less beside a wide wn"


def widths(note=""):
    return [Length("wn", "NMOS width", "0.5u", *WN),
            Length("wp", "PMOS width", "0.8u", *WP, note=note)]


def gate_length():
    # The kit's own nmos and pmos PCells stop at 10 um
    return Length("l", "Gate length", "0.13u", 130, 10000)


PRIMITIVES = (
    ("MosStack", "mosstack", widths(CHANNEL_NOTE) + [gate_length(), Count("fingers", "Fingers", "1", 1, 16)]),
    ("TGate", "tgate", widths() + [gate_length()]),
    ("XCoupledPair", "xpair", widths(CHANNEL_NOTE) + [gate_length()]),
    ("Tap", "tap", [Count("sites", "Width in sites", "2", 2, 64)]),
)

# Stick cells, one row for each drive, in library order
CELLS = (
    ("FA14", "fa14", 1),
    ("FA28", "fa28", 1),
    ("XOR2TF", "xor2tf", 1),
    ("XNOR2TF", "xnor2tf", 1),
    ("MUX2PG", "mux2pg", 1),
)


def find_geo():
    geo = Path(os.environ.get("BAGEL_GEO") or ROOT / "build" / "core" / "bagel-geo")
    if not geo.is_file():
        raise ParameterError(f"bagel-geo not found at {geo} (run 'make core' or set BAGEL_GEO)")
    if not os.access(geo, os.X_OK):
        raise ParameterError(f"bagel-geo at {geo} is not executable")
    return geo


def run_geo(arguments, gds):
    command = [str(find_geo()), *arguments, "--out", str(gds), "--root", str(ROOT)]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=GEO_TIMEOUT_S)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise ParameterError(f"bagel-geo did not run: {error}") from None
    if result.returncode != 0:
        lines = [line.removeprefix("bagel-geo: ") for line in result.stderr.strip().splitlines()]
        code = result.returncode if result.returncode > 0 else f"signal {-result.returncode}"
        return "\n".join(lines) or f"bagel-geo failed with exit code {code} and no message"
    if not gds.is_file():
        return f"bagel-geo wrote no layout to {gds}"
    return None


class GeoCell(pya.PCellDeclarationHelper):
    name_in_library = ""
    parameters = ()

    def __init__(self):
        super().__init__()
        for parameter in self.parameters:
            self.param(parameter.name, self.TypeString, parameter.description, default=parameter.default)

    def display_text_impl(self):
        values = ", ".join(f"{parameter.name}={getattr(self, parameter.name)}" for parameter in self.parameters)
        return f"{self.name_in_library}({values})"

    def values(self):
        return {parameter.name: parameter.read(self.name_in_library, str(getattr(self, parameter.name)))
                for parameter in self.parameters}

    def produce_impl(self):
        # Draw into a scratch layout, so a failure leaves the cell empty
        values = self.values()
        with tempfile.TemporaryDirectory(prefix="bagel_pcell_") as folder:
            gds = Path(folder) / "cell.gds"
            problem = run_geo(self.arguments(values), gds)
            if problem:
                raise ParameterError(self.explain(values, problem, folder))
            source = pya.Layout()
            try:
                source.read(str(gds))
            except RuntimeError as error:
                raise ParameterError(f"{self.name_in_library}: cannot read the layout of bagel-geo: {error}") from None
        tops = source.top_cells()
        if len(tops) != 1:
            raise ParameterError(f"{self.name_in_library}: the layout of bagel-geo has {len(tops)} top cells, not one")

        # Copy every layer, scaling when the database units differ
        scale = pya.ICplxTrans(source.dbu / self.layout.dbu)
        pieces = [(self.layout.layer(source.get_info(index)), tops[0].shapes(index)) for index in source.layer_indexes()]
        for target, shapes in pieces:
            self.cell.shapes(target).insert(shapes, scale)

    def arguments(self, values):
        raise NotImplementedError

    def explain(self, values, problem, folder):
        return f"{self.name_in_library}: bagel-geo cannot draw {self.display_text_impl()}: {problem}"


class PrimitiveCell(GeoCell):
    kind = ""

    def arguments(self, values):
        arguments = ["prim", self.kind]
        for parameter in self.parameters:
            arguments += [f"--{parameter.name}", parameter.option(values[parameter.name])]
        return arguments

    def draws(self, values, folder):
        gds = Path(folder) / "trial.gds"
        return run_geo(self.arguments(values), gds) is None

    def largest(self, values, name, folder):
        # Widths that draw form a closed region towards the least, so a bisection finds its edge
        parameter = next(parameter for parameter in self.parameters if parameter.name == name)
        low, high = parameter.least // GRID_NM, values[name] // GRID_NM
        if not self.draws({**values, name: low * GRID_NM}, folder):
            return None
        while high - low > 1:
            middle = (low + high) // 2
            if self.draws({**values, name: middle * GRID_NM}, folder):
                low = middle
            else:
                high = middle
        return low * GRID_NM

    def explain(self, values, problem, folder):
        text = super().explain(values, problem, folder)
        if "wn" not in values:
            return text
        wp = self.largest(values, "wp", folder)
        wn = self.largest(values, "wn", folder)
        limits = []
        if wp is not None:
            limits.append(f"with wn {microns(values['wn'])}, wp can reach {microns(wp)}")
        if wn is not None:
            limits.append(f"with wp {microns(values['wp'])}, wn can reach {microns(wn)}")
        ranges = ", ".join(f"{parameter.name} {parameter.range}" for parameter in self.parameters)
        return f"{text} ({ranges}; {' and '.join(limits) or 'no width draws at these values'})"


class StickCell(GeoCell):
    base = ""

    def stick(self, drive):
        name = f"bagel_{self.base}_{drive}"
        return ROOT / "cells" / name / f"{name}.stick"

    def arguments(self, values):
        stick = self.stick(values["drive"])
        if not stick.is_file():
            raise ParameterError(f"{self.name_in_library}: stick file not found: {stick}")
        return ["cell", str(stick)]


def primitive_class(name, kind, parameters):
    return type(name, (PrimitiveCell,), {"name_in_library": name, "kind": kind, "parameters": tuple(parameters)})


def cell_class(name, base, drives):
    return type(name, (StickCell,), {"name_in_library": name, "base": base, "parameters": (Drive(drives),)})


def declarations():
    found = [(name, primitive_class(name, kind, parameters)) for name, kind, parameters in PRIMITIVES]
    names = list(dict.fromkeys(name for name, _, _ in CELLS))
    for name in names:
        rows = [(base, drive) for cell, base, drive in CELLS if cell == name]
        found.append((name, cell_class(name, rows[0][0], [drive for _, drive in rows])))
    return found


class BagelLibrary(pya.Library):
    def __init__(self):
        super().__init__()
        self.description = "BAGEL arithmetic cells and their primitives, drawn by bagel-geo"
        for name, declaration in declarations():
            self.layout().register_pcell(name, declaration())
        self.register(LIBRARY)


BagelLibrary()
