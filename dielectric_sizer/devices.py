import math
import re
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from . import characterize
from .netlist import CONTACTED_DIFF_UM

BOLTZMANN_OVER_CHARGE = 8.617333262e-5
KELVIN = 273.15

# mu Cox in A/V2 for the prior on I_0 = 2 n mu Cox U_T^2; in weak inversion only
# I_0 exp(-V_T / (n U_T)) is seen, and the prior keeps the split of that product alike
# across lengths, so parameters interpolate smoothly
MU_COX = {"n": 250e-6, "p": 30e-6}
PRIOR_WEIGHT = 0.02

# a second start is tried when the first fit misses by more than this rms, in log units
RESTART_RMS = 0.05
START_THRESHOLDS = (0.2, 0.4, 0.6)

BOUNDS = ([-60.0, -0.5, 1.0, -0.5], [5.0, 1.5, 4.0, 1.0])

JUNCTION_KINDS = {"n": "nfet_01v8", "p": "pfet_01v8"}
MATCH = 1e-9

# the device tables stop at 5 um, so a wider device scales that width's fit by W/L
TABLE_WIDTH_MAX = 5.0
MOS_LINE = re.compile(r"^x\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__(\w+)\s+(.*)$", re.I)
PARAMETER = re.compile(r"(\w+)\s*=\s*([-+0-9.eE]+)")


class DeviceTableError(ValueError):
    pass


class ModelError(ValueError):
    pass


def thermal_voltage(temp):
    return BOLTZMANN_OVER_CHARGE * (temp + KELVIN)


def _inversion(x):
    # ln^2(1 + exp(x / 2)), written to stay finite far into weak inversion
    half = np.asarray(x, dtype=float) / 2
    return (np.maximum(half, 0) + np.log1p(np.exp(-np.abs(half)))) ** 2


def channel_current(i0, vt, n, sigma, ut, ratio, vgs, vds):
    forward = (vgs - vt + sigma * vds) / (n * ut)
    return i0 * ratio * (_inversion(forward) - _inversion(forward - vds / ut))


@dataclass(frozen=True)
class Model:
    kind: str
    corner: str
    l: float
    w: float
    temp: float
    i0: float
    vt: float
    n: float
    sigma: float
    rms: float
    max_error: float
    interpolated: bool = False

    @property
    def ut(self):
        return thermal_voltage(self.temp)

    def current(self, vgs, vds, w=None, l=None):
        # w and l only rescale W/L; V_T, n and sigma stay those of the model's own size
        w = self.w if w is None else w
        l = self.l if l is None else l
        if w <= 0 or l <= 0:
            raise ValueError(f"W and L must be positive, got W = {w} um, L = {l} um")
        if isinstance(vgs, float) and isinstance(vds, float):
            return self._scalar_current(vgs, vds, w / l)
        vgs = np.asarray(vgs, dtype=float)
        vds = np.asarray(vds, dtype=float)
        if np.any(vds < 0):
            raise ValueError("vds is a magnitude and must not be negative")
        current = channel_current(self.i0, self.vt, self.n, self.sigma, self.ut, w / l, vgs, vds)
        return float(current) if current.ndim == 0 else current

    def _scalar_current(self, vgs, vds, ratio):
        # the law of channel_current without numpy's overhead, for the neuron's integrations
        if vds < 0:
            raise ValueError("vds is a magnitude and must not be negative")
        forward = (vgs - self.vt + self.sigma * vds) / (self.n * self.ut)
        reverse = forward - vds / self.ut
        return self.i0 * ratio * (_scalar_inversion(forward) - _scalar_inversion(reverse))


def _scalar_inversion(x):
    half = x / 2
    return (max(half, 0.0) + math.log1p(math.exp(-abs(half)))) ** 2


def stack_current(model, units, vgs, vds, w, l):
    """Weak-inversion current of units equal devices in series with one gate."""
    if units == 1:
        return model.current(vgs, vds, w, l)
    ut = model.ut
    if vds <= 0:
        return 0.0
    share = model.current(vgs, vds / units, w, l)
    return share * math.expm1(-vds / ut) / math.expm1(-vds / (units * ut)) / units


@dataclass(frozen=True)
class Junction:
    kind: str
    area: float
    perimeter: float


def junctions_on(netlist_text, net):
    """Source and drain junctions that a flat netlist puts on net, from its AD, AS, PD and PS.

    The kit's models leave the gate edge out of the sidewall (permod = 1), so W is taken off each PD and PS.
    """
    found = []
    for line in netlist_text.splitlines():
        match = MOS_LINE.match(line.strip())
        if not match:
            continue
        drain, _, source, body, model, rest = match.groups()
        if "fet" not in model:
            continue
        values = {key.lower(): float(value) for key, value in PARAMETER.findall(rest)}
        kind = "p" if model.startswith("pfet") else "n"
        for terminal, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            if terminal == net and terminal != body:
                if area not in values or perimeter not in values or "w" not in values:
                    raise ModelError(f"device on {net} lacks W, {area.upper()} or {perimeter.upper()}: {line.strip()}")
                found.append(Junction(kind, values[area], max(values[perimeter] - values["w"], 0.0)))
    return found


@dataclass
class _Group:
    temp: float
    vgs: np.ndarray
    vds: np.ndarray
    current: np.ndarray


def _carrier(kind):
    return "p" if characterize.is_pmos(kind) else "n"


def _read_table(path, columns):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise DeviceTableError(f"{path}: missing; run dielectric-sizer characterize") from None
    except OSError as error:
        raise DeviceTableError(f"{path}: {error.strerror}") from None
    if not lines or lines[0].strip() != characterize.GENERATED:
        raise DeviceTableError(f"{path}: not a table written by dielectric-sizer characterize")

    number = 1
    while number < len(lines) and lines[number].startswith("#"):
        number += 1
    if number == len(lines) or tuple(field.strip() for field in lines[number].split(",")) != columns:
        raise DeviceTableError(f"{path}: the header must be {','.join(columns)}")

    rows = []
    for index in range(number + 1, len(lines)):
        line = lines[index]
        if not line.strip():
            continue
        fields = [field.strip() for field in line.split(",")]
        if len(fields) != len(columns):
            raise DeviceTableError(f"{path}:{index + 1}: expected {len(columns)} fields: {line!r}")
        rows.append((index + 1, fields))
    if not rows:
        raise DeviceTableError(f"{path}: no rows")
    return rows


def _numbers(path, line, fields):
    try:
        values = [float(field) for field in fields]
    except ValueError:
        raise DeviceTableError(f"{path}:{line}: not a number in {','.join(fields)}") from None
    if not all(math.isfinite(value) for value in values):
        raise DeviceTableError(f"{path}:{line}: not a finite number in {','.join(fields)}")
    return values


def _check_temp(temps, path, line, corner, temp):
    if temps.setdefault(corner, temp) != temp:
        raise DeviceTableError(f"{path}:{line}: corner {corner} has two temperatures")


def _read_mos(path):
    groups = {}
    temps = {}
    for line, fields in _read_table(path, characterize.MOS_COLUMNS):
        corner = fields[0]
        if not corner:
            raise DeviceTableError(f"{path}:{line}: no corner name")
        temp, w, l, vgs, vds, current = _numbers(path, line, fields[1:])
        if w <= 0 or l <= 0 or vds <= 0 or current <= 0:
            raise DeviceTableError(f"{path}:{line}: w, l, vds and id must be positive")
        _check_temp(temps, path, line, corner, temp)
        groups.setdefault((corner, l, w), []).append((vgs, vds, current))

    tables = {}
    for key, points in groups.items():
        data = np.array(points)
        biases = {(vgs, vds) for vgs, vds, _ in points}
        if len(biases) != len(points):
            raise DeviceTableError(f"{path}: corner {key[0]}, L = {key[1]}, W = {key[2]} repeats a bias")
        if len(set(data[:, 1])) < 2 or len(set(data[:, 0])) < 5:
            raise DeviceTableError(f"{path}: corner {key[0]}, L = {key[1]}, W = {key[2]} has too few biases")
        tables[key] = _Group(temps[key[0]], data[:, 0], data[:, 1], data[:, 2])
    return tables


def _read_junctions(path):
    points = {}
    temps = {}
    for line, fields in _read_table(path, characterize.JUNCTION_COLUMNS):
        corner, _, kind = fields[:3]
        if not corner or not kind:
            raise DeviceTableError(f"{path}:{line}: no corner or kind")
        temp, v, area, perimeter = _numbers(path, line, fields[1:2] + fields[3:])
        if v <= 0 or area < 0 or perimeter < 0:
            raise DeviceTableError(f"{path}:{line}: v must be positive and the leakages not negative")
        _check_temp(temps, path, line, corner, temp)
        points.setdefault((kind, corner), []).append((v, area, perimeter))

    tables = {}
    for key, rows in points.items():
        data = np.array(sorted(rows))
        if len(set(data[:, 0])) != len(data):
            raise DeviceTableError(f"{path}: {key[0]} at {key[1]} repeats a bias")
        # no bias, no leakage
        tables[key] = np.vstack(([0.0, 0.0, 0.0], data))
    return tables


def _bracket(values, x, logarithmic):
    values = sorted(values)
    for value in values:
        if abs(x - value) <= MATCH * value:
            return value, value, 0.0
    upper = next(value for value in values if value > x)
    lower = max(value for value in values if value < x)
    if logarithmic:
        return lower, upper, math.log(x / lower) / math.log(upper / lower)
    return lower, upper, (x - lower) / (upper - lower)


class Library:
    def __init__(self, tables, junctions):
        self.tables = tables
        self.junctions = junctions
        self._fits = {}

    @property
    def kinds(self):
        return tuple(self.tables)

    def corners(self, kind):
        return sorted({corner for corner, _, _ in self.tables[self._kind(kind)]})

    def lengths(self, kind, corner):
        return sorted({l for c, l, _ in self.tables[kind] if c == corner})

    def widths(self, kind, corner):
        return sorted({w for c, _, w in self.tables[kind] if c == corner})

    def _kind(self, kind):
        if kind not in self.tables:
            raise DeviceTableError(f"unknown device kind {kind!r}; the tables hold {', '.join(self.tables)}")
        return kind

    def _corner(self, kind, corner):
        corners = self.corners(kind)
        if corner not in corners:
            raise DeviceTableError(f"unknown corner {corner!r}; the {kind} table holds {', '.join(corners)}")
        return corner

    def model(self, kind, l, w, corner):
        kind = self._kind(kind)
        corner = self._corner(kind, corner)
        for name, value, table in (
            ("length", l, self.lengths(kind, corner)),
            ("width", w, self.widths(kind, corner)),
        ):
            if not table[0] * (1 - MATCH) <= value <= table[-1] * (1 + MATCH):
                raise DeviceTableError(
                    f"{name} {value} um is outside the {kind} table ({table[0]:g} to {table[-1]:g} um)"
                )

        l_low, l_high, l_fraction = _bracket(self.lengths(kind, corner), l, logarithmic=True)
        w_low, w_high, w_fraction = _bracket(self.widths(kind, corner), w, logarithmic=False)
        if l_low == l_high and w_low == w_high:
            return self.fit(kind, corner, l_low, w_low)

        # bilinear in log(L) and W, on log(I_0), V_T, n and sigma
        neighbours = []
        weights = []
        for a, l_weight in ((l_low, 1 - l_fraction), (l_high, l_fraction)):
            for b, w_weight in ((w_low, 1 - w_fraction), (w_high, w_fraction)):
                neighbours.append(self.fit(kind, corner, a, b))
                weights.append(l_weight * w_weight)
        values = np.array([[math.log(fit.i0), fit.vt, fit.n, fit.sigma] for fit in neighbours])
        log_i0, vt, n, sigma = np.average(values, axis=0, weights=weights)
        return replace(
            neighbours[0],
            l=float(l),
            w=float(w),
            i0=math.exp(log_i0),
            vt=float(vt),
            n=float(n),
            sigma=float(sigma),
            rms=max(fit.rms for fit in neighbours),
            max_error=max(fit.max_error for fit in neighbours),
            interpolated=True,
        )

    def junction_leak(self, area_um2, perimeter_um, v, corner, kind="n"):
        # perimeter is the sidewall beyond the gate edge, which is PD less W for a MOS drain
        name = JUNCTION_KINDS.get(kind, kind)
        table = self.junctions.get((name, corner))
        if table is None:
            kinds = sorted({k for k, _ in self.junctions})
            corners = sorted({c for _, c in self.junctions})
            if name not in kinds:
                raise DeviceTableError(
                    f"unknown junction kind {kind!r}; use n, p or one of {', '.join(kinds)}"
                )
            raise DeviceTableError(f"unknown corner {corner!r}; the junction table holds {', '.join(corners)}")
        if area_um2 < 0 or perimeter_um < 0:
            raise DeviceTableError("junction area and perimeter must not be negative")
        v = np.asarray(v, dtype=float)
        if np.any(v < 0) or np.any(v > table[-1, 0] * (1 + MATCH)):
            raise DeviceTableError(
                f"reverse bias {v} V is outside the junction table (0 to {table[-1, 0]:g} V)"
            )
        per_area = np.interp(v, table[:, 0], table[:, 1])
        per_perimeter = np.interp(v, table[:, 0], table[:, 2])
        leak = per_area * area_um2 + per_perimeter * perimeter_um
        return float(leak) if leak.ndim == 0 else leak

    def floor(self, kind, w, vds, corner):
        # drain junction of the table's own devices, whose gate edge the models leave out of PD, plus gmin
        area = w * CONTACTED_DIFF_UM
        sidewall = 2 * (w + CONTACTED_DIFF_UM) - w
        return self.junction_leak(area, sidewall, vds, corner, kind) + characterize.GMIN * np.asarray(vds)

    def fit(self, kind, corner, l, w):
        key = (kind, corner, l, w)
        if key not in self._fits:
            group = self.tables[kind][(corner, l, w)]
            self._fits[key] = _fit(kind, corner, l, w, group, self.floor(kind, w, group.vds, corner))
        return self._fits[key]

    def fits(self, kind):
        kind = self._kind(kind)
        return [self.fit(kind, corner, l, w) for corner, l, w in self.tables[kind]]


def _fit(kind, corner, l, w, group, floor):
    ut = thermal_voltage(group.temp)
    ratio = w / l
    mu_cox = MU_COX[_carrier(kind)]
    measured = np.log(group.current)

    def residuals(p):
        log_i0, vt, n, sigma = p
        model = channel_current(math.exp(log_i0), vt, n, sigma, ut, ratio, group.vgs, group.vds) + floor
        prior = PRIOR_WEIGHT * (log_i0 - math.log(2 * n * mu_cox * ut**2))
        return np.append(np.log(model) - measured, prior)

    best = None
    for vt in START_THRESHOLDS:
        n = 1.4
        start = [math.log(2 * n * mu_cox * ut**2), vt, n, 0.05]
        result = least_squares(residuals, start, bounds=BOUNDS, x_scale=[1.0, 0.1, 0.1, 0.05])
        if best is None or result.cost < best.cost:
            best = result
        error = best.fun[:-1]
        if math.sqrt(np.mean(error**2)) < RESTART_RMS:
            break

    error = best.fun[:-1]
    log_i0, vt, n, sigma = best.x
    return Model(
        kind=kind,
        corner=corner,
        l=l,
        w=w,
        temp=group.temp,
        i0=math.exp(log_i0),
        vt=float(vt),
        n=float(n),
        sigma=float(sigma),
        rms=float(math.sqrt(np.mean(error**2))),
        max_error=float(np.max(np.abs(error))),
    )


def load(data_dir="data/devices"):
    data_dir = Path(data_dir)
    if not data_dir.is_dir():
        raise DeviceTableError(f"{data_dir}: no such folder; run dielectric-sizer characterize")
    tables = {kind: _read_mos(data_dir / f"{kind}.csv") for kind in characterize.LENGTHS}
    junctions = _read_junctions(data_dir / "junctions.csv")

    for kind, table in tables.items():
        for corner in {corner for corner, _, _ in table}:
            if (kind, corner) not in junctions:
                raise DeviceTableError(f"{data_dir / 'junctions.csv'}: no rows for {kind} at {corner}")
    return Library(tables, junctions)


def worst(fits):
    return max(fits, key=lambda fit: fit.max_error)


def summary(fits):
    if not fits:
        raise DeviceTableError("a table holds no fits")
    rms = math.sqrt(sum(fit.rms**2 for fit in fits) / len(fits))
    return rms, worst(fits)


def report(library, out=None):
    out = out or sys.stdout
    print("fit error of log(I_D), natural log units (0.01 is about 1 %)", file=out)
    print(f"{'table':<15} {'L um':>5} {'fits':>5} {'rms':>7} {'max':>7}  worst fit", file=out)
    for kind in library.kinds:
        fits = library.fits(kind)
        groups = [("all", fits)]
        groups += [(f"{l:g}", [fit for fit in fits if fit.l == l]) for l in sorted({fit.l for fit in fits})]
        for label, members in groups:
            rms, bad = summary(members)
            print(
                f"{kind:<15} {label:>5} {len(members):>5} {rms:>7.4f} {bad.max_error:>7.4f}  "
                f"L = {bad.l:g} um, W = {bad.w:g} um, {bad.corner} (rms {bad.rms:.4f})",
                file=out,
            )


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m dielectric_sizer.devices DATA_DIR", file=sys.stderr)
        return 2
    try:
        report(load(argv[0]))
    except DeviceTableError as error:
        print(f"dielectric_sizer.devices: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
