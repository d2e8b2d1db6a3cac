"""Phase model of the three injection-locked cores, their coupling ring and the 24 GHz sum."""

import argparse
import csv
import dataclasses
import math
import sys
import tomllib
from pathlib import Path

import numpy as np

from . import measure

BOLTZMANN = 1.380649e-23
HARMONIC = 3
SPACING_DEG = 120.0
NOISE_OFFSETS_HZ = (1e5, 1e6, 1e7)
TARGET_REJECT_DB = 20.0
TARGET_SPAN_DEG = 240.0

# solver limits, tolerances and steps scaled by the fastest rate
NEWTON_ITERATIONS = 60
NEWTON_STEP_RAD = 0.5
STATIONARY = 1e-9
SETTLED = 1e-6
RK4_STEP = 0.2
RK4_STEPS = 100_000
RK4_CHECK = 1_000
SLIP_RAD = 6.0 * math.pi

# phasor sums within round-off of zero count as zero, so exact 120 degree spacing reads as an
# infinite rejection and not as some 300 dB
ROUND_OFF = 1e-12


class ModelError(ValueError):
    pass


# parameters

@dataclasses.dataclass(frozen=True)
class Parameters:
    source: str
    corner: str
    reference_hz: float
    vphase_v: tuple
    free_running_hz: tuple
    amplitude_v: tuple
    lock_range_hz: float
    injection_phase_deg: float
    coupling_hz: float
    output_phase_deg: float
    ratio_8g_db: float
    ratio_16g_db: float
    tank_q: float
    signal_power_w: float
    noise_factor: float
    temperature_k: float
    flicker_corner_hz: float
    reference_offset_hz: tuple
    reference_dbc_hz: tuple
    control: dict | None = None


def _entry(path, table, key):
    node, parts = table, key.split(".")
    for depth, part in enumerate(parts):
        if not isinstance(node, dict):
            raise ModelError(f"{path}: {'.'.join(parts[:depth])} must be a table")
        if part not in node:
            if depth < len(parts) - 1:
                raise ModelError(f"{path}: no [{'.'.join(parts[:depth + 1])}] table (needed for {key})")
            raise ModelError(f"{path}: no key {key}")
        node = node[part]
    return node


def _checked(path, key, value, rule=None):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ModelError(f"{path}: {key} must be a number, not {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ModelError(f"{path}: {key} is {value}, not a finite number")
    if rule == "positive" and value <= 0.0:
        raise ModelError(f"{path}: {key} must be positive, not {value:g}")
    if rule == "non-negative" and value < 0.0:
        raise ModelError(f"{path}: {key} must not be negative, not {value:g}")
    return value


def _number(path, table, key, rule=None):
    return _checked(path, key, _entry(path, table, key), rule)


def _numbers(path, table, key, rule=None, least=1):
    values = _entry(path, table, key)
    if not isinstance(values, list) or len(values) < least:
        raise ModelError(f"{path}: {key} must be a list of at least {least} numbers, not {values!r}")
    return tuple(_checked(path, f"{key}[{index}]", value, rule) for index, value in enumerate(values))


def _rising(path, key, values):
    for before, after in zip(values, values[1:]):
        if after <= before:
            raise ModelError(f"{path}: {key} must rise strictly, but {after:g} follows {before:g}")


def _same_length(path, key, values, other_key, other):
    if len(values) != len(other):
        raise ModelError(f"{path}: {key} has {len(values)} values and {other_key} has {len(other)}")


def load(path):
    """Model parameters of one corner from a TOML file."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ModelError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ModelError(f"{path}: cannot be read ({error})") from None
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise ModelError(f"{path}: not valid TOML ({error})") from None

    corner = _entry(path, table, "corner")
    if not isinstance(corner, str) or not corner:
        raise ModelError(f"{path}: corner must be a name, not {corner!r}")

    vphase = _numbers(path, table, "free_running.vphase", least=2)
    _rising(path, "free_running.vphase", vphase)
    frequency = _numbers(path, table, "free_running.frequency_hz", "positive", least=2)
    _same_length(path, "free_running.frequency_hz", frequency, "free_running.vphase", vphase)

    offsets = _numbers(path, table, "reference_noise.offset_hz", "positive", least=2)
    _rising(path, "reference_noise.offset_hz", offsets)
    dbc = _numbers(path, table, "reference_noise.dbc_hz", least=2)
    _same_length(path, "reference_noise.dbc_hz", dbc, "reference_noise.offset_hz", offsets)

    control = None
    if "control" in table:
        control = {name: _number(path, table, f"control.{name}") for name in ("vphase_mid", "vphase_low", "vphase_high")}

    return Parameters(
        source=str(path),
        corner=corner,
        reference_hz=_number(path, table, "reference_hz", "positive"),
        vphase_v=vphase,
        free_running_hz=frequency,
        amplitude_v=_numbers(path, table, "core.amplitude_v", "positive"),
        lock_range_hz=_number(path, table, "injection.lock_range_hz", "positive"),
        injection_phase_deg=_number(path, table, "injection.phase_deg"),
        coupling_hz=_number(path, table, "ring.coupling_hz", "positive"),
        output_phase_deg=_number(path, table, "output.phase_deg"),
        ratio_8g_db=_number(path, table, "output.ratio_8g_db"),
        ratio_16g_db=_number(path, table, "output.ratio_16g_db"),
        tank_q=_number(path, table, "noise.tank_q", "positive"),
        signal_power_w=_number(path, table, "noise.signal_power_w", "positive"),
        noise_factor=_number(path, table, "noise.noise_factor", "positive"),
        temperature_k=_number(path, table, "noise.temperature_k", "positive"),
        flicker_corner_hz=_number(path, table, "noise.flicker_corner_hz", "non-negative"),
        reference_offset_hz=offsets,
        reference_dbc_hz=dbc,
        control=control,
    )


def free_running_hz(parameters, vphase):
    """Common free-running frequency of the cores, linear between the table's points."""
    table = parameters.vphase_v
    if not (isinstance(vphase, (int, float)) and math.isfinite(vphase)) or not table[0] <= vphase <= table[-1]:
        raise ModelError(f"{parameters.source}: vphase {vphase!r} V lies outside free_running.vphase "
                         f"({table[0]:g} to {table[-1]:g} V)")
    return float(np.interp(vphase, table, parameters.free_running_hz))


def control_points(parameters):
    """The published vphase points of the corner as (mid, high, low)."""
    if parameters.control is None:
        raise ModelError(f"{parameters.source}: no [control] table with the published vphase points")
    return tuple(parameters.control[name] for name in ("vphase_mid", "vphase_high", "vphase_low"))


# equations of motion

def ring_lock_range_hz(amplitude_v, lock_range_hz):
    """Half lock range of the ring for a common detuning: A1^2 L / sum of Ak^2."""
    amplitude = np.asarray(amplitude_v, dtype=float)
    return float(amplitude[0] ** 2 * lock_range_hz / np.sum(amplitude**2))


class Cores:
    """N cores in a cross-wired ring, core 1 injected, phases against the reference.

        dtheta_k/dt = 2 pi (f_k - f_ref)
                      + K sum over neighbours j of (A_j / A_k) sin(theta_j + pi - theta_k)
                      + [k == 1] L sin(psi - theta_1)

    detuning_hz holds f_k - f_ref. A lock range of zero leaves the ring free, and its
    phases are then taken in the frame that turns at the ring's common frequency.
    """

    def __init__(self, detuning_hz, amplitude_v, coupling_hz=0.0, lock_range_hz=0.0, injection_phase_deg=0.0):
        self.detuning_hz = np.array(detuning_hz, dtype=float).reshape(-1)
        self.amplitude_v = np.array(amplitude_v, dtype=float).reshape(-1)
        count = len(self.amplitude_v)
        if count < 1 or len(self.detuning_hz) != count:
            raise ModelError(f"{len(self.detuning_hz)} detunings for {count} core amplitudes")
        if not np.all(np.isfinite(self.detuning_hz)):
            raise ModelError(f"detuning {self.detuning_hz.tolist()} Hz is not finite")
        if not np.all(np.isfinite(self.amplitude_v) & (self.amplitude_v > 0.0)):
            raise ModelError(f"core amplitudes {self.amplitude_v.tolist()} V must be positive")
        for name, value in (("coupling_hz", coupling_hz), ("lock_range_hz", lock_range_hz),
                            ("injection_phase_deg", injection_phase_deg)):
            if not math.isfinite(value) or (name != "injection_phase_deg" and value < 0.0):
                raise ModelError(f"{name} is {value}")
        self.coupling_hz = float(coupling_hz)
        self.lock_range_hz = float(lock_range_hz)
        self.injection_phase_deg = float(injection_phase_deg)

        neighbours = np.zeros((count, count))
        for core in range(count):
            for other in ((core - 1) % count, (core + 1) % count):
                if other != core:
                    neighbours[core, other] = 1.0
        self.omega = 2.0 * math.pi * self.detuning_hz
        self.coupling = (2.0 * math.pi * self.coupling_hz * neighbours
                         * self.amplitude_v[None, :] / self.amplitude_v[:, None])
        self.injection = 2.0 * math.pi * self.lock_range_hz
        self.psi = math.radians(self.injection_phase_deg)
        self.free = self.lock_range_hz == 0.0

        # weighting by Ak^2 cancels the ring, which leaves the common frequency of a free ring
        weights = self.amplitude_v**2 / np.sum(self.amplitude_v**2)
        self.ring_detuning_hz = float(np.sum(weights * self.detuning_hz))
        self.frame = 2.0 * math.pi * self.ring_detuning_hz if self.free else 0.0
        self.ring_lock_range_hz = ring_lock_range_hz(self.amplitude_v, self.lock_range_hz)
        self.fastest = max(float(np.max(np.abs(self.omega - self.frame) + self.coupling.sum(axis=1))) + self.injection, 1.0)

    def rates(self, theta):
        """dtheta_k/dt in rad/s, in the frame of the reference."""
        theta = np.asarray(theta, dtype=float)
        ring = np.sum(self.coupling * np.sin(theta[None, :] + math.pi - theta[:, None]), axis=1)
        rates = self.omega + ring
        rates[0] += self.injection * math.sin(self.psi - theta[0])
        return rates

    def jacobian(self, theta):
        theta = np.asarray(theta, dtype=float)
        jacobian = self.coupling * np.cos(theta[None, :] + math.pi - theta[:, None])
        np.fill_diagonal(jacobian, -jacobian.sum(axis=1))
        jacobian[0, 0] -= self.injection * math.cos(self.psi - theta[0])
        return jacobian

    def system(self, theta):
        """Residual and Jacobian of the stationary equations in the phases that are solved for.

        A free ring turns as a whole, so core 1 keeps its phase and the others are solved for
        equal rates. That drops the zero eigenvalue of the common rotation.
        """
        rates, jacobian = self.rates(theta), self.jacobian(theta)
        if not self.free:
            return rates, jacobian
        return rates[1:] - rates[0], jacobian[1:, 1:] - jacobian[0, 1:]

    def stationary(self, theta, tolerance=STATIONARY):
        residual, _ = self.system(theta)
        return bool(np.all(np.abs(residual) <= tolerance * self.fastest))

    def eigenvalues(self, theta):
        _, jacobian = self.system(theta)
        return np.linalg.eigvals(jacobian) if jacobian.size else np.zeros(0)

    def stable(self, theta):
        return bool(np.all(self.eigenvalues(theta).real < -STATIONARY * self.fastest))

    def start(self, rotation=1):
        """theta_1 from the ring's Adler phase and the others 120 degrees behind in turn."""
        if rotation not in (1, -1):
            raise ModelError(f"rotation must be 1 or -1, not {rotation!r}")
        first = 0.0
        if not self.free:
            fraction = min(1.0, max(-1.0, self.ring_detuning_hz / self.ring_lock_range_hz))
            first = self.psi + math.asin(fraction)
        return first - rotation * np.radians(SPACING_DEG) * np.arange(len(self.amplitude_v))


# solver

@dataclasses.dataclass(frozen=True)
class State:
    locked: bool
    theta: np.ndarray
    frequency_hz: float
    reason: str = ""


def _newton(cores, theta):
    theta = np.array(theta, dtype=float)
    solved = slice(1, None) if cores.free else slice(None)
    for _ in range(NEWTON_ITERATIONS):
        residual, jacobian = cores.system(theta)
        if residual.size == 0:
            break
        try:
            step = np.linalg.solve(jacobian, -residual)
        except np.linalg.LinAlgError:
            return None
        largest = float(np.max(np.abs(step)))
        if not math.isfinite(largest):
            return None
        if largest > NEWTON_STEP_RAD:
            step *= NEWTON_STEP_RAD / largest
        theta[solved] += step
        # convergence is quadratic, so the next step would be far below round-off
        if largest <= 1e-10:
            break
    return theta if cores.stationary(theta) else None


def _integrate(cores, theta):
    """Fixed-step RK4 from theta until the rates settle; None when they do not."""
    theta = np.array(theta, dtype=float)
    start = theta.copy()
    step = RK4_STEP / cores.fastest

    def rates(values):
        return cores.rates(values) - cores.frame

    for count in range(RK4_STEPS):
        first = rates(theta)
        if count % RK4_CHECK == 0:
            if np.max(np.abs(first)) <= SETTLED * cores.fastest:
                return theta
            # a phase that keeps slipping means no lock, so stop early
            if np.max(np.abs(theta - start)) > SLIP_RAD:
                return None
        second = rates(theta + 0.5 * step * first)
        third = rates(theta + 0.5 * step * second)
        fourth = rates(theta + step * third)
        theta += step / 6.0 * (first + 2.0 * second + 2.0 * third + fourth)
    return None


def settle(cores, rotation=1, start=None):
    """Stationary, stable phases of the cores (rad), by Newton and, failing that, by integration."""
    count = len(cores.amplitude_v)
    unlocked = np.full(count, np.nan)
    if start is None:
        start = cores.start(rotation)
    start = np.array(start, dtype=float).reshape(-1)
    if len(start) != count or not np.all(np.isfinite(start)):
        raise ModelError(f"start phases {start.tolist()} do not fit {count} cores")

    if not cores.free and abs(cores.ring_detuning_hz) >= cores.ring_lock_range_hz:
        return State(False, unlocked, math.nan,
                     f"ring detuning {cores.ring_detuning_hz / 1e6:+.3f} MHz is at or past the ring lock range "
                     f"of {cores.ring_lock_range_hz / 1e6:.3f} MHz")

    theta = _newton(cores, start)
    if theta is None or not cores.stable(theta):
        end = _integrate(cores, start)
        # newton only polishes the end, so it must not move it
        theta = None if end is None else _newton(cores, end)
        moved = math.inf if theta is None else float(np.max(np.abs(measure.wrap_deg(np.degrees(theta - end)))))
        if theta is None or moved > 0.1 or not cores.stable(theta):
            return State(False, unlocked, math.nan, "no stable stationary state, by Newton or by integration")
    return State(True, theta, cores.frame / (2.0 * math.pi))


# output figures

def harmonic_sum(theta_deg, harmonic):
    """S_n, the sum over the cores of exp(j n theta_k)."""
    return complex(np.sum(np.exp(1j * harmonic * np.radians(np.asarray(theta_deg, dtype=float)))))


def _magnitude(theta_deg, harmonic):
    value = abs(harmonic_sum(theta_deg, harmonic))
    return 0.0 if value <= ROUND_OFF * len(theta_deg) else value


def rejection_db(theta_deg, harmonic, ratio_db):
    """|S_3| over r |S_n| in dB, with r = 10^(ratio_db / 20) the one-path ratio |c_n| / |c_3|."""
    return measure.ratio_db(_magnitude(theta_deg, HARMONIC), 10.0 ** (ratio_db / 20.0) * _magnitude(theta_deg, harmonic))


def output_phase(theta_deg, offset_deg=0.0):
    return measure.wrap_deg(math.degrees(np.angle(harmonic_sum(theta_deg, HARMONIC))) + offset_deg)


def spacing_error_deg(theta_deg):
    """Worst spacing error of three cores, signed, taken as measure.window_figures takes it."""
    if len(theta_deg) != 3:
        return math.nan
    phases = [measure.wrap_deg(value) for value in theta_deg]
    spacings = [measure.wrap_deg(phases[1] - phases[0]),
                measure.wrap_deg(phases[2] - phases[1]),
                measure.wrap_deg(phases[0] - phases[2])]
    rotation = 1 if sum(math.sin(math.radians(value)) for value in spacings) >= 0.0 else -1
    errors = [measure.wrap_deg(rotation * value - SPACING_DEG) for value in spacings]
    return max(errors, key=abs)


# operating points

@dataclasses.dataclass(frozen=True)
class Result:
    vphase_v: float
    locked: bool
    theta_deg: tuple
    spacing_error_deg: float
    output_phase_deg: float
    reject_8g_db: float
    reject_16g_db: float
    lock_bandwidth_hz: float
    reason: str = ""


def cores_at(parameters, vphase, offsets_hz=None, injected=True, amplitude_v=None):
    """The cores of the parameter set at one control voltage, with per-core offsets in Hz."""
    amplitude = parameters.amplitude_v if amplitude_v is None else amplitude_v
    count = len(parameters.amplitude_v)
    if len(amplitude) != count or not all(value > 0 for value in amplitude):
        raise ModelError(f"amplitudes {list(amplitude)} V do not fit {count} cores")
    offsets = np.zeros(count) if offsets_hz is None else np.array(offsets_hz, dtype=float).reshape(-1)
    if len(offsets) != count or not np.all(np.isfinite(offsets)):
        raise ModelError(f"offsets {offsets.tolist()} Hz do not fit {count} cores")
    detuning = free_running_hz(parameters, vphase) + offsets - parameters.reference_hz
    return Cores(detuning, amplitude, parameters.coupling_hz,
                 parameters.lock_range_hz if injected else 0.0, parameters.injection_phase_deg)


def solve(parameters, vphase, offsets_hz=None, rotation=1, start=None, amplitude_v=None):
    """The locked operating point at one control voltage; start takes phases in rad."""
    cores = cores_at(parameters, vphase, offsets_hz, amplitude_v=amplitude_v)
    state = settle(cores, rotation, start)
    if not state.locked:
        nan = math.nan
        return Result(vphase, False, (nan,) * len(cores.amplitude_v), nan, nan, nan, nan, nan, state.reason)
    theta = [measure.wrap_deg(value) for value in np.degrees(state.theta)]
    return Result(
        vphase_v=vphase,
        locked=True,
        theta_deg=tuple(theta),
        spacing_error_deg=spacing_error_deg(theta),
        output_phase_deg=output_phase(theta, parameters.output_phase_deg),
        reject_8g_db=rejection_db(theta, 1, parameters.ratio_8g_db),
        reject_16g_db=rejection_db(theta, 2, parameters.ratio_16g_db),
        lock_bandwidth_hz=cores.ring_lock_range_hz * math.cos(state.theta[0] - cores.psi),
    )


def sweep(parameters, vphases, offsets_hz=None, rotation=1):
    """Operating points along a control sweep, the output phase unwrapped along each locked run."""
    results, start, previous = [], None, None
    for vphase in vphases:
        result = solve(parameters, float(vphase), offsets_hz, rotation, start)
        start = np.radians(result.theta_deg) if result.locked else None
        if result.locked and previous is not None:
            phase = previous + measure.wrap_deg(result.output_phase_deg - previous)
            result = dataclasses.replace(result, output_phase_deg=phase)
        previous = result.output_phase_deg if result.locked else None
        results.append(result)
    return results


def span_deg(low, high):
    """Output phase turned between two locked points.

    theta_1 stays within 90 degrees of the injection phase while locked, so three times its
    change plus the change of the small remainder unwraps a span beyond 180 degrees.
    """
    turn = measure.wrap_deg(high.theta_deg[0] - low.theta_deg[0])
    remainder = measure.wrap_deg((high.output_phase_deg - HARMONIC * high.theta_deg[0])
                                 - (low.output_phase_deg - HARMONIC * low.theta_deg[0]))
    return abs(HARMONIC * turn + remainder)


@dataclasses.dataclass(frozen=True)
class Population:
    common_hz: np.ndarray
    core_hz: np.ndarray
    spacing_error_deg: np.ndarray
    reject_8g_db: np.ndarray
    reject_16g_db: np.ndarray
    span_deg: np.ndarray
    locked: np.ndarray


def population(parameters, count, seed, common_sigma_hz, core_sigma_hz, points=None, rotation=1, amplitude_sigma=0.0):
    """Samples with one common and one per-core offset each, solved at (mid, high, low).

    amplitude_sigma spreads each core's swing by that fraction. Through the ring it acts as a
    frequency offset of about 0.87 K times the neighbours' relative swing difference, so it moves
    the spacing far more than a frequency offset of the same draw.
    """
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise ModelError(f"sample count must be a positive integer, not {count!r}")
    for name, value in (("common sigma", common_sigma_hz), ("core sigma", core_sigma_hz), ("amplitude sigma", amplitude_sigma)):
        if not math.isfinite(value) or value < 0.0:
            raise ModelError(f"{name} must be a finite non-negative frequency, not {value!r}")
    points = control_points(parameters) if points is None else tuple(points)
    if len(points) != 3:
        raise ModelError(f"population takes three points (mid, high, low), not {points!r}")

    cores = len(parameters.amplitude_v)
    generator = np.random.default_rng(seed)
    draws = generator.standard_normal((count, 1 + cores))
    common = common_sigma_hz * draws[:, 0]
    core = core_sigma_hz * draws[:, 1:]
    swings = np.asarray(parameters.amplitude_v) * (1.0 + amplitude_sigma * generator.standard_normal((count, cores)))
    if np.any(swings <= 0.0):
        raise ModelError(f"amplitude sigma {amplitude_sigma} draws a swing at or below zero")

    spacing = np.full(count, np.nan)
    reject_8g = np.zeros(count)
    reject_16g = np.zeros(count)
    span = np.zeros(count)
    locked = np.zeros(count, dtype=bool)
    for sample in range(count):
        offsets = common[sample] + core[sample]
        mid, high, low = (solve(parameters, vphase, offsets, rotation, amplitude_v=swings[sample]) for vphase in points)
        ends = (mid, high, low)
        if mid.locked:
            spacing[sample] = mid.spacing_error_deg
        # an unlocked point reads 0 dB, so the sample fails
        reject_8g[sample] = min(result.reject_8g_db if result.locked else 0.0 for result in ends)
        reject_16g[sample] = min(result.reject_16g_db if result.locked else 0.0 for result in ends)
        if high.locked and low.locked:
            span[sample] = span_deg(low, high)
        locked[sample] = all(result.locked for result in ends)
    return Population(common, core, spacing, reject_8g, reject_16g, span, locked)


# common margin to the lock edge

def common_margin_hz(parameters, vphase, direction, limit_hz, resolution_hz=0.1e6):
    """Largest common offset of all cores, up (direction +1) or down (-1), that keeps vphase locked.

    Bisection between no offset and limit_hz, which must unlock the point; a point that is not
    locked without an offset has no margin.
    """
    if direction not in (1, -1) or not limit_hz > resolution_hz > 0:
        raise ModelError(f"margin search needs a direction of +1 or -1 and a limit above the resolution, "
                         f"not {direction!r}, {limit_hz!r} and {resolution_hz!r} Hz")
    count = len(parameters.amplitude_v)

    def locked(offset_hz):
        return solve(parameters, vphase, np.full(count, direction * offset_hz)).locked

    if not locked(0.0):
        return 0.0
    if locked(limit_hz):
        raise ModelError(f"vphase {vphase:g} V is still locked at a common offset of {direction * limit_hz / 1e6:+g} MHz")
    low, high = 0.0, limit_hz
    while high - low > resolution_hz:
        middle = (low + high) / 2
        low, high = (middle, high) if locked(middle) else (low, middle)
    return low


# phase noise estimates

def leeson_dbc_hz(offset_hz, frequency_hz, tank_q, signal_power_w, noise_factor, temperature_k, flicker_corner_hz=0.0):
    """Leeson's estimate for one free-running core, in dBc/Hz."""
    floor = 2.0 * noise_factor * BOLTZMANN * temperature_k / signal_power_w
    resonator = 1.0 + (frequency_hz / (2.0 * tank_q * offset_hz)) ** 2
    flicker = 1.0 + flicker_corner_hz / offset_hz
    return 10.0 * math.log10(floor * resonator * flicker)


def locked_dbc_hz(offset_hz, reference_dbc_hz, free_dbc_hz, lock_bandwidth_hz, harmonic=HARMONIC):
    """Estimate of the locked output at the harmonic: the reference inside the lock bandwidth,
    the free-running core outside it."""
    reference = 10.0 ** (reference_dbc_hz / 10.0)
    free = 10.0 ** (free_dbc_hz / 10.0)
    inside, outside = lock_bandwidth_hz**2, offset_hz**2
    return 20.0 * math.log10(harmonic) + 10.0 * math.log10((reference * inside + free * outside) / (inside + outside))


def reference_dbc_hz(parameters, offset_hz):
    """Reference noise at an offset, linear in dB against the logarithm of the offset."""
    offsets = parameters.reference_offset_hz
    if not offsets[0] <= offset_hz <= offsets[-1]:
        raise ModelError(f"{parameters.source}: offset {offset_hz:g} Hz lies outside reference_noise.offset_hz "
                         f"({offsets[0]:g} to {offsets[-1]:g} Hz)")
    return float(np.interp(math.log10(offset_hz), np.log10(offsets), parameters.reference_dbc_hz))


def noise_estimates(parameters, vphase, offsets_hz=NOISE_OFFSETS_HZ):
    """Lock bandwidth and (offset, free-running 8 GHz, reference, locked 24 GHz) rows in dBc/Hz."""
    result = solve(parameters, vphase)
    if not result.locked:
        raise ModelError(f"{parameters.source}: not locked at vphase {vphase:g} V ({result.reason})")
    rows = []
    for offset in offsets_hz:
        free = leeson_dbc_hz(offset, parameters.reference_hz, parameters.tank_q, parameters.signal_power_w,
                             parameters.noise_factor, parameters.temperature_k, parameters.flicker_corner_hz)
        reference = reference_dbc_hz(parameters, offset)
        rows.append((offset, free, reference, locked_dbc_hz(offset, reference, free, result.lock_bandwidth_hz)))
    return result.lock_bandwidth_hz, rows


# plots

def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    return pyplot


def plot_sweep(results, path):
    pyplot = _pyplot()
    vphase = [result.vphase_v for result in results]
    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=(6, 6), sharex=True)
    upper.plot(vphase, [result.output_phase_deg for result in results])
    upper.set_ylabel("output phase (deg)")
    lower.plot(vphase, [result.reject_8g_db for result in results], label="8 GHz")
    lower.plot(vphase, [result.reject_16g_db for result in results], label="16 GHz")
    lower.axhline(TARGET_REJECT_DB, color="grey", linestyle="--")
    lower.set_ylabel("rejection (dB)")
    lower.set_xlabel("vphase (V)")
    lower.legend()
    for axes in (upper, lower):
        axes.grid(True)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    pyplot.close(figure)


def plot_population(samples, path):
    pyplot = _pyplot()
    figure, axes = pyplot.subplots(1, 3, figsize=(12, 4))
    spacing = samples.spacing_error_deg[np.isfinite(samples.spacing_error_deg)]
    axes[0].hist(spacing, bins=50)
    axes[0].set_xlabel("spacing error at mid-range (deg)")
    for harmonic, values in (("8 GHz", samples.reject_8g_db), ("16 GHz", samples.reject_16g_db)):
        axes[1].hist(np.minimum(values, 100.0), bins=50, alpha=0.6, label=harmonic)
    axes[1].axvline(TARGET_REJECT_DB, color="grey", linestyle="--")
    axes[1].set_xlabel("worst rejection, limited to 100 dB (dB)")
    axes[1].legend()
    axes[2].hist(samples.span_deg, bins=50)
    axes[2].axvline(TARGET_SPAN_DEG, color="grey", linestyle="--")
    axes[2].set_xlabel("locked span (deg)")
    for axis in axes:
        axis.set_ylabel("samples")
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    pyplot.close(figure)


# command line

def _grid(parameters, step):
    if not math.isfinite(step) or step <= 0.0:
        raise ModelError(f"--step must be a positive voltage, not {step}")
    low, high = parameters.vphase_v[0], parameters.vphase_v[-1]
    count = int(math.floor((high - low) / step + 1e-9)) + 1
    return np.minimum(low + step * np.arange(count), high)


def _write_csv(path, header, rows):
    with open(path, "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(header)
        writer.writerows([f"{value:.9g}" if isinstance(value, float) else value for value in row] for row in rows)


def run_sweep(parameters, args):
    results = sweep(parameters, _grid(parameters, args.step))
    cores = len(parameters.amplitude_v)
    header = ["vphase_v", "locked", *(f"theta{index}_deg" for index in range(1, cores + 1)), "spacing_error_deg",
              "output_phase_deg", "reject_8g_db", "reject_16g_db", "lock_bandwidth_hz", "reason"]
    _write_csv(args.out, header, [[result.vphase_v, int(result.locked), *result.theta_deg, result.spacing_error_deg,
                                   result.output_phase_deg, result.reject_8g_db, result.reject_16g_db,
                                   result.lock_bandwidth_hz, result.reason] for result in results])
    if args.plot:
        plot_sweep(results, args.plot)

    locked = [result for result in results if result.locked]
    print(f"points = {len(results)}")
    print(f"locked = {len(locked)}")
    if not locked:
        return

    runs, run = [], []
    for result in results + [None]:
        if result is not None and result.locked:
            run.append(result)
        elif run:
            runs.append(run)
            run = []
    longest = max(runs, key=len)
    phases = [result.output_phase_deg for result in longest]
    print(f"locked_low_v = {longest[0].vphase_v:.4f}")
    print(f"locked_high_v = {longest[-1].vphase_v:.4f}")
    print(f"span_deg = {max(phases) - min(phases):.2f}")
    print(f"worst_reject_8g_db = {min(result.reject_8g_db for result in locked):.2f}")
    print(f"worst_reject_16g_db = {min(result.reject_16g_db for result in locked):.2f}")
    print(f"worst_spacing_error_deg = {max((result.spacing_error_deg for result in locked), key=abs):.4f}")


def run_population(parameters, args):
    samples = population(parameters, args.samples, args.seed, args.common_sigma_hz, args.core_sigma_hz,
                         amplitude_sigma=args.amplitude_sigma)
    cores = len(parameters.amplitude_v)
    header = ["sample", "common_offset_hz", *(f"core{index}_own_offset_hz" for index in range(1, cores + 1)),
              "spacing_error_mid_deg", "reject_8g_db", "reject_16g_db", "span_deg", "locked"]
    rows = [[sample + 1, float(samples.common_hz[sample]), *map(float, samples.core_hz[sample]),
             float(samples.spacing_error_deg[sample]), float(samples.reject_8g_db[sample]),
             float(samples.reject_16g_db[sample]), float(samples.span_deg[sample]), int(samples.locked[sample])]
            for sample in range(args.samples)]
    _write_csv(args.out, header, rows)
    if args.plot:
        plot_population(samples, args.plot)

    reject_8g = samples.reject_8g_db >= TARGET_REJECT_DB
    reject_16g = samples.reject_16g_db >= TARGET_REJECT_DB
    span = samples.span_deg >= TARGET_SPAN_DEG
    spacing = samples.spacing_error_deg[np.isfinite(samples.spacing_error_deg)]
    print(f"samples = {args.samples}")
    print(f"locked_mid = {len(spacing)}")
    print(f"locked_everywhere = {int(np.sum(samples.locked))}")
    print(f"reject_8g_at_least_{TARGET_REJECT_DB:g}db = {int(np.sum(reject_8g))}")
    print(f"reject_16g_at_least_{TARGET_REJECT_DB:g}db = {int(np.sum(reject_16g))}")
    print(f"span_at_least_{TARGET_SPAN_DEG:g}deg = {int(np.sum(span))}")
    print(f"meet_all_three = {int(np.sum(reject_8g & reject_16g & span))}")
    sigma = f"{np.std(spacing, ddof=1):.4f}" if len(spacing) > 1 else "nan"
    print(f"spacing_sigma_deg = {sigma}")


def run_margin(parameters, args):
    drift = args.drift_mhz_per_k
    if not (math.isfinite(drift) and drift != 0.0):
        raise ModelError(f"--drift-mhz-per-k must be a finite, nonzero number, not {drift!r}")
    limit = 4.0 * parameters.lock_range_hz
    margins = {}
    for name, vphase in zip(("mid", "high", "low"), control_points(parameters)):
        for label, direction in (("up", 1), ("down", -1)):
            margins[name, label] = common_margin_hz(parameters, vphase, direction, limit)
            print(f"margin_{name}_{label}_mhz = {margins[name, label] / 1e6:.2f}")
    # warming moves the cores by drift times the rise, so a negative drift spends the downward margin
    warm, cold = ("down", "up") if drift < 0 else ("up", "down")
    print(f"drift_mhz_per_k = {drift:g}")
    print(f"span_warmer_k = {min(margins[name, warm] for name in ('mid', 'high', 'low')) / 1e6 / abs(drift):.1f}")
    print(f"span_colder_k = {min(margins[name, cold] for name in ('mid', 'high', 'low')) / 1e6 / abs(drift):.1f}")


def run_noise(parameters, args):
    vphase = args.vphase if args.vphase is not None else control_points(parameters)[0]
    bandwidth, rows = noise_estimates(parameters, vphase)
    print("# estimates: Leeson's formula for one free-running core at 8 GHz, and the locked 24 GHz output "
          "following the reference inside the lock bandwidth")
    print(f"vphase_v = {vphase:.4f}")
    print(f"lock_bandwidth_mhz = {bandwidth / 1e6:.3f}")
    for offset, free, reference, locked in rows:
        label = f"{offset / 1e6:g}mhz" if offset >= 1e6 else f"{offset / 1e3:g}khz"
        print(f"estimate_free_8g_{label}_dbc_hz = {free:.2f}")
        print(f"reference_8g_{label}_dbc_hz = {reference:.2f}")
        print(f"estimate_locked_24g_{label}_dbc_hz = {locked:.2f}")


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        self.print_usage(sys.stderr)
        print(f"error: {message}", file=sys.stderr)
        sys.exit(1)


def main(argv=None):
    parser = _Parser(prog="python3 -m shifter.model")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("sweep", help="operating points along vphase over the whole table")
    command.add_argument("parameters")
    command.add_argument("--step", type=float, required=True, help="vphase step (V)")
    command.add_argument("--out", required=True, help="CSV to write")
    command.add_argument("--plot", help="PNG of phase and rejection against vphase")
    command.set_defaults(run=run_sweep)

    command = commands.add_parser("population", help="offset samples at the published points")
    command.add_argument("parameters")
    command.add_argument("--samples", type=int, required=True)
    command.add_argument("--seed", type=int, required=True)
    command.add_argument("--common-sigma-hz", type=float, required=True)
    command.add_argument("--core-sigma-hz", type=float, required=True)
    command.add_argument("--amplitude-sigma", type=float, default=0.0, help="relative spread of each core's swing")
    command.add_argument("--out", required=True, help="CSV to write")
    command.add_argument("--plot", help="PNG of the histograms")
    command.set_defaults(run=run_population)

    command = commands.add_parser("margin", help="common offset that keeps each published point locked, "
                                                 "and the temperature span of one trim for a given drift")
    command.add_argument("parameters")
    command.add_argument("--drift-mhz-per-k", type=float, required=True,
                         help="free-running drift of the cores with temperature (MHz/K), from the core bench")
    command.set_defaults(run=run_margin)

    command = commands.add_parser("noise", help="phase noise estimates at 100 kHz, 1 MHz and 10 MHz")
    command.add_argument("parameters")
    command.add_argument("--vphase", type=float, help="control voltage (V), vphase_mid unless given")
    command.set_defaults(run=run_noise)

    args = parser.parse_args(argv)
    try:
        args.run(load(args.parameters), args)
    except (ModelError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
