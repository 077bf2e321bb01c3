"""Model of the biquad's errors and noise, both halves solved together, with its parameters fitted to block benches."""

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
class Side:
    """One side of a triode pair: the current from its pin (a) to the midpoint (b), both about vcm.

    The current is (a - b) H(a + b, (a - b)^2), the general form for a channel whose ends can be swapped. A term
    s^i d^2j of H is of order 1 + i + 2j in the voltages.
    """
    shape: Poly2

    @property
    def conductance(self):
        return self.shape[0, 0]

    def __call__(self, pin, mid):
        difference = pin - mid
        return difference * self.shape(pin + mid, difference * difference)

    def slope_to_mid(self, pin, mid):
        """Derivative of the current against the midpoint voltage."""
        coefficients = self.shape.coefficients
        difference = pin - mid
        total, square = pin + mid, difference * difference
        shape = self.shape(total, square)
        along_total = np.polynomial.polynomial.polyval2d(total, square,
                                                         np.polynomial.polynomial.polyder(coefficients, axis=0))
        along_square = np.polynomial.polynomial.polyval2d(total, square,
                                                          np.polynomial.polynomial.polyder(coefficients, axis=1))
        return -shape + difference * (along_total - 2 * difference * along_square)

    def without(self, *orders):
        rows, columns = np.indices(self.shape.coefficients.shape)
        kept = np.array(self.shape.coefficients, dtype=float)
        kept[np.isin(1 + rows + 2 * columns, list(orders))] = 0.0
        return Side(Poly2(kept))

    def scaled(self, factor):
        return Side(Poly2(self.shape.coefficients * factor))

    def against_pin(self, order):
        """Coefficient of pin^order in the current with the midpoint on vcm."""
        return sum(self.shape[i, j] for i in range(order) for j in range(order) if 1 + i + 2 * j == order)


@dataclass
class Servo:
    """Common-mode servo on a pair's Rc ends (cmr): the current it drives into cmr is Yt(s) mid - Yo(s) cmr."""
    frequency: np.ndarray
    transfer: np.ndarray    # Yt, complex, S
    admittance: np.ndarray  # Yo, complex, S

    def at(self, s):
        """Yt and Yo at each complex frequency in s, interpolated in log frequency (DC takes the lowest point)."""
        frequency = np.clip(np.abs(np.asarray(s)) / (2 * np.pi), self.frequency[0], self.frequency[-1])
        grid = np.log(self.frequency)

        def interpolated(values):
            magnitude = np.exp(np.interp(np.log(frequency), grid, np.log(np.abs(values))))
            phase = np.interp(np.log(frequency), grid, np.unwrap(np.angle(values)))
            value = magnitude * np.exp(1j * phase)
            # DC must stay real: the lowest point stands for it with its real part's sign
            return np.where(np.asarray(s) == 0, np.sign(value.real) * np.abs(value), value)
        return interpolated(self.transfer), interpolated(self.admittance)


@dataclass
class Pair:
    """Triode pair from its p pin (+ half) to its n pin (- half) through a floating midpoint, with Rc on each pin.

    Rc's far ends (cmr) sit on vcm, or on the servo's output if the pair has one.
    """
    p: Side
    n: Side
    shunt_p: Poly           # Rc current from the p pin to cmr against their difference
    shunt_n: Poly
    tied: bool = False      # midpoint held on vcm, as in the earlier cut
    servo: Servo = None

    @property
    def series_conductance(self):
        gp, gn = self.p.conductance, self.n.conductance
        return gp * gn / (gp + gn)

    @property
    def driven(self):
        """Whether cmr is a node of its own, driven by the servo."""
        return self.servo is not None and not self.tied

    @property
    def shares(self):
        """Linear midpoint as shares of the p and n pins."""
        gp, gn = self.p.conductance, self.n.conductance
        return gp / (gp + gn), gn / (gp + gn)

    def admittance(self):
        """Small-signal conductances ((pp, pn), (np, nn)) of the pins with cmr held."""
        cp, cn = self.shunt_p[1], self.shunt_n[1]
        if self.tied:
            return np.array([[self.p.conductance + cp, 0.0], [0.0, self.n.conductance + cn]])
        g = self.series_conductance
        return np.array([[g + cp, -g], [-g, g + cn]])

    def midpoint(self, vp, vn, iterations=30, tolerance=1e-12):
        """Midpoint voltage at which the two sides' currents into it cancel, by Newton's method."""
        vp, vn = np.asarray(vp, dtype=float), np.asarray(vn, dtype=float)
        if self.tied:
            return np.zeros_like(vp)
        share_p, share_n = self.shares
        mid = share_p * vp + share_n * vn
        for _ in range(iterations):
            slope = self.p.slope_to_mid(vp, mid) + self.n.slope_to_mid(vn, mid)
            if np.any(slope >= 0):
                raise MeasurementError("triode pair out of its fitted range: a side's current stops rising")
            step = (self.p(vp, mid) + self.n(vn, mid)) / slope
            mid = mid - step
            if np.max(np.abs(step), initial=0.0) < tolerance:
                return mid
        raise MeasurementError("triode pair midpoint did not settle")

    def currents(self, vp, vn, cmr=0.0):
        """Currents into the p and n pins."""
        mid = self.midpoint(vp, vn)
        return self.p(vp, mid) + self.shunt_p(vp - cmr), self.n(vn, mid) + self.shunt_n(vn - cmr)

    def nonlinear(self, vp, vn, cmr=0.0):
        """Pin currents beyond their small-signal part, the part of Rc's currents among them, and the midpoint's."""
        mid = self.midpoint(vp, vn)
        y = self.admittance()
        shunt_p = self.shunt_p.without(0, 1)(vp - cmr)
        shunt_n = self.shunt_n.without(0, 1)(vn - cmr)
        into_p = self.p(vp, mid) + self.shunt_p[1] * vp + shunt_p - y[0, 0] * vp - y[0, 1] * vn
        into_n = self.n(vn, mid) + self.shunt_n[1] * vn + shunt_n - y[1, 0] * vp - y[1, 1] * vn
        share_p, share_n = self.shares
        return into_p, into_n, shunt_p + shunt_n, mid - share_p * vp - share_n * vn

    def noise(self, thermal):
        """Thermal sources as (name, power density, weight into the p pin, into the n pin, into cmr)."""
        gp, gn = self.p.conductance, self.n.conductance
        if self.tied:
            sides = [("p_side", thermal * gp, 1.0, 0.0, 0.0), ("n_side", thermal * gn, 0.0, 1.0, 0.0)]
        else:
            # a side's source splits between the pins as the other side's share of the series conductance
            sides = [("p_side", thermal * gp, gn / (gp + gn), -gn / (gp + gn), 0.0),
                     ("n_side", thermal * gn, gp / (gp + gn), -gp / (gp + gn), 0.0)]
        return sides + [("rc_p", thermal * self.shunt_p[1], 1.0, 0.0, 1.0),
                        ("rc_n", thermal * self.shunt_n[1], 0.0, 1.0, 1.0)]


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

    def port_error(self, common, difference, output):
        """Port error beyond the finite gain, with the offset (port A's constant) once."""
        return self.port.without((0, 1))(common, difference) + self.output_error.without(0)(output)

    def leftover_error(self, output, current):
        """C node current beyond Go and the copy of Io+, with its DC common-mode part."""
        return self.leftover.without((1, 0), (0, 1))(output, current)

    def charge_nonlinear(self, output):
        return self.charge.without(0, 1)(output)


@dataclass
class Half:
    r1_capacitance: float
    r2_capacitance: float
    c1: float
    c2: float
    ddofa: Ddofa
    swing: tuple            # lowest and highest lp about vcm


@dataclass
class Filter:
    r1: Pair
    r2: Pair
    plus: Half
    minus: Half
    temperature: float
    figures: dict = field(default_factory=dict)

    @property
    def halves(self):
        return (self.plus, self.minus)


# linear network of both halves, unknowns (r1, bp, r2, lp) of the + half, then of the - half, then the cmr node of
# each pair that has a servo

LP = (3, 7)
PAIRS = ("r1", "r2")


def node_count(model):
    return 8 + sum(getattr(model, name).driven for name in PAIRS)


def cmr_nodes(model):
    """Index of each pair's cmr node, or None where cmr is vcm."""
    nodes, next_node = {}, 8
    for name in PAIRS:
        nodes[name] = next_node if getattr(model, name).driven else None
        next_node += getattr(model, name).driven
    return nodes


def linear_matrix(model, s):
    """Matrix of the filter's equations at each complex frequency in s.

    The rows of each half are, with Ik = Yk r + s Crk rk - Gck cmrk and Yk the pair's pin conductances:
        r1 - bp + lp + I1/Gm = in           (1 + eps) I1 + (s C1 + Go) bp = 0
        r2 - bp + I2/Gm = 0                 (1 + eps) I2 + (s C2 + Go) lp = 0
    and a servo's cmr node balances Rc's currents against Yt mid - Yo cmr.
    """
    size = node_count(model)
    matrix = np.zeros(np.shape(s) + (size, size), dtype=complex)
    cmr = cmr_nodes(model)
    for side, half in enumerate(model.halves):
        ddofa = half.ddofa
        z = ddofa.inverse_gm(s)
        gain = 1.0 + ddofa.ratio_error
        o = 4 * side
        matrix[..., o, o] = 1.0
        matrix[..., o, o + 1] = -1.0
        matrix[..., o, o + 3] = 1.0
        matrix[..., o + 1, o + 1] = s * (half.c1 + ddofa.output_capacitance) + ddofa.output_conductance
        matrix[..., o + 2, o + 1] = -1.0
        matrix[..., o + 2, o + 2] = 1.0
        matrix[..., o + 3, o + 3] = s * (half.c2 + ddofa.output_capacitance) + ddofa.output_conductance
        for index, name in enumerate(PAIRS):
            pair = getattr(model, name)
            y = pair.admittance()
            row = o + 2 * index
            current = {2 * index: y[side, 0] + 0j, 4 + 2 * index: y[side, 1] + 0j}
            current[row] = current[row] + s * (half.r1_capacitance, half.r2_capacitance)[index]
            if cmr[name] is not None:
                current[cmr[name]] = -(pair.shunt_p, pair.shunt_n)[side][1] + 0j
            for column, value in current.items():
                matrix[..., row, column] += z * value
                matrix[..., row + 1, column] += gain * value
    for index, name in enumerate(PAIRS):
        pair = getattr(model, name)
        if cmr[name] is None:
            continue
        transfer, admittance = pair.servo.at(s)
        share_p, share_n = pair.shares
        node = cmr[name]
        matrix[..., node, node] = pair.shunt_p[1] + pair.shunt_n[1] + admittance
        matrix[..., node, 2 * index] = -(pair.shunt_p[1] + transfer * share_p)
        matrix[..., node, 4 + 2 * index] = -(pair.shunt_n[1] + transfer * share_n)
    return matrix


def pin_current_rows(model, s, pair, side):
    """Right-hand side of a unit current drawn into one pin of a pair (pair 1 or 2, side 0 for + or 1 for -)."""
    half = model.halves[side]
    vector = np.zeros(np.shape(s) + (node_count(model),), dtype=complex)
    row = 4 * side + 2 * (pair - 1)
    vector[..., row] = -half.ddofa.inverse_gm(s)
    vector[..., row + 1] = -(1.0 + half.ddofa.ratio_error)
    return vector


def source_vectors(model, s):
    """Right-hand sides for a unit source at each entry point, by name.

    input is a differential input of 1 (+ half 1/2, - half -1/2), a pair's p and n are currents drawn into its pins,
    and its cmr a current into its cmr node.
    """
    size = node_count(model)
    vectors = {}
    vector = np.zeros(np.shape(s) + (size,), dtype=complex)
    vector[..., 0], vector[..., 4] = 0.5, -0.5
    vectors["input"] = vector
    for side, name in enumerate(("plus", "minus")):
        for row, entry in enumerate(("ddofa1_port", "ddofa1_cnode", "ddofa2_port", "ddofa2_cnode")):
            vector = np.zeros(np.shape(s) + (size,), dtype=complex)
            vector[..., 4 * side + row] = 1.0
            vectors[f"{name}.{entry}"] = vector
    for index, name in enumerate(PAIRS):
        for side, pin in enumerate(("p", "n")):
            vectors[f"{name}.{pin}"] = pin_current_rows(model, s, index + 1, side)
        vector = np.zeros(np.shape(s) + (size,), dtype=complex)
        node = cmr_nodes(model)[name]
        if node is not None:
            vector[..., node] = 1.0
        vectors[f"{name}.cmr"] = vector
    return vectors


def transfer(model, frequency, source):
    """Transfer from a right-hand side (a name of source_vectors, or a function of s) to lp+ - lp-."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    vector = source(s) if callable(source) else source_vectors(model, s)[source]
    solution = np.linalg.solve(linear_matrix(model, s), vector[..., None])[..., 0]
    return solution[..., LP[0]] - solution[..., LP[1]]


# harmonic balance of the whole filter

def solve(model, amplitude, frequency=TONE, points=POINTS // PERIODS, iterations=80, tolerance=1e-12):
    """Periodic waveforms of every node about vcm over one period, for in+ = -in- = amplitude sin(wt).

    Returns the drive and a (nodes, points) array in the order of linear_matrix. The iteration stops once no node
    moves by more than tolerance times the larger of the amplitude and 0.1 V.
    """
    phase = 2 * np.pi * np.arange(points) / points
    drive = amplitude * np.sin(phase)
    bins = np.arange(points // 2 + 1)
    s = 2j * np.pi * frequency * bins
    matrix = linear_matrix(model, s)
    spectrum_in = np.fft.rfft(drive)
    cmr = cmr_nodes(model)
    coefficients = [(half.ddofa.inverse_gm(s), 1.0 + half.ddofa.ratio_error) for half in model.halves]
    transfers = {name: getattr(model, name).servo.at(s)[0] for name in PAIRS if cmr[name] is not None}

    # The rounding floor of the FFT round trip grows with the signal (3e-14 V at 0.4 V), so the limit does too.
    limit = tolerance * max(abs(amplitude), 0.1)
    size = node_count(model)
    waveforms = np.zeros((size, points))
    previous = None
    for _ in range(iterations):
        sources = nonlinear_sources(model, drive, waveforms)
        spectra = {key: np.fft.rfft(value, axis=-1) for key, value in sources.items()}
        right = np.zeros((bins.size, size), dtype=complex)
        for side, sign in ((0, 1.0), (1, -1.0)):
            e1, d1, e2, d2 = spectra["direct"][side]
            i1, i2 = spectra["drawn"][side]
            q1, q2 = spectra["charge"][side]
            z, gain = coefficients[side]
            o = 4 * side
            right[:, o] = sign * spectrum_in + e1 - z * i1
            right[:, o + 1] = d1 - s * q1 - gain * i1
            right[:, o + 2] = e2 - z * i2
            right[:, o + 3] = d2 - s * q2 - gain * i2
        for index, name in enumerate(PAIRS):
            if cmr[name] is not None:
                right[:, cmr[name]] = spectra["shunt"][index] + transfers[name] * spectra["mid"][index]
        solution = np.linalg.solve(matrix, right[..., None])[..., 0]
        waveforms = np.fft.irfft(solution.T, n=points, axis=1)
        if previous is not None and np.max(np.abs(waveforms - previous)) < limit:
            return drive, waveforms
        previous = waveforms
    raise MeasurementError(f"harmonic balance did not settle in {iterations} iterations at {amplitude:g} V")


def nonlinear_sources(model, drive, waveforms):
    """Nonlinear terms in the time domain, by kind.

    direct holds e1, d1, e2, d2 of each half, drawn the pairs' currents beyond their small-signal part at each
    half's R1 and R2 nodes, charge the C node pins' charges, and shunt and mid each pair's Rc currents into cmr and
    midpoint beyond their small-signal parts.
    """
    cmr = cmr_nodes(model)
    drawn = np.zeros((2, 2, drive.size))
    shunt = np.zeros((2, drive.size))
    mid = np.zeros((2, drive.size))
    currents = np.zeros((2, 2, drive.size))
    for index, name in enumerate(PAIRS):
        pair = getattr(model, name)
        plus, minus = waveforms[2 * index], waveforms[4 + 2 * index]
        far = waveforms[cmr[name]] if cmr[name] is not None else 0.0
        into_p, into_n, shunt[index], mid[index] = pair.nonlinear(plus, minus, far)
        drawn[0, index], drawn[1, index] = into_p, into_n
        y = pair.admittance()
        gc = (pair.shunt_p[1], pair.shunt_n[1])
        for side in (0, 1):
            currents[side, index] = (drawn[side, index] + y[side, 0] * plus + y[side, 1] * minus
                                     - (gc[side] * far if cmr[name] is not None else 0.0))
    direct = np.zeros((2, 4, drive.size))
    charge = np.zeros((2, 2, drive.size))
    for side, (half, sign) in enumerate(((model.plus, 1.0), (model.minus, -1.0))):
        r1, bp, r2, lp = waveforms[4 * side: 4 * side + 4]
        ddofa = half.ddofa
        drive_half = sign * drive
        direct[side] = [ddofa.port_error((drive_half + lp) / 2, drive_half - lp, bp),
                        ddofa.leftover_error(bp, currents[side, 0]),
                        ddofa.port_error(bp / 2, bp, lp),
                        ddofa.leftover_error(lp, currents[side, 1])]
        charge[side] = [ddofa.charge_nonlinear(bp), ddofa.charge_nonlinear(lp)]
    return {"direct": direct, "drawn": drawn, "charge": charge, "shunt": shunt, "mid": mid}


# whole filter

def clipped_outputs(model, amplitude, frequency=TONE):
    """lp of each half over one period, clipped at its working range, and all eight waveforms."""
    _, waveforms = solve(model, amplitude, frequency)
    outputs = [np.clip(waveforms[node], *half.swing) for node, half in zip(LP, model.halves)]
    return outputs, waveforms


def output_record(model, amplitude, frequency=TONE):
    """Time and differential output over PERIODS whole periods, POINTS samples and the closing one."""
    (plus, minus), _ = clipped_outputs(model, amplitude, frequency)
    period = plus - minus
    value = np.concatenate([np.tile(period, PERIODS), period[:1]])
    time = np.arange(value.size) / (frequency * period.size)
    return time, value


def thd_dbc(model, amplitude, frequency=TONE):
    time, value = output_record(model, amplitude, frequency)
    return measure.thd_dbc(time, value, frequency, PERIODS, points_per_period=POINTS // PERIODS)


def harmonic(waveform, order):
    """Complex peak amplitude of one harmonic of a one-period waveform (order 0 gives the mean)."""
    value = np.fft.rfft(waveform)[order] / waveform.size
    return value if order == 0 else 2 * value


def common_mode(model, amplitude=HALF_AMPLITUDE, frequency=TONE):
    """Mean and second harmonic of the common mode of each pair of half nodes, (r1, bp, r2, lp), in V."""
    _, waveforms = solve(model, amplitude, frequency)
    rows = {}
    for index, name in enumerate(("r1", "bp", "r2", "lp")):
        middle = (waveforms[index] + waveforms[index + 4]) / 2
        rows[name] = (float(harmonic(middle, 0).real), complex(harmonic(middle, 2)))
    return rows


# where the distortion comes from: the same filter with some terms removed

SPLIT_TONE = 50e3
SPLIT = {
    "full": {},
    "ddofa_linear": {"ddofa_parts": ("port", "output")},
    "ddofa_port_linear": {"ddofa_parts": ("port",)},
    "ddofa_output_linear": {"ddofa_parts": ("output",)},
    "ddofa_dc_removed": {"ddofa_parts": ("dc",)},
    "triode_linear": {"triode_orders": range(2, 8)},
    "triode_even_removed": {"triode_orders": (2, 4, 6)},
    "triode_odd_removed": {"triode_orders": (3, 5, 7)},
    "r1_even_removed": {"triode_orders": (2, 4, 6), "pairs": ("r1",)},
    "r2_even_removed": {"triode_orders": (2, 4, 6), "pairs": ("r2",)},
}


def linear_ddofa(ddofa, parts=("port", "output")):
    """The DDOFA with the terms of second order and above removed from the listed parts.

    port is e against port A, output is e, the leftover and the charge against the C node, and dc removes the
    offset and the DC output current instead.
    """
    def first_order(poly):
        kept = np.array(poly.coefficients, dtype=float)
        if kept.ndim == 1:
            kept[2:] = 0.0
        else:
            rows, columns = np.indices(kept.shape)
            kept[rows + columns >= 2] = 0.0
        return type(poly)(kept)
    changed = {}
    if "port" in parts:
        changed["port"] = first_order(ddofa.port)
    if "output" in parts:
        changed.update(output_error=first_order(ddofa.output_error), leftover=first_order(ddofa.leftover),
                       charge=first_order(ddofa.charge))
    if "dc" in parts:
        changed.update(port=changed.get("port", ddofa.port).without((0, 0)),
                       output_error=changed.get("output_error", ddofa.output_error).without(0),
                       leftover=changed.get("leftover", ddofa.leftover).without((0, 0)))
    return replace(ddofa, **changed)


def variant(filter_model, ddofa_parts=(), triode_orders=(), pairs=("r1", "r2")):
    """The filter with parts of the DDOFAs made linear and/or the listed orders of the pairs' sides removed."""
    def changed_half(half):
        return replace(half, ddofa=linear_ddofa(half.ddofa, ddofa_parts)) if ddofa_parts else half

    def changed_pair(pair):
        return replace(pair, p=pair.p.without(*triode_orders), n=pair.n.without(*triode_orders))
    pairs_changed = {name: changed_pair(getattr(filter_model, name)) for name in pairs}
    return replace(filter_model, plus=changed_half(filter_model.plus), minus=changed_half(filter_model.minus),
                   **pairs_changed)


def thd_split(filter_model, amplitude=HALF_AMPLITUDE, frequency=SPLIT_TONE):
    """THD in dBc of the filter and of each variant in SPLIT, by name."""
    return {name: thd_dbc(variant(filter_model, **options), amplitude, frequency) for name, options in SPLIT.items()}


# each source of nonlinearity alone, or with the pairs' square law that mixes its common mode into the signal
ALONE = {
    "output": {"ddofa_parts": ("port",), "triode_orders": range(2, 8)},
    "port": {"ddofa_parts": ("output",), "triode_orders": range(2, 8)},
    "pairs": {"ddofa_parts": ("port", "output")},
    "output_with_pairs": {"ddofa_parts": ("port",)},
}


def third_harmonic(filter_model, amplitude=HALF_AMPLITUDE, frequency=TONE):
    """Third harmonic of the differential output, complex in V against the fundamental's phase."""
    (plus, minus), _ = clipped_outputs(filter_model, amplitude, frequency)
    first = harmonic(plus - minus, 1)
    return harmonic(plus - minus, 3) * abs(first) ** 3 / first ** 3


def third_harmonic_split(filter_model, amplitude=HALF_AMPLITUDE, frequency=TONE):
    return {name: third_harmonic(variant(filter_model, **options), amplitude, frequency)
            for name, options in ALONE.items()}


def rewired(filter_model, shunt_ratio=None, tied=False):
    """The filter with its pairs redrawn at the same small-signal resistance a pin.

    shunt_ratio sets Rc over that resistance, and tied puts the midpoints on vcm with no Rc. The sides keep their
    fitted shape and are scaled in conductance, which stands for a change of gate voltage.
    """
    def redrawn(pair):
        admittance = pair.admittance()
        total = admittance[0, 0] - admittance[0, 1]
        shunt = pair.shunt_p[1]
        if tied:
            scale, new_shunt = total / (total - shunt), 0.0
        else:
            new_shunt = total / shunt_ratio
            scale = (total - new_shunt) / (total - shunt)
        factor = new_shunt / shunt if shunt else 0.0
        return Pair(p=pair.p.scaled(scale), n=pair.n.scaled(scale),
                    shunt_p=Poly(pair.shunt_p.coefficients * factor), shunt_n=Poly(pair.shunt_n.coefficients * factor),
                    tied=tied)
    return replace(filter_model, r1=redrawn(filter_model.r1), r2=redrawn(filter_model.r2))


def spectrum_dbc(model, amplitude, frequency=TONE):
    """Frequency and dBc of the rectangular-window spectrum of the POINTS-sample output record."""
    _, value = output_record(model, amplitude, frequency)
    magnitude = np.abs(np.fft.rfft(value[:POINTS]))
    frequencies = np.arange(magnitude.size) * frequency / PERIODS
    with np.errstate(divide="ignore"):
        return frequencies, 20 * np.log10(magnitude / magnitude[PERIODS])


def full_scale(model, target=FULL_SCALE_DBC, frequency=TONE):
    """Half amplitude at which the THD reaches target, by bisection in log amplitude.

    Above the swing limit, where the blocks' fits no longer hold, an amplitude at which the harmonic balance does
    not settle counts as beyond the target.
    """
    limit = min(min(abs(low), high) for low, high in (model.plus.swing, model.minus.swing))

    def beyond(amplitude):
        try:
            return thd_dbc(model, amplitude, frequency) >= target
        except MeasurementError:
            if amplitude > limit:
                return True
            raise

    low, high = 0.02, 2.0 * limit
    if beyond(low):
        raise MeasurementError(f"THD is above {target} dBc already at {low} V")
    if not beyond(high):
        raise MeasurementError(f"THD stays under {target} dBc up to {high:.3f} V, twice the swing limit")
    for _ in range(40):
        middle = math.sqrt(low * high)
        if beyond(middle):
            high = middle
        else:
            low = middle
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

def noise_density(model, frequency):
    """Differential output noise power density in V^2/Hz, by source, every source independent of the others."""
    thermal = 4 * BOLTZMANN * (273.15 + model.temperature)
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    vectors = source_vectors(model, s)
    matrix = linear_matrix(model, s)
    sources = {}
    for name, half in (("plus", model.plus), ("minus", model.minus)):
        for stage in ("ddofa1", "ddofa2"):
            sources[f"{name}.{stage}_port"] = (half.ddofa.voltage_noise(frequency) ** 2, vectors[f"{name}.{stage}_port"])
            sources[f"{name}.{stage}_cnode"] = (half.ddofa.current_noise(frequency) ** 2,
                                                vectors[f"{name}.{stage}_cnode"])
    for pair_name in PAIRS:
        pair = getattr(model, pair_name)
        for entry, density, into_p, into_n, into_cmr in pair.noise(thermal):
            vector = (into_p * vectors[f"{pair_name}.p"] + into_n * vectors[f"{pair_name}.n"]
                      + into_cmr * vectors[f"{pair_name}.cmr"])
            sources[f"{pair_name}.{entry}"] = (density, vector)
    result = {}
    for name, (density, vector) in sources.items():
        solution = np.linalg.solve(matrix, vector[..., None])[..., 0]
        result[name] = density * np.abs(solution[..., LP[0]] - solution[..., LP[1]]) ** 2
    return result


def output_noise_uv(model, frequency=None):
    """Integrated differential output noise in uV rms over NOISE_BAND, and the density by source."""
    if frequency is None:
        frequency = np.logspace(math.log10(NOISE_BAND[0]), math.log10(NOISE_BAND[1]), 401)
    by_source = noise_density(model, frequency)
    total = sum(by_source.values())
    return measure.integrated_noise_uv(frequency, np.sqrt(total), *NOISE_BAND), frequency, total, by_source


def dynamic_range_db(full_scale_amplitude, noise_uv):
    """Full-scale differential sine (rms) over integrated noise."""
    full_scale_rms = 2 * full_scale_amplitude / math.sqrt(2)
    return 20 * math.log10(full_scale_rms / (noise_uv * 1e-6))


# fits from block records

def side_from_sweep(pin, mid, current, span=0.3, order=7):
    """One side of a pair from its pin and midpoint voltages above vcm and the current from pin to midpoint."""
    pin, mid, current = (np.asarray(value, dtype=float) for value in (pin, mid, current))
    if not pin.shape == mid.shape == current.shape:
        raise MeasurementError("side fit: pin, midpoint and current differ in length")
    keep = (np.abs(pin) <= span) & (np.abs(mid) <= span)
    terms = [(i, j) for i in range(order) for j in range(order) if 1 + i + 2 * j <= order]
    if np.count_nonzero(keep) < 2 * len(terms):
        raise MeasurementError(f"side fit: {np.count_nonzero(keep)} points for {len(terms)} terms")
    pin, mid, current = pin[keep] / span, mid[keep] / span, current[keep]
    difference, total = pin - mid, pin + mid
    matrix = np.stack([difference * total ** i * difference ** (2 * j) for i, j in terms], axis=1)
    solution, *_ = np.linalg.lstsq(matrix, current, rcond=None)
    coefficients = np.zeros((order, order // 2 + 1))
    for (i, j), value in zip(terms, solution):
        coefficients[i, j] = value / span ** (1 + i + 2 * j)
    if not coefficients[0, 0] > 0:
        raise MeasurementError(f"side fit: conductance {coefficients[0, 0]:.3g} S is not positive")
    return Side(Poly2(coefficients))


def shunt_from_sweep(voltage, current, span=0.3, order=3):
    """Rc current against its pin voltage above vcm, through the origin."""
    fitted = fit_poly(voltage, current, order, span).without(0)
    if not fitted[1] > 0:
        raise MeasurementError(f"Rc fit: conductance {fitted[1]:.3g} S is not positive")
    return fitted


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
