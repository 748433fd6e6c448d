"""Behavioural model of the Nevlin biquad.

The filter is two integrators on the differential node pairs x and out:

    C1(v_x) dv_x/dt   = i1(v_in, v_x) - i2(v_out, v_x)
    C2(v_out) dv_out/dt = i3(v_x, v_out) - i4(v_out, v_out)

Every transconductor is the same cell, i(v_in, v_out), the half difference of
its output currents for a differential input v_in and a differential voltage
v_out across its own outputs. gm2 and gm4 are wired with their outputs
crossed, so i2(v_out, v_x) = -i(v_out, -v_x) and i4 = i(v_out, -v_out) taken
with its sign. Each current can lag its static value by the transconductor's
excess phase, tau di/dt = i(v) - i, and carries a high-passed cube of its
input (DynamicCubic). Each node pair also carries the part of its admittance
that fades with frequency (NodeBranch).

The common mode of each node pair, c_x and c_out, is held by its CMFB loop,
a conductance G_cm against a capacitance C_cm. Each transconductor puts a
common-mode current i_cm(v_in, v_out) at twice the tone into its outputs, and one
g_cm c_in from the common mode of its own inputs; that input common mode
also moves its differential current by c_in di/dc(v_in):

    C_cm,x dc_x/dt     = i_cm1 + i_cm2 + g_cm c_out - G_cm,x c_x
    C_cm,out dc_out/dt = i_cm3 + i_cm4 + g_cm (c_x + c_out) - G_cm,out c_out

where each i_cm is taken at its cell's input and output voltages.
"""
from dataclasses import dataclass

import numpy as np
from scipy.integrate import solve_ivp
from scipy.interpolate import CubicSpline

from .table import ExtractError
from .thd import harmonics


def level_terms(v_in, levels, values, parity):
    """Splines over v_in of the polynomial in the output level through each level.

    values[j] is a sweep over v_in at levels[j]. parity -1 makes the whole
    odd, f(-v, -w) = -f(v, w), and +1 even, before the fit.
    """
    v_in = np.asarray(v_in, dtype=float)
    levels = np.asarray(levels, dtype=float)
    values = np.asarray(values, dtype=float)
    if values.shape != (len(levels), len(v_in)):
        raise ExtractError(f"sweeps have shape {values.shape}, expected {(len(levels), len(v_in))}")
    if len(v_in) < 8 or np.any(np.diff(v_in) <= 0):
        raise ExtractError("sweep input must rise in at least 8 points")
    if not np.allclose(v_in, -v_in[::-1], atol=1e-9) or not np.allclose(levels, -levels[::-1], atol=1e-9):
        raise ExtractError("sweep input and output levels must be symmetric about zero")
    if not np.all(np.isfinite(values)):
        raise ExtractError("sweep values are not finite")
    symmetric = (values + parity * values[::-1, ::-1]) / 2
    powers = np.vander(levels, len(levels), increasing=True)
    coefficients = np.linalg.solve(powers, symmetric)
    return [CubicSpline(v_in, row) for row in coefficients]


def polynomial_in_level(terms, v_in, v_out):
    """Sum of terms[k](v_in) v_out**k."""
    total = 0.0
    for power, term in enumerate(terms):
        total = total + term(v_in) * v_out**power
    return total


class Transconductor:
    """Static output current of one transconductor, i(v_in, v_out).

    terms[k] is a function of v_in that multiplies v_out**k, so
    i = terms[0](v_in) + terms[1](v_in) v_out + terms[2](v_in) v_out**2 + ...
    """

    def __init__(self, terms, lag_s=0.0, dynamic=None, common_mode=None):
        if not terms:
            raise ExtractError("a transconductor needs at least one term")
        if lag_s < 0:
            raise ExtractError("the excess-phase lag must not be negative")
        self.terms = list(terms)
        self.lag_s = float(lag_s)
        self.dynamic = dynamic or DynamicCubic()
        self.common_mode = common_mode or CommonModeTerms()

    def differential(self, v_in, v_out, c_in):
        """Differential current with the input common mode c_in away from vcm."""
        return self(v_in, v_out) + c_in * self.common_mode.sensitivity(v_in)

    def __call__(self, v_in, v_out):
        return polynomial_in_level(self.terms, v_in, v_out)

    @classmethod
    def linear(cls, gm, go=0.0, lag_s=0.0):
        """i = gm v_in - go v_out."""
        return cls([lambda v: gm * v, lambda v: -go + 0 * v], lag_s)

    @classmethod
    def polynomial(cls, coefficients, go=0.0, lag_s=0.0):
        """i = sum of coefficients[k] v_in**k, less go v_out."""
        coefficients = np.asarray(coefficients, dtype=float)
        return cls([lambda v: np.polynomial.polynomial.polyval(v, coefficients), lambda v: -go + 0 * v], lag_s)

    @classmethod
    def from_sweeps(cls, v_in, v_out_levels, currents, lag_s=0.0):
        """The cell from DC sweeps of v_in at several output voltages.

        currents[j] is the sweep at v_out_levels[j]. Each sweep is made odd
        with its mirror image, i(v, w) = -i(-v, -w), so the levels must be
        symmetric about zero and the sweep symmetric about zero input. At
        each input the output dependence is the polynomial through the levels,
        and each of its coefficients is a cubic spline over the input.
        """
        return cls(level_terms(v_in, v_out_levels, currents, -1), lag_s)

    def varied(self, scale=1.0, offset=0.0):
        """A mismatched copy: the current scaled and the input shifted by offset."""
        terms = [lambda v, term=term: scale * term(v + offset) for term in self.terms]
        return Transconductor(terms, self.lag_s, self.dynamic, self.common_mode)

    def gm(self, v_in=0.0, step=1e-4):
        """Incremental transconductance at v_in with the outputs at zero."""
        return float((self(v_in + step, 0.0) - self(v_in - step, 0.0)) / (2 * step))

    def go(self, step=1e-4):
        """Output conductance at zero input, positive for a resistive output."""
        return float(-(self(0.0, step) - self(0.0, -step)) / (2 * step))


class DynamicCubic:
    """Third-order current that the DC sweep does not show, gain * HP(v_in**3).

    HP is a first-order high-pass with time constant tau_s, so the term is
    absent at DC, where the sweep holds, and grows over the tone band.
    """

    def __init__(self, gain=0.0, tau_s=1e-9):
        if not tau_s > 0:
            raise ExtractError("the dynamic third-order term needs a positive time constant")
        self.gain = float(gain)
        self.tau_s = float(tau_s)


class CommonModeTerms:
    """Common-mode behaviour of one transconductor.

    current(v_in, v_out) is the common-mode output current (both outputs,
    less its value at zero), sensitivity(v_in) the change of the differential
    current per volt of input common mode, and gm the common-mode output
    current per volt of input common mode.
    """

    def __init__(self, current_terms=None, sensitivity=None, gm=0.0):
        self.current_terms = current_terms or [lambda v: 0.0 * v]
        self.sensitivity = sensitivity or (lambda v: 0.0 * v)
        self.gm = float(gm)

    def current(self, v_in, v_out):
        return polynomial_in_level(self.current_terms, v_in, v_out)


class CommonModeNode:
    """A node pair's common mode: its CMFB conductance and its capacitance, both nodes together."""

    def __init__(self, conductance=0.0, capacitance=1.0):
        if conductance < 0 or not capacitance > 0:
            raise ExtractError("a common-mode node needs a non-negative conductance and a positive capacitance")
        self.conductance = float(conductance)
        self.capacitance = float(capacitance)


class NodeCapacitance:
    """Differential capacitance of a node pair, C(v) = c0 + c2 v**2."""

    def __init__(self, c0, c2=0.0):
        if not c0 > 0:
            raise ExtractError(f"node capacitance {c0!r} is not positive")
        self.c0 = float(c0)
        self.c2 = float(c2)

    def __call__(self, v):
        return self.c0 + self.c2 * v**2

    @classmethod
    def from_levels(cls, levels, values):
        """Fit c0 and c2 to capacitances read at symmetric DC levels."""
        levels = np.asarray(levels, dtype=float)
        values = np.asarray(values, dtype=float)
        if levels.shape != values.shape or len(levels) < 2 or not np.all(np.isfinite(values)):
            raise ExtractError("node capacitance needs finite values at two levels or more")
        matrix = np.column_stack([np.ones_like(levels), levels**2])
        (c0, c2), *_ = np.linalg.lstsq(matrix, values, rcond=None)
        return cls(c0, c2)


class NodeBranch:
    """Part of a node's admittance that fades with frequency, g s tau / (1 + s tau).

    The branch current is g (v - u) with tau du/dt = v - u. The transconductor
    outputs give a negative g: capacitance that shows only above the branch's
    corner, with a negative conductance around it.
    """

    def __init__(self, conductance=0.0, tau_s=1.0):
        if not tau_s > 0:
            raise ExtractError("a node branch needs a positive time constant")
        self.conductance = float(conductance)
        self.tau_s = float(tau_s)


@dataclass
class Biquad:
    """The filter as its two node equations."""

    gm1: Transconductor
    gm2: Transconductor
    gm3: Transconductor
    gm4: Transconductor
    c1: NodeCapacitance
    c2: NodeCapacitance
    branch_x: NodeBranch = None
    branch_out: NodeBranch = None
    common_x: CommonModeNode = None
    common_out: CommonModeNode = None

    STATES = 14

    def __post_init__(self):
        self.branch_x = self.branch_x or NodeBranch()
        self.branch_out = self.branch_out or NodeBranch()

    @classmethod
    def matched(cls, cell, c1, c2, branch_x=None, branch_out=None, common_x=None, common_out=None):
        """Four copies of one transconductor."""
        return cls(cell, cell, cell, cell, c1, c2, branch_x, branch_out, common_x, common_out)

    def with_cells(self, cells):
        """The same filter with other transconductors."""
        return Biquad(*cells, self.c1, self.c2, self.branch_x, self.branch_out, self.common_x, self.common_out)

    def cells(self):
        return (self.gm1, self.gm2, self.gm3, self.gm4)

    def static_currents(self, v_in, v_x, v_out, c_x=0.0, c_out=0.0):
        """The four currents into the node pairs, as the equations take them."""
        return (self.gm1.differential(v_in, v_x, 0.0), -self.gm2.differential(v_out, -v_x, c_out),
                self.gm3.differential(v_x, v_out, c_x), -self.gm4.differential(v_out, -v_out, c_out))

    def common_mode_currents(self, v_in, v_x, v_out, c_x, c_out):
        """Net common-mode current into node x and into the output."""
        gm1, gm2, gm3, gm4 = (cell.common_mode for cell in self.cells())
        into_x = (gm1.current(v_in, v_x) + gm2.current(v_out, -v_x) + gm2.gm * c_out
                  - self.common_x.conductance * c_x)
        into_out = (gm3.current(v_x, v_out) + gm4.current(v_out, -v_out) + gm3.gm * c_x + gm4.gm * c_out
                    - self.common_out.conductance * c_out)
        return into_x, into_out

    def common_mode_change(self, v_in, v_x, v_out, c_x, c_out):
        """dc_x/dt and dc_out/dt; without common-mode nodes both stay at rest."""
        if self.common_x is None or self.common_out is None:
            return -c_x / 1.0, -c_out / 1.0
        into_x, into_out = self.common_mode_currents(v_in, v_x, v_out, c_x, c_out)
        return into_x / self.common_x.capacitance, into_out / self.common_out.capacitance

    def derivative(self, v_in, state):
        """Time derivative of the state.

        The state is v_x, v_out, the four lagged currents, u_x and u_out of the
        node branches, c_x and c_out, and the four high-passed cubes.
        """
        v_x, v_out, c_x, c_out = state[0], state[1], state[8], state[9]
        static = self.static_currents(v_in, v_x, v_out, c_x, c_out)
        inputs = (v_in, v_out, v_x, v_out)
        signs = (1, -1, 1, -1)
        currents = []
        change = []
        dynamic_change = []
        for index, (cell, value, v_cell, sign) in enumerate(zip(self.cells(), static, inputs, signs)):
            if cell.lag_s > 0:
                lagged = state[2 + index]
                change.append((value - lagged) / cell.lag_s)
                value = lagged
            else:
                # an unused state, held at rest so the state matrix stays regular
                change.append(-state[2 + index] / 1.0)
            cube, filtered = v_cell**3, state[10 + index]
            dynamic_change.append((cube - filtered) / cell.dynamic.tau_s)
            currents.append(value + sign * cell.dynamic.gain * (cube - filtered))
        u_x, u_out = state[6], state[7]
        branch_x = self.branch_x.conductance * (v_x - u_x)
        branch_out = self.branch_out.conductance * (v_out - u_out)
        dx = (currents[0] + currents[1] - branch_x) / self.c1(v_x)
        dout = (currents[2] + currents[3] - branch_out) / self.c2(v_out)
        du_x = (v_x - u_x) / self.branch_x.tau_s
        du_out = (v_out - u_out) / self.branch_out.tau_s
        dc_x, dc_out = self.common_mode_change(v_in, v_x, v_out, c_x, c_out)
        return np.array([dx, dout, *change, du_x, du_out, dc_x, dc_out, *dynamic_change])

    def jacobian(self, step=1e-6, state=None):
        """Small-signal state matrix and input vector about a state, by default zero."""
        size = self.STATES
        point = np.zeros(size) if state is None else np.asarray(state, dtype=float)
        matrix = np.zeros((size, size))
        for column in range(size):
            delta = np.zeros(size)
            delta[column] = step
            matrix[:, column] = (self.derivative(0.0, point + delta) - self.derivative(0.0, point - delta)) / (2 * step)
        source = (self.derivative(step, point) - self.derivative(-step, point)) / (2 * step)
        return matrix, source

    def pole(self):
        """Pole frequency (rad/s) and Q of the complex pair nearest the origin."""
        matrix, _ = self.jacobian()
        eigenvalues = np.linalg.eigvals(matrix)
        # the filter's pair rings; repeated real poles of the inner states can
        # come out of the eigenvalue solver with a tiny imaginary part
        pair = [value for value in eigenvalues if value.imag > 0.3 * abs(value)]
        if not pair:
            raise ExtractError("the model has no complex pole pair")
        value = min(pair, key=abs)
        w0 = abs(value)
        return float(w0), float(w0 / (-2 * value.real))

    def response(self, frequency):
        """Small-signal gain from v_in to v_out at each frequency in Hz."""
        matrix, source = self.jacobian()
        gains = []
        for f in np.atleast_1d(frequency):
            state = np.linalg.solve(2j * np.pi * f * np.eye(self.STATES) - matrix, source)
            gains.append(state[1])
        return np.array(gains)

    def dc_state(self, v_in, iterations=20):
        """State at rest for a DC input, by Newton steps on the state equations."""
        state = np.zeros(self.STATES)
        for _ in range(iterations):
            matrix, _ = self.jacobian(state=state)
            step = np.linalg.solve(matrix, -self.derivative(v_in, state))
            state = state + step
            if np.max(np.abs(step[:2])) < 1e-12:
                return state
        raise ExtractError(f"no DC solution of the node equations for an input of {v_in} V")

    def dc_output(self, v_in):
        """Output for a DC input."""
        return float(self.dc_state(v_in)[1])

    def waveform(self, amplitude, frequency, periods=8, settle_periods=None, points_per_period=512):
        """Output over the last whole periods for a differential sine input.

        The filter starts at rest and settles for settle_periods of the tone,
        by default as many as cover 40 of its time constants 2Q/w0.
        """
        if amplitude <= 0 or frequency <= 0:
            raise ExtractError("amplitude and frequency must be positive")
        if settle_periods is None:
            w0, q = self.pole()
            settle_periods = int(np.ceil(40 * 2 * q / w0 * frequency)) + 1
        period = 1 / frequency
        start = settle_periods * period
        stop = start + periods * period
        samples = periods * points_per_period
        times = start + np.arange(samples + 1) * (periods * period / samples)
        w = 2 * np.pi * frequency

        def right_side(t, state):
            return self.derivative(amplitude * np.sin(w * t), state)

        solution = solve_ivp(right_side, (0.0, stop), np.zeros(self.STATES), method="Radau", t_eval=times,
                             rtol=1e-10, atol=1e-13, max_step=period / 64, jac=None)
        if not solution.success:
            raise ExtractError(f"time integration failed: {solution.message}")
        return solution.t, solution.y[1]

    def thd_db(self, amplitude, frequency, periods=8, count=9):
        """THD of the output in dB, from the same harmonic reader as the benches."""
        time, output = self.waveform(amplitude, frequency, periods)
        amplitudes = harmonics(time, output, frequency, periods, count)
        return float(20 * np.log10(np.sqrt(np.sum(amplitudes[1:] ** 2)) / amplitudes[0]))


def lag_from_phase(phase_deg, frequency):
    """First-order lag that gives the excess phase phase_deg (negative) at frequency."""
    if phase_deg > 0:
        return 0.0
    return float(np.tan(np.radians(-phase_deg)) / (2 * np.pi * frequency))


def integrated_noise(frequency, density):
    """RMS of a noise density (V/sqrt(Hz)) over its frequency points, by the trapezoid rule."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or len(frequency) < 2:
        raise ExtractError("noise density needs two points or more")
    if np.any(np.diff(frequency) <= 0) or np.any(density < 0) or not np.all(np.isfinite(density)):
        raise ExtractError("noise density must be finite, non-negative and on rising frequencies")
    return float(np.sqrt(np.trapezoid(density**2, frequency)))
