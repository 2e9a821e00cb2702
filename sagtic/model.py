"""Linear and event-driven models of the loop on the fitted parameters of one corner."""

import heapq
import math

import control
import numpy as np
from scipy import linalg, optimize

DIVIDES = (10, 12, 14)
BANDS = 8
CODES = 32
CENTRE_V = 0.37
WINDOW_V = (0.28, 0.46)
LADDER_STEP_V = 0.07
# lock points keep 20 mV under the fitted ceiling: the loop overshoots by about 12% of its move from vpre (8 mV
# from the top of the ladder), an 80 uA pump pulse at the 150 ps wide-flag limit lifts vctrl by 4 mV through C2,
# and vreg already trails vctrl by 5 mV at the fitted ceiling
CEILING_MARGIN_V = 0.02
MID_CYCLES = 64
SIDE_CYCLES = 128
COARSE_CYCLES = 16
UNIT_A = 1.25e-6
CODE_OFFSET = 16
# Icp x Kv / (N fref) that calibration sets. The plan's 92 uA x 5 GHz/V / 12 / 250 MHz on the halved r1 is
# 1.53334e-4; it is raised 7.6% so that the bandwidth over every corner, N and temperature drift centres on 10.95 MHz
GAIN_TARGET = 1.65e-4
BAND_LOW_HZ, BAND_HIGH_HZ = 10e3, 125e6
PADE_ORDER = 2


class ModelError(ValueError):
    pass


class FitError(ModelError):
    pass


class CalibrationError(ModelError):
    pass


def need(table, *path):
    """table[path[0]][path[1]]..., with a FitError naming the whole path when a step is missing."""
    value = table
    for depth, key in enumerate(path):
        name = ".".join(map(str, path[:depth + 1]))
        if isinstance(value, (list, tuple)) and isinstance(key, int):
            if not 0 <= key < len(value):
                raise FitError(f"fit has no {name}")
            value = value[key]
            continue
        if not isinstance(value, dict):
            raise FitError(f"{'.'.join(map(str, path[:depth]))} is not a table")
        if key not in value and str(key) in value:
            key = str(key)
        if key not in value:
            raise FitError(f"fit has no {name}")
        value = value[key]
    return value


def number(table, *path):
    value = need(table, *path)
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise FitError(f"{'.'.join(map(str, path))} is not a number: {value!r}") from None
    if not math.isfinite(value):
        raise FitError(f"{'.'.join(map(str, path))} is not finite")
    return value


def positive(table, *path):
    value = number(table, *path)
    if value <= 0:
        raise FitError(f"{'.'.join(map(str, path))} must be positive, not {value:g}")
    return value


# ring curves

def ring_coefficients(fit, band):
    if not 0 <= band < BANDS:
        raise ModelError(f"band {band} lies outside 0 to {BANDS - 1}")
    values = need(fit, "ring", band)
    if len(values) != 3:
        raise FitError(f"ring.{band} needs three coefficients, not {len(values)}")
    return [number(fit, "ring", band, index) for index in range(3)]


def ring_frequency(fit, band, vctrl):
    c0, c1, c2 = ring_coefficients(fit, band)
    x = np.asarray(vctrl, float) - CENTRE_V
    return c0 + c1 * x + c2 * x ** 2


def ring_gain(fit, band, vctrl):
    """d f / d vctrl in Hz/V. Above the regulator's ceiling vreg no longer follows vctrl and the ring is flat, so the
    fitted curve has no slope to give there."""
    _, c1, c2 = ring_coefficients(fit, band)
    ceiling = positive(fit, "regulator", "vctrl_max_v")
    if np.any(np.asarray(vctrl, float) > ceiling):
        raise ModelError(f"vctrl {np.max(vctrl):.4f} V lies above the regulator's ceiling of {ceiling:.4f} V, "
                         f"where the ring no longer follows vctrl")
    return c1 + 2 * c2 * (vctrl - CENTRE_V)


def highest_lock(fit):
    """The highest vctrl at which a lock point is accepted: the regulator's ceiling less its margin, or the top of
    the window where that is lower."""
    return min(positive(fit, "regulator", "vctrl_max_v") - CEILING_MARGIN_V, WINDOW_V[1])


def lock_vctrl(fit, band, divide):
    """The vctrl at which the band runs at divide x fref, on the rising branch of its curve, between the bottom of
    the window and highest_lock. A band that reaches the target only above that has no lock point."""
    c0, c1, c2 = ring_coefficients(fit, band)
    target = divide * positive(fit, "fref")
    top = highest_lock(fit)
    if c2 == 0:
        roots = [(target - c0) / c1] if c1 else []
    else:
        discriminant = c1 ** 2 - 4 * c2 * (c0 - target)
        if discriminant < 0:
            roots = []
        else:
            # the stable form keeps precision when c2 is small against c1
            q = -(c1 + math.copysign(math.sqrt(discriminant), c1)) / 2
            roots = [q / c2, (c0 - target) / q] if q else []
    rising = [CENTRE_V + x for x in roots if c1 + 2 * c2 * x > 0 and CENTRE_V + x >= WINDOW_V[0]]
    found = [vctrl for vctrl in rising if vctrl <= top]
    if not found:
        if rising and min(rising) <= WINDOW_V[1]:
            raise ModelError(f"band {band} reaches {target / 1e9:.4g} GHz only at {min(rising):.4f} V, above "
                             f"{top:.4f} V, the regulator's ceiling less its {CEILING_MARGIN_V * 1e3:.0f} mV margin")
        raise ModelError(f"band {band} does not reach {target / 1e9:.4g} GHz between {WINDOW_V[0]} and {top:.4f} V")
    return min(found)


def ladder(fit):
    """vpre low and high, the ends of the gain measurement."""
    low, high = number(fit, "vpre", "low"), number(fit, "vpre", "high")
    if not low < high:
        raise FitError(f"vpre.low {low:g} V must lie below vpre.high {high:g} V")
    return low, high


# calibration

def pump_current(c_lo, c_mid, c_hi):
    """The pump current in A that calibration asks for, from its three counts."""
    for name, count in (("c_lo", c_lo), ("c_mid", c_mid), ("c_hi", c_hi)):
        if not isinstance(count, (int, np.integer)) or count <= 0:
            raise CalibrationError(f"{name} must be a positive whole count, not {count!r}")
    s = (c_hi - c_lo) / SIDE_CYCLES / (2 * LADDER_STEP_V)
    if s <= 0:
        raise CalibrationError(f"counts give no rising slope (c_lo {c_lo}, c_hi {c_hi})")
    k = (c_hi / SIDE_CYCLES - 2 * c_mid / MID_CYCLES + c_lo / SIDE_CYCLES) / LADDER_STEP_V ** 2
    x = (1 - c_mid / MID_CYCLES) / s
    slope_at_lock = s + k * x
    if slope_at_lock <= 0:
        raise CalibrationError(f"curvature leaves no rising slope at the lock point ({slope_at_lock:.4g} 1/V)")
    return GAIN_TARGET / slope_at_lock


def pump_code(c_lo, c_mid, c_hi):
    """icode for the three counts. Halves round up, as the fixed-point logic does."""
    code = math.floor(pump_current(c_lo, c_mid, c_hi) / UNIT_A - CODE_OFFSET + 0.5)
    return min(max(code, 0), CODES - 1)


def counts(fit, band, divide, vsel, cycles=None):
    """The ideal count of div edges: 64 reference cycles at vsel mid, 128 at low and high, unless cycles is given."""
    if cycles is None:
        cycles = MID_CYCLES if vsel == "mid" else SIDE_CYCLES
    rate = level_frequency(fit, band, vsel) / (divide * positive(fit, "fref"))
    return max(math.floor(rate * cycles), 0)


def level_frequency(fit, band, vsel):
    """The band's frequency at a preset level, from its curve. A fit made for the band search alone holds some bands
    as one run at vpre mid (ring_mid_hz), which is read as it stands and gives no other level."""
    runs = fit.get("ring_mid_hz", {})
    if str(band) in runs and str(band) not in need(fit, "ring"):
        if vsel != "mid":
            raise ModelError(f"band {band} was run at vpre mid alone, so it has no count at vpre {vsel}")
        return positive(fit, "ring_mid_hz", band)
    return ring_frequency(fit, band, number(fit, "vpre", vsel))


def search(fit, divide):
    """The band search on the counts at vpre mid, as (band, faster). faster is the final code of the binary steps
    when its slower neighbour was kept instead, and None otherwise. The first two steps count 16 cycles, where a
    count of 16 already means too fast, and the third counts 64 like the final pair."""
    band = 0
    for bit in (4, 2):
        if counts(fit, band + bit, divide, "mid", COARSE_CYCLES) >= COARSE_CYCLES:
            band += bit
    if counts(fit, band + 1, divide, "mid") > MID_CYCLES:
        band += 1
    if band == BANDS - 1:
        return band, None
    final, slower = (abs(counts(fit, code, divide, "mid") - MID_CYCLES) for code in (band, band + 1))
    return (band + 1, band) if slower < final else (band, None)


def band_choice(fit, divide):
    """Three binary steps MSB first (a count over 64, or of 16 or more on the two coarse steps, means a slower band is
    needed), then the final code or its slower neighbour, whichever count lies nearer 64. A tie keeps the final code.
    When every band is too slow the search ends at band 0, and when every band is too fast at band 7. This is the
    search alone, which needs the counts at vpre mid only. calibration_band adds the check at the top of the ladder."""
    return search(fit, divide)[0]


def calibration_band(fit, divide):
    """The band that calibration keeps with the gain measurement on. A band that counts 128 or less at vpre high runs
    no faster than the target there, so its lock point lies at or above the top of the ladder, where the slope is an
    extrapolation and the regulator's ceiling is near. Calibration refuses it and counts its faster neighbour (one band
    lower) at vpre high in its place, whether or not the search counted that neighbour, and keeps the neighbour when
    it counts over 128. Band 0 has no faster neighbour, and a neighbour that is refused in turn is not followed
    further. The band kept is then counted at vpre low, and one that counts over 128 there locks under the bottom of
    the ladder and is refused as well. Its slower neighbour is not tried, because the search kept the band for a mid
    count nearer 64, so a ladder too short to bring it down to the target leaves that neighbour short of the target
    at vpre high. In every refusal no band serves and calibration ends in its failure flag, which raises
    CalibrationError here."""
    band = band_choice(fit, divide)
    if counts(fit, band, divide, "high") <= SIDE_CYCLES:
        faster = max(band - 1, 0)
        if faster == band or counts(fit, faster, divide, "high") <= SIDE_CYCLES:
            raise CalibrationError(f"N = {divide}: band {faster} counts {counts(fit, faster, divide, 'high')} of "
                                   f"{SIDE_CYCLES} at vpre high, so its lock point lies above the ladder and no band "
                                   f"serves")
        band = faster
    low = counts(fit, band, divide, "low")
    if low > SIDE_CYCLES:
        raise CalibrationError(f"N = {divide}: band {band} counts {low} of {SIDE_CYCLES} at vpre low, so its lock point "
                               f"lies under the ladder and no band serves")
    return band


def calibration_codes(fit, divide):
    """Every icode that calibration can return at this corner and N, with each count off by -1, 0 or +1."""
    band = calibration_band(fit, divide)
    c_lo, c_mid, c_hi = (counts(fit, band, divide, vsel) for vsel in ("low", "mid", "high"))
    codes = set()
    for low in (-1, 0, 1):
        for mid in (-1, 0, 1):
            for high in (-1, 0, 1):
                try:
                    codes.add(pump_code(c_lo + low, c_mid + mid, c_hi + high))
                except CalibrationError as error:
                    raise CalibrationError(f"N = {divide}, band {band}: calibration falls back to its table, "
                                           f"which the model does not hold ({error})") from None
    return sorted(codes)


# loop transfer functions

def pump_currents(fit, icode):
    if not 0 <= icode < CODES:
        raise ModelError(f"icode {icode} lies outside 0 to {CODES - 1}")
    currents = []
    for side in ("up", "down"):
        values = need(fit, "pump", side)
        if len(values) != CODES:
            raise FitError(f"pump.{side} needs {CODES} currents, not {len(values)}")
        currents.append(positive(fit, "pump", side, icode))
    return currents


class Loop:
    """Transfer functions of the locked loop at one band, icode and vctrl. Phases are in radians and the
    ring gain is referred to vreg, because the fitted ring curves already hold the regulator's DC gain."""

    def __init__(self, fit, divide, band, icode, vctrl):
        self.divide = divide
        self.fref = positive(fit, "fref")
        self.f0 = divide * self.fref
        self.icp = sum(pump_currents(fit, icode)) / 2
        self.kv = ring_gain(fit, band, vctrl)
        if self.kv <= 0:
            raise ModelError(f"band {band} has no rising slope at {vctrl:.4f} V")
        r1, c1, c2 = (positive(fit, "filter", name) for name in ("r1", "c1", "c2"))
        self.r1, self.c1, self.c2 = r1, c1, c2
        regulator_gain = positive(fit, "regulator", "gain")
        pole = 2 * np.pi * positive(fit, "regulator", "pole_hz")
        self.loop_delay = loop_delay = number(fit, "pfd", "delay_s") + number(fit, "divider", "delay_s")

        detector = control.tf([self.icp / (2 * np.pi)], [1])
        self.filter = control.tf([r1 * c1, 1], [r1 * c1 * c2, c1 + c2, 0])
        self.regulator = control.tf([regulator_gain], [1 / pole, 1])
        self.ring = control.tf([2 * np.pi * self.kv / regulator_gain], [1, 0])
        self.delay = control.tf(*control.pade(loop_delay, PADE_ORDER))

        self.open = detector * self.filter * self.regulator * self.ring * self.delay / divide
        self.error = control.feedback(control.tf([1], [1]), self.open)
        self.closed = divide * control.feedback(self.open, 1)
        self.tracking = self.closed / divide

        # noise entry points, each to output phase
        self.vreg_to_phase = self.ring * self.error
        self.current_to_phase = self.filter * self.regulator * self.vreg_to_phase
        self.r1_to_phase = control.tf([c1], [r1 * c1 * c2, c1 + c2]) * self.regulator * self.vreg_to_phase

    def at(self, system, frequency):
        return np.asarray(system(2j * np.pi * np.asarray(frequency, float)))


def closed_loop_figures(tracking, low_hz=1e3, high_hz=1e11, points=4001):
    """-3 dB bandwidth in Hz and peaking in dB of a low-pass closed-loop transfer, both relative to DC."""
    frequency = np.logspace(np.log10(low_hz), np.log10(high_hz), points)

    def gain(f):
        return np.abs(tracking(2j * np.pi * np.asarray(f)))

    reference = abs(tracking(0))
    if not np.isfinite(reference) or reference == 0:
        raise ModelError("the closed loop has no finite DC gain")
    magnitude = gain(frequency) / reference

    peak = int(np.argmax(magnitude))
    peaking = magnitude[peak]
    if 0 < peak < points - 1:
        found = optimize.minimize_scalar(lambda logf: -gain(10 ** logf) / reference, method="bounded",
                                         bounds=(np.log10(frequency[peak - 1]), np.log10(frequency[peak + 1])),
                                         options={"xatol": 1e-9})
        peaking = max(peaking, -found.fun)

    below = np.flatnonzero(magnitude < 1 / np.sqrt(2))
    if below.size == 0 or below[0] == 0:
        raise ModelError(f"the closed loop does not fall 3 dB between {low_hz:g} and {high_hz:g} Hz")
    index = below[0]
    bandwidth = optimize.brentq(lambda f: gain(f) / reference - 1 / np.sqrt(2), frequency[index - 1], frequency[index],
                                xtol=1e-6, rtol=1e-12)
    return float(bandwidth), float(20 * np.log10(peaking))


def summary(cases):
    """Least and greatest bandwidth and greatest peaking over a list of cases."""
    if not cases:
        raise ModelError("no case to summarise")
    return {"bw_min_mhz": min(case["bw_mhz"] for case in cases),
            "bw_max_mhz": max(case["bw_mhz"] for case in cases),
            "peaking_db": max(case["peaking_db"] for case in cases)}


def dynamics(fit, divides=DIVIDES):
    """Bandwidth and peaking over every N and every icode that calibration can return, with the table of cases.

    Each case takes the ring gain at its lock point, which lies at least CEILING_MARGIN_V under the regulator's
    ceiling. A lock point outside the ladder leaves the measured gain an extrapolation. Its figures still hold,
    because they use the fitted slope and the codes that the counts give, but the case is flagged as extrapolated
    and its N is listed under "extrapolated"."""
    low, high = ladder(fit)
    ceiling = positive(fit, "regulator", "vctrl_max_v")
    cases = []
    for divide in divides:
        band = calibration_band(fit, divide)
        vctrl = lock_vctrl(fit, band, divide)
        for icode in calibration_codes(fit, divide):
            loop = Loop(fit, divide, band, icode, vctrl)
            bandwidth, peaking = closed_loop_figures(loop.tracking)
            cases.append({"divide": divide, "band": band, "icode": icode, "vctrl_v": vctrl, "kv_hz_per_v": loop.kv,
                          "icp_a": loop.icp, "headroom_v": ceiling - vctrl, "extrapolated": not low <= vctrl <= high,
                          "bw_mhz": bandwidth / 1e6, "peaking_db": peaking})
    extrapolated = sorted({case["divide"] for case in cases if case["extrapolated"]})
    return summary(cases) | {"cases": cases, "extrapolated": extrapolated}


def linear_step_response(fit, divide, band, icode, vctrl, step_s, cycles):
    """Phase error (ref edge minus div edge, s) of the linear loop at each reference edge after the reference
    steps ahead by step_s at t = 0.

    The pump is taken as a charge impulse at each reference edge, the impulse-invariant form of G(s) with the loop
    delay exact. The continuous step response of 1 - H/N lags this by about half a reference cycle, which is 7 to 9%
    of the step at a 10 MHz bandwidth."""
    loop = Loop(fit, divide, band, icode, vctrl)
    period = 1 / loop.fref
    if loop.loop_delay >= period:
        raise ModelError("the loop delay exceeds a reference period")

    # phase in cycles at each later div edge per coulomb of pump charge
    forward = control.ss(loop.filter) * control.ss(loop.regulator) * control.ss(loop.ring) / (2 * np.pi)
    a, b, c = (np.asarray(matrix, float) for matrix in (forward.A, forward.B, forward.C))
    state = linalg.expm(a * (period - loop.loop_delay)) @ b
    hop = linalg.expm(a * period)
    response = np.zeros(cycles)
    for lag in range(1, cycles):
        response[lag] = (c @ state).item()
        state = hop @ state

    errors = np.zeros(cycles)
    for k in range(cycles):
        earlier = errors[:k][::-1]
        errors[k] = -step_s - loop.icp / loop.f0 * np.dot(earlier, response[1:k + 1])
    return errors


# time-domain loop

class Filter:
    """R1-C1-C2 network driven by the pump, with vreg following vctrl through the regulator pole. vreg is kept in
    vctrl units (vreg / gain), the variable of the fitted ring curves."""

    def __init__(self, fit, vctrl):
        self.r1, self.c1, self.c2 = (positive(fit, "filter", name) for name in ("r1", "c1", "c2"))
        self.pole = 2 * np.pi * positive(fit, "regulator", "pole_hz")
        self.total = self.c1 + self.c2
        self.tau = self.r1 * self.c1 * self.c2 / self.total
        if abs(self.pole * self.tau - 1) < 1e-6:
            raise ModelError("the regulator pole coincides with the filter pole, where the closed form divides by zero")
        self.vctrl = self.zero = self.vreg = vctrl

    def trajectory(self, current):
        """Coefficients of vreg(t) = a + b t + g exp(-t / tau) + h exp(-pole t) for a constant current."""
        charge = self.c1 * self.zero + self.c2 * self.vctrl
        spread_final = current * self.r1 * self.c1 / self.total
        a = (charge + self.c1 * spread_final) / self.total
        b = current / self.total
        c = self.c1 * (self.vctrl - self.zero - spread_final) / self.total
        g = c * self.pole / (self.pole - 1 / self.tau)
        h = self.vreg - (a - b / self.pole + g)
        return a - b / self.pole, b, g, h, spread_final

    def vreg_at(self, current, t):
        a, b, g, h, _ = self.trajectory(current)
        return a + b * t + g * np.exp(-t / self.tau) + h * np.exp(-self.pole * t)

    def advance(self, current, t):
        a, b, g, h, spread_final = self.trajectory(current)
        charge = self.c1 * self.zero + self.c2 * self.vctrl + current * t
        spread = spread_final + (self.vctrl - self.zero - spread_final) * math.exp(-t / self.tau)
        self.vctrl = (charge + self.c1 * spread) / self.total
        self.zero = (charge - self.c2 * spread) / self.total
        self.vreg = a + b * t + g * math.exp(-t / self.tau) + h * math.exp(-self.pole * t)


class Ring:
    """Ring phase in cycles, integrated by Gauss-Legendre quadrature over the exact vreg trajectory."""

    NODES, WEIGHTS = np.polynomial.legendre.leggauss(8)
    PIECE_S = 0.1e-9

    def __init__(self, fit, band):
        self.fit, self.band = fit, band

    def cycles(self, state, current, t):
        if t <= 0:
            return 0.0
        pieces = max(1, math.ceil(t / self.PIECE_S))
        edges = np.linspace(0, t, pieces + 1)
        middle, half = (edges[1:] + edges[:-1]) / 2, np.diff(edges) / 2
        times = (middle[:, None] + half[:, None] * self.NODES[None, :]).ravel()
        weights = (half[:, None] * self.WEIGHTS[None, :]).ravel()
        return float(np.dot(weights, ring_frequency(self.fit, self.band, state.vreg_at(current, times))))


def step_response(fit, divide, band, icode, vctrl0, step_s, cycles):
    """Phase error (ref edge minus div edge, s) for each of cycles reference edges after the reference steps ahead
    by step_s at t = 0, with the loop in lock at vctrl0 before it. Edges are paired cycle by cycle, so the error
    must stay within a quarter of the reference period."""
    fref = positive(fit, "fref")
    period = 1 / fref
    pfd_delay = number(fit, "pfd", "delay_s")
    reset = positive(fit, "pfd", "reset_s")
    divider_delay = number(fit, "divider", "delay_s")
    up_current, down_current = pump_currents(fit, icode)
    if abs(step_s) >= period / 4:
        raise ModelError(f"a step of {step_s * 1e12:.0f} ps would slip a cycle")

    state, ring = Filter(fit, vctrl0), Ring(fit, band)
    frequency = float(ring_frequency(fit, band, vctrl0))

    # start half a period early, with the next ring crossing placed so its div edge lands at step_s
    now = -period / 2
    remaining = frequency * (step_s - divider_delay - now)
    if remaining <= 0:
        raise ModelError("the divider delay exceeds half a reference period")

    events = [(k * period, "ref", k) for k in range(cycles)]
    heapq.heapify(events)
    edges = {"ref": {}, "div": {}, "up": {}, "dn": {}, "reset": {}}
    up = dn = False
    crossings = 0

    while len(edges["div"]) < cycles or len(edges["ref"]) < cycles:
        if now > (cycles + 1) * period:
            raise ModelError("the ring gave too few div edges, so the loop has stalled")
        current = up_current * up - down_current * dn
        target = events[0][0] if events else now + period / 4
        span = target - now
        advanced = ring.cycles(state, current, span)
        if advanced >= remaining:
            crossing = optimize.brentq(lambda t: ring.cycles(state, current, t) - remaining, 0, span, xtol=1e-18,
                                       rtol=1e-15)
            state.advance(current, crossing)
            now += crossing
            remaining = divide
            heapq.heappush(events, (now + divider_delay, "div", crossings))
            crossings += 1
            continue
        remaining -= advanced
        state.advance(current, span)
        now = target
        if not events:
            continue

        _, kind, index = heapq.heappop(events)
        edges[kind][index] = now
        if kind == "ref":
            heapq.heappush(events, (now + pfd_delay, "up", index))
        elif kind == "div":
            heapq.heappush(events, (now + pfd_delay, "dn", index))
        elif kind in ("up", "dn"):
            up, dn = up or kind == "up", dn or kind == "dn"
            if index in edges["dn" if kind == "up" else "up"]:
                heapq.heappush(events, (now + reset, "reset", index))
        else:
            up = dn = False

    errors = np.array([edges["ref"][k] - edges["div"][k] for k in range(cycles)])
    if np.any(np.abs(errors) >= period / 4):
        raise ModelError("the phase error passed a quarter of the reference period, where edge pairing fails")
    return errors


# noise and supply

def spectrum(noise, name, frequency):
    values = np.asarray(need(noise, name), float)
    if values.shape != frequency.shape:
        raise FitError(f"{name} has {values.size} values over {frequency.size} frequencies")
    if not np.all(np.isfinite(values)):
        raise FitError(f"{name} has values that are not finite")
    return values


def integrate(frequency, density):
    """Integral of a density over frequency, exact for a power law between neighbouring points."""
    total = 0.0
    for f1, f2, y1, y2 in zip(frequency[:-1], frequency[1:], density[:-1], density[1:]):
        if y1 > 0 and y2 > 0 and y1 != y2:
            slope = np.log(y2 / y1) / np.log(f2 / f1)
            if abs(slope + 1) < 1e-9:
                total += y1 * f1 * np.log(f2 / f1)
            else:
                total += y1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
        else:
            total += (y1 + y2) / 2 * (f2 - f1)
    return total


def noise_band(noise):
    """The noise grid, checked to cover 10 kHz to 125 MHz at ten points a decade or more."""
    frequency = np.asarray(need(noise, "freq_hz"), float)
    if frequency.ndim != 1 or frequency.size < 2 or np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise FitError("freq_hz must rise through positive values")
    if frequency[0] > BAND_LOW_HZ * (1 + 1e-9) or frequency[-1] < BAND_HIGH_HZ * (1 - 1e-9):
        raise FitError(f"freq_hz spans {frequency[0]:g} to {frequency[-1]:g} Hz, short of 10 kHz to 125 MHz")
    if np.max(np.diff(np.log10(frequency))) > 0.1 + 1e-9:
        raise FitError("freq_hz has fewer than ten points a decade")
    return frequency


def random_jitter(fit, noise, divide, band, icode):
    """Estimate of the integrated random jitter, 10 kHz to 125 MHz, at the lock point of band.

    Every source is turned into single-sideband phase noise L(f) = S_phi(f) / 2 at the output, where S_phi is the
    one-sided phase PSD in rad^2/Hz and every input PSD is one-sided. Then rj = sqrt(2 x integral of L) / (2 pi f0).
    The sources are independent and add in power. Device noise is silent in the transient runs behind the fit, so
    this is an estimate from sensitivities and .noise, never a measured random jitter."""
    frequency = noise_band(noise)
    vctrl = lock_vctrl(fit, band, divide)
    loop = Loop(fit, divide, band, icode, vctrl)
    omega0 = 2 * np.pi * loop.f0

    def gain(system):
        return np.abs(loop.at(system, frequency)) ** 2

    phase = {
        "ring": 2 * 10 ** (spectrum(noise, "ring_dbc_hz", frequency) / 10) * gain(loop.error),
        "pump": spectrum(noise, "pump_a2_hz", frequency) * gain(loop.current_to_phase),
        "bias": spectrum(noise, "bias_a2_hz", frequency) * gain(loop.current_to_phase),
        "r1": spectrum(noise, "r1_v2_hz", frequency) * gain(loop.r1_to_phase),
        "regulator": spectrum(noise, "regulator_v2_hz", frequency) * gain(loop.vreg_to_phase),
        "divider_pfd": spectrum(noise, "divider_pfd_s2_hz", frequency) * omega0 ** 2 * gain(loop.tracking),
        "qbuffer": spectrum(noise, "qbuffer_s2_hz", frequency) * omega0 ** 2,
    }
    for name, values in phase.items():
        if np.any(values < 0):
            raise FitError(f"the {name} noise density is negative")

    inside = (frequency >= BAND_LOW_HZ * (1 - 1e-9)) & (frequency <= BAND_HIGH_HZ * (1 + 1e-9))
    grid = np.unique(np.concatenate([[BAND_LOW_HZ], frequency[inside], [BAND_HIGH_HZ]]))

    def on_grid(values):
        # log-log interpolation onto the band edges, linear where a density is zero
        if np.all(values > 0):
            return np.exp(np.interp(np.log(grid), np.log(frequency), np.log(values)))
        return np.interp(grid, frequency, values)

    total = sum(phase.values())
    sources = {name: float(np.sqrt(integrate(grid, on_grid(values))) / omega0 * 1e12) for name, values in phase.items()}
    curves = {"freq_hz": frequency, "total": 10 * np.log10(np.maximum(total / 2, 1e-300))}
    curves |= {name: 10 * np.log10(np.maximum(values / 2, 1e-300)) for name, values in phase.items()}
    return {"rj_ps": float(np.sqrt(sum(value ** 2 for value in sources.values()))), "sources": sources,
            "curves": curves, "label": "estimate", "vctrl_v": vctrl, "icode": icode, "band": band, "divide": divide}


def supply_jitter(fit, supply, divide, band, icode):
    """Peak-to-peak output time error for sinusoidal ripple on VDD, each path at its own magnitude and the paths
    added linearly, which assumes they line up in phase."""
    amplitude = positive(supply, "ripple_vpp") / 2
    modulation = positive(supply, "freq_hz")
    vctrl = lock_vctrl(fit, band, divide)
    loop = Loop(fit, divide, band, icode, vctrl)
    tracking = abs(loop.at(loop.tracking, modulation))
    error = abs(loop.at(loop.error, modulation))
    current_to_phase = abs(loop.at(loop.current_to_phase, modulation))

    # pump and bias currents reach the filter only while up and dn overlap in the reset pulse, and the bias moves
    # up and dn together, so only the mismatch of that change is left
    duty = positive(fit, "pfd", "reset_s") * positive(fit, "fref")
    up_current, down_current = pump_currents(fit, icode)
    mismatch = abs(up_current - down_current) / ((up_current + down_current) / 2)

    # amplitudes in seconds
    paths = {
        "ring": abs(number(supply, "ring_hz_per_v")) * amplitude / (2 * np.pi * modulation) / loop.f0 * error,
        "qbuffer": abs(number(supply, "qbuffer_s_per_v")) * amplitude,
        "divider": abs(number(supply, "divider_s_per_v")) * amplitude * tracking,
        "pfd": abs(number(supply, "pfd_s_per_v")) * amplitude * tracking,
        "pump": abs(number(supply, "pump_a_per_v")) * amplitude * duty * current_to_phase / (2 * np.pi * loop.f0),
        "bias": abs(number(supply, "bias_a_per_v")) * amplitude * mismatch * duty * current_to_phase / (2 * np.pi * loop.f0),
    }
    paths = {name: float(2 * value * 1e12) for name, value in paths.items()}
    return {"dj_pp_ps": sum(paths.values()), "paths": paths, "vctrl_v": vctrl, "icode": icode, "band": band,
            "divide": divide}


def plot_phase_noise(curves, path, title):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    if "estimate" not in title.lower():
        title += " (estimate)"
    figure, axes = pyplot.subplots(figsize=(6.4, 4.2))
    frequency = need(curves, "freq_hz")
    for name, values in curves.items():
        if name != "freq_hz":
            axes.semilogx(frequency, values, label=name, linewidth=2.0 if name == "total" else 1.2)
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(title)
    top = max(np.max(values) for name, values in curves.items() if name != "freq_hz")
    axes.set_ylim(top - 80, top + 5)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    pyplot.close(figure)
