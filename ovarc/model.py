"""Model of the biquad's errors and noise, one half at a time, with its parameters fitted to block benches."""

import math
from dataclasses import dataclass, field, replace

import numpy as np

from ovarc import measure
from ovarc.measure import MeasurementError

BOLTZMANN = 1.380649e-23
TONE = 10e3
HALF_AMPLITUDE = 0.25
PERIODS = 8
POINTS = 65536
FULL_SCALE_DBC = -40.0
NOISE_BAND = (100.0, 1e6)

# a block leaves its working range where its incremental error reaches this share of the signal
SWING_SLOPE = 0.1

# biquad wire-load estimates and the bench's ADC load on each output
WIRE_LOAD = 8e-15
OUTPUT_LOAD = 0.5e-12


# polynomials in one and two variables

@dataclass
class Poly:
    """y = sum c[k] x^k."""
    coefficients: np.ndarray

    def __call__(self, x):
        return np.polynomial.polynomial.polyval(x, self.coefficients)

    def without(self, *orders):
        kept = np.array(self.coefficients, dtype=float)
        for order in orders:
            if order < kept.size:
                kept[order] = 0.0
        return Poly(kept)

    def __getitem__(self, order):
        return float(self.coefficients[order]) if order < len(self.coefficients) else 0.0


@dataclass
class Poly2:
    """z = sum c[i, j] x^i y^j."""
    coefficients: np.ndarray

    def __call__(self, x, y):
        return np.polynomial.polynomial.polyval2d(x, y, self.coefficients)

    def without(self, *terms):
        kept = np.array(self.coefficients, dtype=float)
        for i, j in terms:
            if i < kept.shape[0] and j < kept.shape[1]:
                kept[i, j] = 0.0
        return Poly2(kept)

    def __getitem__(self, term):
        i, j = term
        shape = self.coefficients.shape
        return float(self.coefficients[i, j]) if i < shape[0] and j < shape[1] else 0.0


def fit_poly(x, y, order, span=None):
    """Least-squares polynomial of y on x, over |x| <= span if given."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape:
        raise MeasurementError("fit: x and y differ in length")
    keep = np.abs(x) <= span if span else np.ones(x.shape, bool)
    if np.count_nonzero(keep) < 2 * (order + 1):
        raise MeasurementError(f"fit: {np.count_nonzero(keep)} points for a polynomial of order {order}")
    scale = float(np.max(np.abs(x[keep])))
    scaled = np.polynomial.polynomial.polyfit(x[keep] / scale, y[keep], order)
    return Poly(scaled / scale ** np.arange(order + 1))


def fit_poly2(x, y, z, orders, span=None):
    """Least-squares polynomial of z in x^i y^j, i and j up to orders, over |x| <= span if given."""
    x, y, z = (np.asarray(value, dtype=float) for value in (x, y, z))
    keep = np.abs(x) <= span if span else np.ones(x.shape, bool)
    x, y, z = x[keep], y[keep], z[keep]
    x_scale, y_scale = float(np.max(np.abs(x))), float(np.max(np.abs(y)))
    if x_scale == 0 or y_scale == 0:
        raise MeasurementError("fit: a variable does not move over the sweep")
    terms = [(i, j) for i in range(orders[0] + 1) for j in range(orders[1] + 1)]
    if x.size < 2 * len(terms):
        raise MeasurementError(f"fit: {x.size} points for {len(terms)} terms")
    matrix = np.stack([(x / x_scale) ** i * (y / y_scale) ** j for i, j in terms], axis=1)
    solution, *_ = np.linalg.lstsq(matrix, z, rcond=None)
    coefficients = np.zeros((orders[0] + 1, orders[1] + 1))
    for (i, j), value in zip(terms, solution):
        coefficients[i, j] = value / (x_scale ** i * y_scale ** j)
    return Poly2(coefficients)


def working_range(x, slope, limit=SWING_SLOPE):
    """Interval about x = 0 over which |slope| stays under limit.

    Returns (low, high, low_found, high_found); an edge not found is the end of the sweep.
    """
    order = np.argsort(x)
    x = np.asarray(x, dtype=float)[order]
    slope = np.abs(np.asarray(slope, dtype=float)[order])
    centre = int(np.argmin(np.abs(x)))
    if slope[centre] >= limit:
        raise MeasurementError(f"block out of its working range at the centre of the sweep (slope {slope[centre]:.3g})")
    bad = np.nonzero(slope >= limit)[0]
    below = bad[bad < centre]
    above = bad[bad > centre]
    low = x[below[-1] + 1] if below.size else x[0]
    high = x[above[0] - 1] if above.size else x[-1]
    return float(low), float(high), bool(below.size), bool(above.size)


# blocks

@dataclass
class Triode:
    """Current into one side of a triode pair against its pin voltage above vcm."""
    current: Poly

    @property
    def conductance(self):
        return self.current[1]


@dataclass
class Noise:
    """Density in units/rtHz on a frequency grid, interpolated in log-log."""
    frequency: np.ndarray
    density: np.ndarray

    def __call__(self, frequency):
        floor = np.maximum(self.density, 1e-30)
        return np.exp(np.interp(np.log(frequency), np.log(self.frequency), np.log(floor)))


@dataclass
class Ddofa:
    port: Poly2             # e against port A common mode and difference
    output_error: Poly      # e against the C node voltage
    leftover: Poly2         # Io- + Io+ against the C node voltage and Io+
    charge: Poly            # charge drawn by the C node pin against its voltage
    impedance: tuple        # z0, z1, z2 of 1/Gm(s)
    output_capacitance: float
    voltage_noise: Noise    # port difference, V/rtHz
    current_noise: Noise    # into the C node beyond the copy of Io+, A/rtHz

    @property
    def output_conductance(self):
        return -self.leftover[1, 0]

    @property
    def ratio_error(self):
        return -self.leftover[0, 1]

    def inverse_gm(self, s):
        z0, z1, z2 = self.impedance
        return z0 + s * z1 + s * s * z2

    def port_nonlinear(self, common, difference, output):
        return self.port.without((0, 0), (0, 1))(common, difference) + self.output_error.without(0)(output)

    def leftover_nonlinear(self, output, current):
        return self.leftover.without((0, 0), (1, 0), (0, 1))(output, current)

    def charge_nonlinear(self, output):
        return self.charge.without(0, 1)(output)


@dataclass
class Half:
    r1: Triode
    r2: Triode
    r1_capacitance: float
    r2_capacitance: float
    c1: float
    c2: float
    ddofa: Ddofa
    swing: tuple            # lowest and highest lp about vcm


@dataclass
class Filter:
    plus: Half
    minus: Half
    temperature: float
    figures: dict = field(default_factory=dict)


# linear network of one half

def linear_matrix(half, s):
    """Matrix of the half's equations in (r1, bp, r2, lp) at each complex frequency in s.

    The rows are, with I = Y r and Y = g1 + s Cr:
        r1 - bp + lp + I1/Gm = in           (1 + eps) I1 + (s C1 + Go) bp = 0
        r2 - bp + I2/Gm = 0                 (1 + eps) I2 + (s C2 + Go) lp = 0
    """
    ddofa = half.ddofa
    z = ddofa.inverse_gm(s)
    y1 = half.r1.conductance + s * half.r1_capacitance
    y2 = half.r2.conductance + s * half.r2_capacitance
    gain = 1.0 + ddofa.ratio_error
    c1 = half.c1 + ddofa.output_capacitance
    c2 = half.c2 + ddofa.output_capacitance
    go = ddofa.output_conductance
    matrix = np.zeros(np.shape(s) + (4, 4), dtype=complex)
    matrix[..., 0, 0] = 1.0 + z * y1
    matrix[..., 0, 1] = -1.0
    matrix[..., 0, 3] = 1.0
    matrix[..., 1, 0] = gain * y1
    matrix[..., 1, 1] = s * c1 + go
    matrix[..., 2, 1] = -1.0
    matrix[..., 2, 2] = 1.0 + z * y2
    matrix[..., 3, 2] = gain * y2
    matrix[..., 3, 3] = s * c2 + go
    return matrix


def source_vectors(half, s):
    """Right-hand sides for a unit source at each entry point, by name."""
    ddofa = half.ddofa
    z = ddofa.inverse_gm(s)
    gain = 1.0 + ddofa.ratio_error
    one = np.ones(np.shape(s), dtype=complex)
    zero = np.zeros(np.shape(s), dtype=complex)
    return {
        "input": np.stack([one, zero, zero, zero], axis=-1),
        "ddofa1_port": np.stack([one, zero, zero, zero], axis=-1),
        "ddofa1_cnode": np.stack([zero, one, zero, zero], axis=-1),
        "r1": np.stack([-z, -gain * one, zero, zero], axis=-1),
        "ddofa2_port": np.stack([zero, zero, one, zero], axis=-1),
        "ddofa2_cnode": np.stack([zero, zero, zero, one], axis=-1),
        "r2": np.stack([zero, zero, -z, -gain * one], axis=-1),
    }


def transfer(half, frequency, source):
    """Transfer from one source of source_vectors to lp at each frequency."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    solution = np.linalg.solve(linear_matrix(half, s), source_vectors(half, s)[source][..., None])[..., 0]
    return solution[..., 3]


# harmonic balance of one half

def solve_half(half, amplitude, frequency=TONE, points=POINTS // PERIODS, iterations=60, tolerance=1e-13):
    """Periodic waveforms of (r1, bp, r2, lp) about vcm over one period, for in = amplitude sin(wt)."""
    phase = 2 * np.pi * np.arange(points) / points
    drive = amplitude * np.sin(phase)
    bins = np.arange(points // 2 + 1)
    s = 2j * np.pi * frequency * bins
    matrix = linear_matrix(half, s)
    ddofa = half.ddofa
    gain = 1.0 + ddofa.ratio_error
    z = ddofa.inverse_gm(s)
    spectrum_in = np.fft.rfft(drive)

    nonlinear = np.zeros((8, points))
    waveforms = None
    for _ in range(iterations):
        e1, d1, i1, e2, d2, i2, q1, q2 = np.fft.rfft(nonlinear, axis=1)
        right = np.stack([spectrum_in + e1 - z * i1, d1 - s * q1 - gain * i1,
                          e2 - z * i2, d2 - s * q2 - gain * i2], axis=-1)
        solution = np.linalg.solve(matrix, right[..., None])[..., 0]
        updated = np.fft.irfft(solution.T, n=points, axis=1)
        if waveforms is not None and np.max(np.abs(updated - waveforms)) < tolerance:
            return drive, updated
        waveforms = updated
        nonlinear = nonlinear_sources(half, drive, waveforms)
    raise MeasurementError(f"harmonic balance did not settle in {iterations} iterations at {amplitude:g} V")


def nonlinear_sources(half, drive, waveforms):
    """Time-domain e1, d1, I1nl, e2, d2, I2nl and the C node pins' charges from the present waveforms."""
    r1, bp, r2, lp = waveforms
    ddofa = half.ddofa
    i1_extra = half.r1.current.without(0, 1)(r1)
    i2_extra = half.r2.current.without(0, 1)(r2)
    i1 = half.r1.conductance * r1 + i1_extra
    i2 = half.r2.conductance * r2 + i2_extra
    e1 = ddofa.port_nonlinear((drive + lp) / 2, drive - lp, bp)
    e2 = ddofa.port_nonlinear(bp / 2, bp, lp)
    d1 = ddofa.leftover_nonlinear(bp, i1)
    d2 = ddofa.leftover_nonlinear(lp, i2)
    q1 = ddofa.charge_nonlinear(bp)
    q2 = ddofa.charge_nonlinear(lp)
    return np.stack([e1, d1, i1_extra, e2, d2, i2_extra, q1, q2])


# whole filter

def output_record(model, amplitude, frequency=TONE):
    """Time and differential output over PERIODS whole periods, POINTS samples and the closing one."""
    halves = []
    for half, sign in ((model.plus, 1.0), (model.minus, -1.0)):
        _, waveforms = solve_half(half, sign * amplitude, frequency)
        low, high = half.swing
        halves.append(np.clip(waveforms[3], low, high))
    period = halves[0] - halves[1]
    value = np.concatenate([np.tile(period, PERIODS), period[:1]])
    time = np.arange(value.size) / (frequency * period.size)
    return time, value


def thd_dbc(model, amplitude, frequency=TONE):
    time, value = output_record(model, amplitude, frequency)
    return measure.thd_dbc(time, value, frequency, PERIODS, points_per_period=POINTS // PERIODS)


# where the distortion comes from: the same filter with some terms removed

SPLIT_TONE = 50e3
SPLIT = {
    "full": {},
    "ddofa_linear": {"ddofa_linear": True},
    "triode_linear": {"triode_orders": range(2, 8)},
    "triode_even_removed": {"triode_orders": (2, 4, 6)},
    "triode_odd_removed": {"triode_orders": (3, 5, 7)},
}


def linear_ddofa(ddofa):
    """The DDOFA with every term of second order and above removed."""
    def first_order(poly):
        kept = np.array(poly.coefficients, dtype=float)
        if kept.ndim == 1:
            kept[2:] = 0.0
        else:
            rows, columns = np.indices(kept.shape)
            kept[rows + columns >= 2] = 0.0
        return type(poly)(kept)
    return replace(ddofa, port=first_order(ddofa.port), output_error=first_order(ddofa.output_error),
                   leftover=first_order(ddofa.leftover), charge=first_order(ddofa.charge))


def variant(filter_model, ddofa_linear=False, triode_orders=()):
    """The filter with the DDOFAs made linear and/or the listed orders of the triode currents removed."""
    def changed(half):
        return replace(half, ddofa=linear_ddofa(half.ddofa) if ddofa_linear else half.ddofa,
                       r1=Triode(half.r1.current.without(*triode_orders)),
                       r2=Triode(half.r2.current.without(*triode_orders)))
    return replace(filter_model, plus=changed(filter_model.plus), minus=changed(filter_model.minus))


def thd_split(filter_model, amplitude=HALF_AMPLITUDE, frequency=SPLIT_TONE):
    """THD in dBc of the filter and of each variant in SPLIT, by name."""
    return {name: thd_dbc(variant(filter_model, **options), amplitude, frequency) for name, options in SPLIT.items()}


def spectrum_dbc(model, amplitude, frequency=TONE):
    """Frequency and dBc of the rectangular-window spectrum of the POINTS-sample output record."""
    _, value = output_record(model, amplitude, frequency)
    magnitude = np.abs(np.fft.rfft(value[:POINTS]))
    frequencies = np.arange(magnitude.size) * frequency / PERIODS
    with np.errstate(divide="ignore"):
        return frequencies, 20 * np.log10(magnitude / magnitude[PERIODS])


def full_scale(model, target=FULL_SCALE_DBC, frequency=TONE):
    """Half amplitude at which the THD reaches target, by bisection in log amplitude."""
    limit = min(min(abs(low), high) for low, high in (model.plus.swing, model.minus.swing))
    low, high = 0.02, 2.0 * limit
    if thd_dbc(model, low, frequency) >= target:
        raise MeasurementError(f"THD is above {target} dBc already at {low} V")
    if thd_dbc(model, high, frequency) < target:
        raise MeasurementError(f"THD stays under {target} dBc up to {high:.3f} V, twice the swing limit")
    for _ in range(40):
        middle = math.sqrt(low * high)
        if thd_dbc(model, middle, frequency) < target:
            low = middle
        else:
            high = middle
        if high / low < 1.0001:
            break
    return math.sqrt(low * high)


def amplitude_sweep(model, full_scale_amplitude, start_dbfs=-60.0, step_db=2.0):
    """(dBFS, THD in dBc) from start_dbfs up to the full scale."""
    rows = []
    for level in np.arange(start_dbfs, 0.0 + step_db / 2, step_db):
        amplitude = full_scale_amplitude * 10 ** (level / 20)
        rows.append((float(level), thd_dbc(model, amplitude)))
    return rows


# noise

def half_noise_density(half, frequency, temperature):
    """Output noise power density of one half in V^2/Hz, by source."""
    thermal = 4 * BOLTZMANN * (273.15 + temperature)
    ddofa = half.ddofa
    sources = {
        "r1": thermal * half.r1.conductance,
        "r2": thermal * half.r2.conductance,
        "ddofa1_port": ddofa.voltage_noise(frequency) ** 2,
        "ddofa1_cnode": ddofa.current_noise(frequency) ** 2,
        "ddofa2_port": ddofa.voltage_noise(frequency) ** 2,
        "ddofa2_cnode": ddofa.current_noise(frequency) ** 2,
    }
    return {name: density * np.abs(transfer(half, frequency, name)) ** 2 for name, density in sources.items()}


def output_noise_uv(model, frequency=None):
    """Integrated differential output noise in uV rms over NOISE_BAND, and the density by source."""
    if frequency is None:
        frequency = np.logspace(math.log10(NOISE_BAND[0]), math.log10(NOISE_BAND[1]), 401)
    total = np.zeros_like(frequency)
    by_source = {}
    for half in (model.plus, model.minus):
        for name, density in half_noise_density(half, frequency, model.temperature).items():
            by_source[name] = by_source.get(name, 0.0) + density
            total = total + density
    return measure.integrated_noise_uv(frequency, np.sqrt(total), *NOISE_BAND), frequency, total, by_source


def dynamic_range_db(full_scale_amplitude, noise_uv):
    """Full-scale differential sine (rms) over integrated noise."""
    full_scale_rms = 2 * full_scale_amplitude / math.sqrt(2)
    return 20 * math.log10(full_scale_rms / (noise_uv * 1e-6))


# fits from block records

def triode_from_sweep(voltage, current, span=0.3, order=7):
    """One side of a pair from its pin voltage above vcm and the current into the pin."""
    return Triode(fit_poly(voltage, current, order, span))


def port_from_sweep(common, difference, error, span=0.3, orders=(4, 3)):
    return fit_poly2(common, difference, error, orders, span)


def output_from_sweep(output, io_plus, io_minus, error, span=0.3):
    """Output error against the C node, and Io- + Io+ against the C node and Io+."""
    output = np.asarray(output, dtype=float)
    quiet = np.abs(io_plus) <= np.min(np.abs(io_plus)) * 1.5 + 1e-12
    error_fit = fit_poly(output[quiet], np.asarray(error)[quiet], 5, span)
    leftover = fit_poly2(output, io_plus, np.asarray(io_minus) + np.asarray(io_plus), (5, 2), span)
    return error_fit, leftover


def charge_from_transient(output, slope, residual, order=4):
    """Q(v) = sum q_k v^k, k from 1, fitted to residual = -dQ/dt = -Q'(v) dv/dt."""
    output = np.asarray(output, dtype=float)
    slope = np.asarray(slope, dtype=float)
    matrix = np.stack([-k * output ** (k - 1) * slope for k in range(1, order + 1)], axis=1)
    scale = np.max(np.abs(matrix), axis=0)
    if np.any(scale == 0):
        raise MeasurementError("charge fit: the C node does not move in the transient")
    solution, *_ = np.linalg.lstsq(matrix / scale, np.asarray(residual, dtype=float), rcond=None)
    return Poly(np.concatenate([[0.0], solution / scale]))


def impedance_from_ac(frequency, error, io_plus, highest=1e6):
    """Fit 1/Gm(s) = z0 + s z1 + s^2 z2 to -e/Io+ up to highest."""
    frequency = np.asarray(frequency, dtype=float)
    keep = frequency <= highest
    s = 2j * np.pi * frequency[keep]
    target = -np.asarray(error)[keep] / np.asarray(io_plus)[keep]
    matrix = np.stack([np.ones_like(s), s, s * s], axis=1)
    weights = 1.0 / np.abs(target)
    solution, *_ = np.linalg.lstsq(matrix * weights[:, None], target * weights, rcond=None)
    z0, z1, z2 = (float(value.real) for value in solution)
    if not z0 > 0 or not z1 > 0:
        raise MeasurementError(f"1/Gm fit is not a lagging amplifier (z0 {z0:.3g}, z1 {z1:.3g})")
    return z0, z1, z2


def capacitance_from_ac(frequency, voltage, current, band=(1e4, 1e6)):
    """Capacitance of Y = I/V, median over band."""
    frequency = np.asarray(frequency, dtype=float)
    keep = (frequency >= band[0]) & (frequency <= band[1])
    admittance = np.asarray(current)[keep] / np.asarray(voltage)[keep]
    return float(np.median(admittance.imag / (2 * np.pi * frequency[keep])))
