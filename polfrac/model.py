import bisect
import json
import math
from dataclasses import asdict, dataclass, field, fields, replace
from pathlib import Path

import numpy as np

BANDS = 16
PUMP_CODES = 16
DTC_CODES = 1024
BASE_MODULUS = 28
# cells 3 and 4 divide cell 2's output by 7 with p3 and p2 high; the prescaler divides it by 8
CELL2_EDGES = 7
PRESCALER_STATES = 8
# a drifting run renews its blocks at each 1/512 of the drift's span
DRIFT_SHARE = 1 / 512
# normal draws made ahead, one block at a time
NORMAL_BLOCK = 1024
# block fields that the per-cycle path reads as plain floats
LIVE_TABLES = ("pump_scale", "pump_vctrl_v", "pump_up_a", "pump_dn_a", "leakage_a", "charge_phase_s", "charge_c",
               "event_window_s")


@dataclass
class Blocks:
    """Everything that the model takes from the block benches at one corner, in SI units.

    vco_hz is band by vctrl (band 0 the highest). charge_c is the net charge into the filter in one
    reference cycle against the phase error t_div - t_ref, at pump code 8 and with vcp at hold_mid_v;
    pump_up_a and pump_dn_a give the pump's DC currents at code 8 against vcp (pump_vctrl_v), and
    on_time_s is how long each output conducts at zero phase, which turns a change of those currents
    into an offset of the curve. leakage_a is the pump's net current with both outputs off.
    trim_step_a is the offset trim's current a code at pump code 8, positive into vcp for a positive
    code. The error sign is 1 when the phase error exceeds sign_threshold_s, with sign_noise_s rms
    of decision noise. event_window_s is the low and high phase error, on the charge curve's axis, between
    which the detector's reset fires and sets the reset event's latch. drift, when set, blends these blocks
    into others over time, as the Synthesiser runs.
    """

    corner: str
    reference_hz: float
    vco_vctrl: np.ndarray
    vco_hz: np.ndarray
    charge_phase_s: np.ndarray
    charge_c: np.ndarray
    icp_up_a: float
    icp_dn_a: float
    pump_scale: np.ndarray
    dtc_code: np.ndarray
    dtc_delay_s: np.ndarray
    divider_latency: int
    modulus_window_s: float
    r_ohm: float
    c1_f: float
    c2_f: float
    hold_mid_v: float
    hold_low_v: float
    hold_high_v: float
    regulator_start_s: float
    r3_ohm: float = 0.0
    c3_f: float = 0.0
    pump_vctrl_v: np.ndarray = field(default_factory=lambda: np.array([0.575]))
    pump_up_a: np.ndarray = field(default_factory=lambda: np.array([200e-6]))
    pump_dn_a: np.ndarray = field(default_factory=lambda: np.array([200e-6]))
    leakage_a: np.ndarray = field(default_factory=lambda: np.array([0.0]))
    on_time_s: float = 0.0
    hold_r_ohm: float = 2e3
    trim_step_a: float = 0.0
    sign_threshold_s: float = 0.0
    sign_noise_s: float = 0.0
    input_jitter_s: float = 0.0
    vco_jitter_c_s: float = 0.0
    # None where no window was measured, which fails the check
    event_window_s: np.ndarray = None
    drift: dict = field(default_factory=dict)

    def __post_init__(self):
        for name in ("vco_vctrl", "vco_hz", "charge_phase_s", "charge_c", "pump_scale", "dtc_code", "dtc_delay_s",
                     "pump_vctrl_v", "pump_up_a", "pump_dn_a", "leakage_a"):
            setattr(self, name, np.asarray(getattr(self, name), dtype=float))
        if self.event_window_s is not None:
            self.event_window_s = np.asarray(self.event_window_s, dtype=float)
        self.check()
        self._fits = [np.polyfit(self.vco_vctrl, row, min(3, self.vco_vctrl.size - 1)) for row in self.vco_hz]
        self._slopes = [np.polyder(fit) for fit in self._fits]
        self._dtc_table = np.interp(np.arange(DTC_CODES), self.dtc_code, self.dtc_delay_s)
        # plain floats for the per-cycle path, which gives the same results as the arrays
        self._fit_lists = [fit.tolist() for fit in self._fits]
        self._slope_lists = [slope.tolist() for slope in self._slopes]
        self._vctrl_range = (float(self.vco_vctrl[0]), float(self.vco_vctrl[-1]))
        self._dtc_list = self._dtc_table.tolist()
        self._plain_tables()

    def __setattr__(self, name, value):
        super().__setattr__(name, value)
        # the curves that are read live follow a field set after construction
        if name in LIVE_TABLES and "_charge_lists" in self.__dict__:
            self._plain_tables()

    def _plain_tables(self):
        def plain(name):
            return np.asarray(getattr(self, name), dtype=float).tolist()

        self._scale_list = plain("pump_scale")
        self._pump_lists = tuple(plain(name) for name in ("pump_vctrl_v", "pump_up_a", "pump_dn_a", "leakage_a"))
        self._pump_rising = all(low < high for low, high in zip(self._pump_lists[0], self._pump_lists[0][1:]))
        self._charge_lists = (plain("charge_phase_s"), plain("charge_c"))
        self._event_window = tuple(plain("event_window_s"))

    def check(self):
        problems = []
        if self.vco_hz.shape != (BANDS, self.vco_vctrl.size) or self.vco_vctrl.size < 2:
            problems.append(f"vco_hz is {self.vco_hz.shape}, not {BANDS} bands by {self.vco_vctrl.size} vctrl points")
        if self.charge_phase_s.size < 3 or self.charge_phase_s.shape != self.charge_c.shape:
            problems.append("the charge curve needs equal phase and charge arrays of three points or more")
        elif np.any(np.diff(self.charge_phase_s) <= 0):
            problems.append("the charge curve's phases must rise")
        if self.pump_scale.size != PUMP_CODES:
            problems.append(f"pump_scale has {self.pump_scale.size} codes, not {PUMP_CODES}")
        if self.dtc_code.size < 2 or self.dtc_code.shape != self.dtc_delay_s.shape or np.any(np.diff(self.dtc_code) <= 0):
            problems.append("the DTC curve needs rising codes with one delay each")
        if not (self.pump_vctrl_v.shape == self.pump_up_a.shape == self.pump_dn_a.shape == self.leakage_a.shape):
            problems.append("pump currents and leakage need one value per pump_vctrl_v point")
        for name in ("reference_hz", "icp_up_a", "icp_dn_a", "r_ohm", "c1_f", "c2_f", "modulus_window_s", "hold_r_ohm"):
            if not getattr(self, name) > 0:
                problems.append(f"{name} must be positive, not {getattr(self, name)}")
        if (self.r3_ohm > 0) != (self.c3_f > 0):
            problems.append("the third pole needs both r3_ohm and c3_f")
        if self.divider_latency < 1:
            problems.append("divider_latency is at least one period")
        window = self.event_window_s
        if window is None:
            problems.append("event_window_s is missing")
        elif window.shape != (2,) or not np.all(np.isfinite(window)):
            problems.append(f"event_window_s needs a low and a high phase error, not {window.tolist()}")
        elif not window[0] < 0 < window[1]:
            problems.append(f"event_window_s must hold zero phase, low below it and high above, not {window.tolist()}")
        values = [value for value in asdict(self).values() if isinstance(value, (float, np.ndarray))]
        if not all(np.all(np.isfinite(value)) for value in values):
            problems.append("a value is not a number")
        if self.sign_noise_s < 0 or self.input_jitter_s < 0 or self.vco_jitter_c_s < 0:
            problems.append("noise figures cannot be negative")
        if self.drift and set(self.drift) != {"blocks", "start_s", "span_s", "vco_shift_hz"}:
            problems.append(f"drift needs blocks, start_s, span_s and vco_shift_hz, not {sorted(self.drift)}")
        if problems:
            raise ValueError(f"blocks of {self.corner}: " + "; ".join(problems))

    @classmethod
    def nominal(cls, corner="nominal"):
        """First-cut values: an LC tank of 1 nH, the plan's loop filter, a linear detector, an ideal DTC."""
        vctrl = np.linspace(0.2, 1.0, 9)
        inductance = 1e-9
        # bank unit and base set 4.78 and 4.15 GHz for bands 0 and 15 at mid-rail
        base, unit = 1.1087e-12, 24.13e-15
        offset = vctrl - 0.575
        varactor = -90e-15 * offset * (1 - 0.3 * offset)
        capacitance = base + unit * np.arange(BANDS)[:, None] + varactor[None, :]
        vco_hz = 1 / (2 * np.pi * np.sqrt(inductance * capacitance))

        icp = 200e-6
        reset = 60e-12
        onset = 30e-12
        phase = np.concatenate([np.arange(-200, -30, 10), np.arange(-30, 30.5, 0.5), np.arange(40, 201, 10)]) * 1e-12
        # beyond the onset only the leading output pulses, so the curve steps by the reset pulse's charge
        charge = icp * (phase + np.sign(phase) * reset * (np.abs(phase) > onset))
        return cls(
            corner=corner, reference_hz=150e6, vco_vctrl=vctrl, vco_hz=vco_hz,
            charge_phase_s=phase, charge_c=charge, icp_up_a=icp, icp_dn_a=icp,
            pump_scale=(8 + np.arange(PUMP_CODES)) / 16,
            dtc_code=np.arange(DTC_CODES), dtc_delay_s=60e-12 + 0.46e-12 * np.arange(DTC_CODES),
            divider_latency=1, modulus_window_s=1e-9,
            r_ohm=6.3e3, c1_f=95e-12, c2_f=7.3e-12, r3_ohm=3e3, c3_f=1e-12,
            hold_mid_v=0.575, hold_low_v=0.4, hold_high_v=0.75, regulator_start_s=5.1e-6,
            pump_vctrl_v=np.array([0.3, 0.575, 0.85]), pump_up_a=np.full(3, icp), pump_dn_a=np.full(3, icp),
            leakage_a=np.zeros(3), on_time_s=reset,
            # the reset event's window as the model bench at tt measures it, detector extracted
            event_window_s=np.array([-475.4e-12, 475.0e-12]),
        )

    def record(self):
        """Every field, arrays as lists, as save writes them."""
        def plain(value):
            if isinstance(value, np.ndarray):
                return value.tolist()
            if isinstance(value, dict):
                return {key: plain(item) for key, item in value.items()}
            return value

        return {name: plain(value) for name, value in asdict(self).items()}

    def save(self, path):
        """JSON, arrays as lists."""
        Path(path).write_text(json.dumps(self.record(), indent=1))

    @classmethod
    def load(cls, path):
        record = json.loads(Path(path).read_text())
        known = {item.name for item in fields(cls)}
        unknown = set(record) - known
        if unknown:
            raise ValueError(f"{path}: unknown fields {sorted(unknown)}")
        return cls(**record)

    def frequency(self, band, vctrl):
        """Frequency on the fitted curve; beyond the measured vctrl range it holds the end value.

        A cubic fit run far past its points can give any frequency, and a loop that has lost lock
        drives vctrl there, so the curve is held flat outside the table, as a varactor saturates.
        """
        low, high = self._vctrl_range
        return _polyval(self._fit_lists[band], min(max(vctrl, low), high))

    def kvco(self, band, vctrl):
        """Oscillator gain in Hz/V, zero beyond the measured vctrl range."""
        low, high = self._vctrl_range
        if not low <= vctrl <= high:
            return 0.0
        return _polyval(self._slope_lists[band], vctrl)

    def vctrl_for(self, band, hz):
        """The vctrl at which a band runs at hz, by Newton's method on the fitted curve."""
        vctrl = self.hold_mid_v
        for _ in range(30):
            slope = self.kvco(band, vctrl)
            if slope <= 0:
                break
            step = (self.frequency(band, vctrl) - hz) / slope
            vctrl = min(max(vctrl - step, self.vco_vctrl[0]), self.vco_vctrl[-1])
            if abs(step) < 1e-9:
                return vctrl
        raise ValueError(f"band {band} does not reach {hz / 1e9:.4f} GHz")

    def dtc_delay(self, code):
        return self._dtc_list[int(code)]

    def pump_currents(self, vctrl):
        """Up and down DC currents at code 8 and the leakage, at a vcp."""
        if not self._pump_rising:
            return tuple(float(np.interp(vctrl, self.pump_vctrl_v, values))
                         for values in (self.pump_up_a, self.pump_dn_a, self.leakage_a))
        points, up, down, leakage = self._pump_lists
        return _interp(vctrl, points, up), _interp(vctrl, points, down), _interp(vctrl, points, leakage)

    def charge(self, phase, vctrl=None, icp=8):
        """Net charge of one detector pulse pair at a phase error, at a vcp, scaled to a pump code.

        Beyond the measured range the leading output's current runs on for the extra time.
        """
        scale = self._scale_list[icp] / self._scale_list[8]
        phases, charges = self._charge_lists
        low, high = phases[0], phases[-1]
        up, down, _ = self.pump_currents(self.hold_mid_v if vctrl is None else vctrl)
        if phase > high:
            value = charges[-1] + up * (phase - high)
        elif phase < low:
            value = charges[0] + down * (phase - low)
        else:
            value = _interp(phase, phases, charges)
        if vctrl is not None:
            # the curve was taken at the hold centre; both outputs conduct for on_time_s near zero
            up_mid, down_mid, _ = self.pump_currents(self.hold_mid_v)
            value += ((up - up_mid) - (down - down_mid)) * self.on_time_s
        return value * scale

    def lock_phase(self, vctrl, icp=8, trim_current=0.0):
        """Phase error at which one cycle's pump charge cancels the leakage and trim over a reference period."""
        _, _, leakage = self.pump_currents(vctrl)
        target = -(leakage + trim_current) / self.reference_hz
        grid = np.linspace(self.charge_phase_s[0], self.charge_phase_s[-1], 4001)
        values = np.array([self.charge(phase, vctrl, icp) for phase in grid]) - target
        crossing = np.nonzero(np.diff(np.sign(values)) != 0)[0]
        if crossing.size == 0:
            raise ValueError(f"no zero-charge point at vctrl {vctrl:.3f} V")
        # the crossing nearest zero phase, where lock sits
        index = crossing[np.argmin(np.abs(grid[crossing]))]
        share = values[index] / (values[index] - values[index + 1])
        return float(grid[index] + share * (grid[index + 1] - grid[index]))


def prescaler_bits(state):
    """The prescaler cell's state ports {q2b, q1, q0} from its flip-flops' count q: q XOR 4."""
    q2, q1, q0 = state >> 2 & 1, state >> 1 & 1, state & 1
    return (1 - q2) << 2 | q1 << 1 | q0


def _polyval(coefficients, x):
    """np.polyval at one point, by the same Horner steps."""
    value = 0.0
    for coefficient in coefficients:
        value = value * x + coefficient
    return float(value)


def _interp(x, points, values):
    """np.interp at one point on rising points, in the same arithmetic."""
    if x > points[-1]:
        return values[-1]
    if x < points[0]:
        return values[0]
    if x != x:
        return float(np.interp(x, points, values))
    index = bisect.bisect_right(points, x) - 1
    if index == len(points) - 1 or points[index] == x:
        return values[index]
    slope = (values[index + 1] - values[index]) / (points[index + 1] - points[index])
    result = slope * (x - points[index]) + values[index]
    if result != result:
        return float(np.interp(x, points, values))
    return result


def blend(first, second, share):
    """Blocks a share of the way from first to second, value by value.

    The second charge curve is read at the first's phases; counts, the corner's name and the first's
    drift stay with the first.
    """
    if not 0 <= share <= 1:
        raise ValueError(f"blend share {share} is not within 0 to 1")
    values = {}
    for item in fields(Blocks):
        name = item.name
        one, two = getattr(first, name), getattr(second, name)
        if name == "charge_c":
            two = np.interp(first.charge_phase_s, second.charge_phase_s, second.charge_c)
        if name in ("corner", "divider_latency", "charge_phase_s", "drift"):
            values[name] = one
        elif isinstance(one, np.ndarray):
            if np.shape(one) != np.shape(two):
                raise ValueError(f"blend: {name} is {np.shape(one)} in one and {np.shape(two)} in the other")
            values[name] = one + share * (two - one)
        else:
            values[name] = float(one + share * (two - one))
    values["drift"] = {}
    return Blocks(**values)


class Filter:
    """The loop filter as modes, solved exactly for a constant input between events.

    States are z (C1 behind R), vcp (C2, the pump node) and vctrl (C3 behind R3); in hold the pump's
    amplifier drives vcp through hold_r_ohm.
    """

    def __init__(self, blocks):
        r, c1, c2 = blocks.r_ohm, blocks.c1_f, blocks.c2_f
        third = blocks.r3_ohm > 0
        # without a third pole vctrl follows vcp through a tiny resistor and capacitor
        r3, c3 = (blocks.r3_ohm, blocks.c3_f) if third else (1.0, 1e-18)
        matrix = np.array([
            [-1 / (r * c1), 1 / (r * c1), 0.0],
            [1 / (r * c2), -1 / (r * c2) - 1 / (r3 * c2), 1 / (r3 * c2)],
            [0.0, 1 / (r3 * c3), -1 / (r3 * c3)],
        ])
        self.pump = np.array([0.0, 1 / c2, 0.0])
        held = matrix.copy()
        held[1, 1] -= 1 / (blocks.hold_r_ohm * c2)
        self.drive = np.array([0.0, 1 / (blocks.hold_r_ohm * c2), 0.0])
        self.modes = [self._modes(matrix), self._modes(held)]
        # the forcing has only a vcp term, so its modal form is the inverse's vcp column times it
        self.plain = [(rates.tolist(), inverse[:, 1].tolist(), vectors[2].tolist()) for rates, vectors, inverse in self.modes]
        self.pump_vcp = float(self.pump[1])
        self.drive_vcp = float(self.drive[1])

    @staticmethod
    def _modes(matrix):
        rates, vectors = np.linalg.eig(matrix)
        order = np.argsort(-rates.real)
        rates, vectors = rates[order].real, vectors[:, order].real
        return rates, vectors, np.linalg.inv(vectors)


def _phi(rate, time):
    """(exp(rate t) - 1) / rate and (exp(rate t) - 1 - rate t) / rate^2, with their limits at small rate t."""
    x = rate * time
    if abs(x) < 1e-6:
        return time * (1 + x / 2), time * time * (0.5 + x / 6)
    growth = math.expm1(x)
    return growth / rate, (growth - x) / (rate * rate)


@dataclass
class Drive:
    p: int = 2
    code: int = 0
    band: int = 8
    icp: int = 8
    hold: bool = False
    hsel: int = 0
    en: bool = True
    pre_en: bool = False
    trim: int = 0


@dataclass
class Observation:
    sign: int
    reset_event: bool
    count_edges_s: list
    prescaler_bits: int
    vctrl_v: float
    phase_error_s: float
    frequency_hz: float
    output_cycles: float = 0.0


class Synthesiser:
    """The loop edge by edge, one reference period a call.

    A period runs from one rising edge of ref, where the logic's outputs change, to the next; the
    detector's edges from ref fall half a period into it. The period of the divider that starts at a
    raw divider edge e takes the modulus 28 + p that the logic held at e - modulus_window_s, so an edge
    earlier than that window after the logic's clock keeps the old p. The DTC delays each raw edge by
    its curve at the code held then. The detector is a three-state machine whose latch stays set across
    a cycle slip; its pump current flows while the leading output is held, and the completed pair adds
    the rest of the measured charge curve at its phase error. reset_event is what the event latch holds
    at the period's end, where the logic samples it: a pair completed in the period with its phase error
    within event_window_s, ends included. A pair beyond the window completes in this model but sets no
    event, since the detector's reset fires only where both inputs' pulses overlap. The prescaler is its
    three toggle flip-flops: their count q, which starts at 4, steps on each of cell 2's rising edges
    (seven a divider period, the last one p input cycles late) while pre_en is high and holds while
    pre_en is low; its output q2b, the count clock, rises as q passes 7 to 0. prescaler_bits are the
    cell's state ports {q2b, q1, q0}, q XOR 4, which start at 0, rise by one a counted edge and pass 3
    to 4 as the count clock rises. phase_error_s is the pair completed in the period, or nan; sign holds
    its last value when no pair completes.
    output_cycles counts the oscillator's cycles from the start, so its output phase is 2 pi times
    output_cycles less the channel frequency times the time. The sign is 1 when the pair's phase error
    exceeds sign_threshold_s. With the blocks' drift set, the blocks blend toward the drift's target from
    start_s over span_s, and every band's curve moves by vco_shift_hz over the same span.
    """

    def __init__(self, blocks, seed=1):
        self.blocks = blocks
        self.random = np.random.default_rng(seed)
        self.normals, self.normal_index = [], 0
        self.drift = None
        if blocks.drift:
            target = dict(blocks.drift["blocks"], drift={})
            self.drift = {"from": replace(blocks, drift={}), "to": Blocks(**target),
                          "start_s": float(blocks.drift["start_s"]), "span_s": float(blocks.drift["span_s"]),
                          "vco_shift_hz": float(blocks.drift["vco_shift_hz"]), "share": 0.0}
        self.filter = Filter(blocks)
        self.period = 1 / blocks.reference_hz
        self.time = 0.0
        self.mode = 0
        rates, vectors, inverse = self.filter.modes[0]
        self.state = np.full(3, blocks.hold_mid_v)
        self.running = False
        self.enabled_at = None
        # divider: cycles into its period, its modulus and the p values it can read
        self.cycles = float(self.random.integers(0, BASE_MODULUS))
        self.counted = -self.cycles
        self.modulus = BASE_MODULUS
        self.p_now, self.p_before = 0, 0
        self.code_now, self.code_before = 0, 0
        self.changed_at = 0.0
        self.edge_index = 0
        self.pending = []
        # the flip-flops' count q; at 4 the state ports read 0
        self.prescaler = PRESCALER_STATES // 2
        self.detector = 0
        self.held_since = 0.0
        self.sign = 0
        self.drive = Drive()

    def _normal(self):
        """The generator's next standard normal; a block drawn at once gives the same sequence."""
        if self.normal_index == len(self.normals):
            self.normals, self.normal_index = self.random.standard_normal(NORMAL_BLOCK).tolist(), 0
        self.normal_index += 1
        return self.normals[self.normal_index - 1]

    @property
    def vctrl(self):
        return float(self.state[2])

    def _level(self):
        blocks = self.blocks
        return (blocks.hold_mid_v, blocks.hold_low_v, blocks.hold_high_v, blocks.hold_mid_v)[self.drive.hsel]

    def _current(self):
        drive, blocks = self.drive, self.blocks
        up, down, leakage = blocks.pump_currents(float(self.state[1]))
        scales = blocks._scale_list
        scale = scales[drive.icp] / scales[8]
        current = (leakage + drive.trim * blocks.trim_step_a * scale) * self.powered
        current += self.detector * (up if self.detector > 0 else down) * scale * self.powered
        return current

    def _forcing(self):
        """Forcing of the filter in the present detector and hold state: its vcp term, the only one that is not zero."""
        if self.mode == 1:
            return self.filter.drive_vcp * self._level()
        return self.filter.pump_vcp * self._current()

    def _advance(self, span, forcing):
        """State and the integral of vctrl after span seconds; forcing is the vcp term from _forcing."""
        rates, column, row = self.filter.plain[self.mode]
        _, vectors, inverse = self.filter.modes[self.mode]
        if math.isfinite(forcing):
            push = [item * forcing for item in column]
        else:
            push = (inverse @ (np.array([0.0, 1.0, 0.0]) * forcing)).tolist()
        # The matrix products stay in numpy: its BLAS rounds them with fused multiply-adds, and a sum
        # in Python would move the last bit of every figure.
        modal = (inverse @ self.state).tolist()
        ends, area = [0.0, 0.0, 0.0], 0.0
        for index in range(3):
            # _phi written out
            rate = rates[index]
            x = rate * span
            if abs(x) < 1e-6:
                first, second = span * (1 + x / 2), span * span * (0.5 + x / 6)
            else:
                growth = math.expm1(x)
                first, second = growth / rate, (growth - x) / (rate * rate)
            ends[index] = modal[index] * (1 + rate * first) + push[index] * first
            # the same sum, in the same order, as vectors[2] @ areas
            area += row[index] * (modal[index] * first + push[index] * second)
        return vectors @ np.array(ends), float(area)

    def _cycles_over(self, span, forcing):
        if not self.running:
            return 0.0, self._advance(span, forcing)[0]
        start = self.vctrl
        band = self.drive.band
        frequency, slope = self.blocks.frequency(band, start), self.blocks.kvco(band, start)
        state, area = self._advance(span, forcing)
        return (frequency - slope * start) * span + slope * area, state

    def _next_threshold(self):
        """Cycles into the divider period of its next edge that matters: a cell 2 edge while counting, else the output edge."""
        if not self.drive.pre_en:
            return self.modulus, True
        done = min(int(self.cycles // 4) + 1, CELL2_EDGES)
        place = 4 * done if done < CELL2_EDGES else self.modulus
        return place, place >= self.modulus

    def _step_to(self, stop, forcing):
        """Advance to stop unless the divider reaches a threshold first; return the time reached and the event."""
        span = stop - self.time
        threshold, output = self._next_threshold()
        if span <= 0:
            return stop, None
        gained, state = self._cycles_over(span, forcing)
        if not self.running or self.cycles + gained < threshold:
            self.cycles += gained
            self.state, self.time = state, stop
            return stop, None
        need = threshold - self.cycles
        guess = span * need / gained
        for _ in range(40):
            value, state = self._cycles_over(guess, forcing)
            frequency = self.blocks.frequency(self.drive.band, float(state[2]))
            step = (value - need) / frequency
            guess = min(max(guess - step, 0.0), span)
            if abs(step) < 1e-16:
                break
        value, state = self._cycles_over(guess, forcing)
        self.state, self.time = state, self.time + guess
        self.cycles = threshold
        return self.time, "output" if output else "cell2"

    def _divider_edge(self, start):
        # the new period's modulus is the p held modulus_window_s before this edge
        p = self.p_now if self.time - self.blocks.modulus_window_s >= self.changed_at else self.p_before
        code = self.code_now if self.time - self.blocks.modulus_window_s >= self.changed_at else self.code_before
        self.counted += self.cycles
        self.cycles = 0.0
        self.modulus = BASE_MODULUS + p
        self._cell2(start)
        self.pending.append(self.time + self.blocks.dtc_delay(code))

    def _cell2(self, start):
        if not self.drive.pre_en:
            return
        self.prescaler = (self.prescaler + 1) % PRESCALER_STATES
        # q2b, the count clock, rises as q passes 7 to 0
        if self.prescaler == 0:
            self.counts.append(self.time - start)

    def _detector_edge(self, which, moment):
        """A falling edge at the detector from ref (+1) or the DTC (-1)."""
        if self.detector == 0:
            self.detector, self.held_since = which, moment
            return
        if self.detector == which:
            return
        phase = (moment - self.held_since) * (1 if which < 0 else -1)
        blocks = self.blocks
        up, down, _ = blocks.pump_currents(float(self.state[1]))
        scale = blocks._scale_list[self.drive.icp] / blocks._scale_list[8]
        flowed = (up if phase > 0 else -down) * abs(phase) * scale
        rest = blocks.charge(phase, float(self.state[1]), self.drive.icp) - flowed
        if self.mode == 0 and self.powered:
            self.state = self.state + self.filter.pump * rest
        self.detector = 0
        decided = phase
        if blocks.sign_noise_s:
            decided += blocks.sign_noise_s * self._normal()
        self.sign = 1 if decided > blocks.sign_threshold_s else 0
        self.completed.append(phase)

    def _drifted(self):
        """Blocks moved toward the drift's target, renewed each DRIFT_SHARE of the span."""
        drift = self.drift
        share = min(max((self.time - drift["start_s"]) / drift["span_s"], 0.0), 1.0)
        if share - drift["share"] < DRIFT_SHARE and not (share == 1.0 and drift["share"] < 1.0):
            return
        drift["share"] = share
        moved = blend(drift["from"], drift["to"], share)
        moved = replace(moved, vco_hz=moved.vco_hz + share * drift["vco_shift_hz"])
        self.blocks = moved
        self.filter = Filter(moved)

    def cycle(self, drive):
        if self.drift:
            self._drifted()
        blocks = self.blocks
        start = self.time
        stop = start + self.period
        self.p_before, self.code_before = self.p_now, self.code_now
        self.p_now, self.code_now = int(drive.p), int(drive.code)
        if not (0 <= drive.p <= 3 and 0 <= drive.code < DTC_CODES and 0 <= drive.band < BANDS and 0 <= drive.icp < PUMP_CODES
                and 0 <= drive.hsel <= 3):
            raise ValueError(f"drive out of range: {drive}")
        self.changed_at = start
        self.drive = drive
        self.counts, self.completed = [], []

        if drive.en and self.enabled_at is None:
            self.enabled_at = start
        if not drive.en:
            self.enabled_at, self.running = None, False
        ready = None if self.enabled_at is None else self.enabled_at + blocks.regulator_start_s
        self.powered = float(ready is not None and ready <= start)
        if self.mode != int(drive.hold):
            self.mode = int(drive.hold)

        reference = start + self.period / 2
        if blocks.input_jitter_s:
            reference += blocks.input_jitter_s * self._normal()
        reference_done = False
        while True:
            if ready is not None and not self.running and self.time >= ready:
                self.running = True
            marks = [stop, *self.pending]
            if not reference_done:
                marks.append(reference)
            if ready is not None and not self.running and ready < stop:
                marks.append(max(ready, self.time))
            target = min(marks)
            reached, event = self._step_to(target, self._forcing())
            if event == "output":
                self._divider_edge(start)
                continue
            if event == "cell2":
                self._cell2(start)
                continue
            if self.pending and reached >= self.pending[0]:
                self._detector_edge(-1, self.pending.pop(0))
                continue
            if not reference_done and reached >= reference:
                reference_done = True
                self._detector_edge(+1, reference)
                continue
            if reached >= stop:
                break

        if self.running and blocks.vco_jitter_c_s:
            frequency = blocks.frequency(drive.band, self.vctrl)
            self.cycles += math.sqrt(blocks.vco_jitter_c_s * self.period) * frequency * self._normal()
        self.time = stop
        low, high = blocks._event_window
        return Observation(
            sign=self.sign,
            reset_event=any(low <= phase <= high for phase in self.completed),
            count_edges_s=self.counts,
            prescaler_bits=prescaler_bits(self.prescaler),
            vctrl_v=self.vctrl,
            phase_error_s=self.completed[-1] if self.completed else float("nan"),
            frequency_hz=blocks.frequency(drive.band, self.vctrl) if self.running else 0.0,
            output_cycles=self.counted + self.cycles,
        )
