"""Loss model of the rectifier."""

import json
import math
from dataclasses import dataclass, field

import numpy as np

from renflux.waveform import MeasureError

# Angle points of one half cycle
POINTS = 20001

# Steady state: bisection steps on the output, passes for its ripple
BISECTION_STEPS = 60
RIPPLE_PASSES = 12


class ModelError(MeasureError):
    """A parameter or an operating point that the model cannot use."""


@dataclass(frozen=True)
class Table:
    """A quantity against one variable, interpolated linearly inside its range."""

    name: str
    x: tuple
    y: tuple

    def __post_init__(self):
        x = np.asarray(self.x, dtype=float)
        y = np.asarray(self.y, dtype=float)
        if x.ndim != 1 or x.shape != y.shape or len(x) < 1:
            raise ModelError(f"{self.name}: needs equal, non-empty lists of points")
        if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
            raise ModelError(f"{self.name}: holds a value that is not finite")
        if np.any(np.diff(x) <= 0):
            raise ModelError(f"{self.name}: its points must rise strictly")

    def __call__(self, value):
        x = np.asarray(self.x, dtype=float)
        if np.any(np.asarray(value) < x[0] - 1e-9) or np.any(np.asarray(value) > x[-1] + 1e-9):
            raise ModelError(f"{self.name}: {np.min(value):.4g}..{np.max(value):.4g} lies outside "
                             f"its table ({x[0]:.4g}..{x[-1]:.4g})")
        return np.interp(value, x, np.asarray(self.y, dtype=float))


@dataclass(frozen=True)
class Grid:
    """A voltage drop against supply and current, interpolated in supply, then in current."""

    name: str
    supply: tuple
    current: tuple
    drop: tuple

    def __post_init__(self):
        supply = np.asarray(self.supply, dtype=float)
        current = np.asarray(self.current, dtype=float)
        drop = np.asarray(self.drop, dtype=float)
        if drop.shape != (len(supply), len(current)) or len(supply) < 1 or len(current) < 2:
            raise ModelError(f"{self.name}: needs one row of drops for each supply, "
                             f"one column for each current")
        if not (np.all(np.isfinite(supply)) and np.all(np.isfinite(current)) and np.all(np.isfinite(drop))):
            raise ModelError(f"{self.name}: holds a value that is not finite")
        if np.any(np.diff(supply) <= 0) or np.any(np.diff(current) <= 0) or current[0] <= 0:
            raise ModelError(f"{self.name}: supplies and currents must rise strictly from above 0")
        if np.any(drop < 0):
            raise ModelError(f"{self.name}: a drop is negative")

    def __call__(self, supply, current):
        """Drop at one supply for each current; sign follows the current.

        Below the least current of the table the drop falls linearly to zero.
        """
        supplies = np.asarray(self.supply, dtype=float)
        currents = np.asarray(self.current, dtype=float)
        if not supplies[0] - 1e-9 <= supply <= supplies[-1] + 1e-9:
            raise ModelError(f"{self.name}: supply {supply:.4g} V lies outside its table "
                             f"({supplies[0]:.4g}..{supplies[-1]:.4g} V)")
        magnitude = np.abs(np.asarray(current, dtype=float))
        if np.any(magnitude > currents[-1] * (1 + 1e-6)):
            raise ModelError(f"{self.name}: {np.max(magnitude) * 1e6:.4g} uA lies above its table "
                             f"({currents[-1] * 1e6:.4g} uA)")
        table = np.asarray(self.drop, dtype=float)
        row = np.array([np.interp(supply, supplies, table[:, column]) for column in range(len(currents))])
        points = np.concatenate(([0.0], currents))
        drops = np.concatenate(([0.0], row))
        return np.sign(current) * np.interp(magnitude, points, drops)


@dataclass(frozen=True)
class Parameters:
    """Block figures at one corner, from the block testbenches of the same run."""

    switch_ohm: Table          # nfet switch on-resistance against supply (active range only)
    switch_diode: Table        # switch body-diode drop against forward current
    pfet: Grid                 # drop of one cross-coupled pfet
    combiner: Grid             # drop of one back-to-back combiner pair
    wire_ohm: float            # top-level wires in the conduction path
    trip_v: float              # drain voltage at which the comparator decides to open
    off_delay_s: float         # from that decision to the gate falling
    on_delay_s: float          # from the drain crossing 0 V to the gate rising
    on_slew_v_per_s: float     # drain slew at which on_delay_s was read
    active_min_v: float        # least supply at which the switch still closes
    quiescent_a: Table         # control draw against supply, transducer running
    gate_charge_c: Table       # charge of one combiner phase edge against supply
    corner: str = ""
    notes: dict = field(default_factory=dict)

    def __post_init__(self):
        for name in ("wire_ohm", "trip_v", "off_delay_s", "on_delay_s", "on_slew_v_per_s", "active_min_v"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"{name}: {value!r} is not a finite number")
        if self.wire_ohm < 0 or self.on_delay_s < 0 or self.on_slew_v_per_s <= 0 or self.active_min_v <= 0:
            raise ModelError("wire_ohm and on_delay_s must not be negative, "
                             "on_slew_v_per_s and active_min_v must be positive")
        if abs(self.trip_v) > 0.1 or abs(self.off_delay_s) > 1e-3:
            raise ModelError(f"trip point {self.trip_v * 1e3:.3g} mV or turn-off delay "
                             f"{self.off_delay_s * 1e6:.3g} us is out of range")
        if np.any(np.asarray(self.switch_ohm.y) <= 0) or np.any(np.asarray(self.switch_diode.y) <= 0):
            raise ModelError("switch on-resistance and diode drop must be positive")
        if self.active_min_v < self.switch_ohm.x[0] - 1e-9:
            raise ModelError(f"the switch works from {self.active_min_v:.3g} V, but its on-resistance "
                             f"is known only from {self.switch_ohm.x[0]:.3g} V")

    def to_json(self):
        def plain(value):
            if isinstance(value, Table):
                return {"name": value.name, "x": list(value.x), "y": list(value.y)}
            if isinstance(value, Grid):
                return {"name": value.name, "supply": list(value.supply), "current": list(value.current),
                        "drop": [list(row) for row in value.drop]}
            return value
        return json.dumps({name: plain(getattr(self, name)) for name in self.__dataclass_fields__}, indent=1)

    @classmethod
    def from_json(cls, text):
        try:
            data = json.loads(text)
        except json.JSONDecodeError as error:
            raise ModelError(f"parameters are not JSON: {error}") from error
        missing = [name for name in cls.__dataclass_fields__ if name not in data and name not in ("corner", "notes")]
        if missing:
            raise ModelError(f"parameters lack {', '.join(missing)}")
        try:
            for name in ("switch_ohm", "switch_diode", "quiescent_a", "gate_charge_c"):
                data[name] = Table(data[name]["name"], tuple(data[name]["x"]), tuple(data[name]["y"]))
            for name in ("pfet", "combiner"):
                item = data[name]
                data[name] = Grid(item["name"], tuple(item["supply"]), tuple(item["current"]),
                                  tuple(tuple(row) for row in item["drop"]))
        except (KeyError, TypeError) as error:
            raise ModelError(f"parameters: garbled table ({error})") from error
        return cls(**data)


@dataclass(frozen=True)
class Source:
    """The transducer: a sine current with its capacitance and resistance."""

    ip: float = 300e-6
    freq: float = 120.0
    cp: float = 130e-9
    rp: float = 1e6


@dataclass(frozen=True)
class Load:
    rrec: float = 12e3
    crec: float = 10e-6


def lossless_output(source, load):
    """Output of a bridge with no drop and no draw: V = (2 Ip R / pi) / (1 + 4 f Cp R)."""
    return (2 * source.ip * load.rrec / math.pi) / (1 + 4 * source.freq * source.cp * load.rrec)


def diode_drop(parameters, current):
    """Body-diode drop of the switch, held at its least tabled current below that."""
    table = parameters.switch_diode
    return table(np.clip(current, table.x[0], None))


def path_knee(parameters, vrec, active):
    """Drop of the whole path at the least tabled current, where conduction starts."""
    smallest = min(parameters.pfet.current[0], parameters.combiner.current[0])
    drop = float(parameters.pfet(vrec, smallest)) + float(parameters.combiner(vrec, smallest))
    if not active:
        drop += float(diode_drop(parameters, 0.0))
    return drop


@dataclass
class HalfCycle:
    """One conduction interval, with its energies in joules and charges in coulombs."""

    active: bool
    start: float
    stop: float
    forward_c: float
    reverse_c: float
    output_c: float
    diode_c: float
    energy: dict
    peak_v: float
    low_v: float
    high_v: float
    overshoot_v: float
    input_j: float


def half_cycle(parameters, source, load, vrec, low, high, overshoot):
    """Losses of one half cycle at a mean output vrec.

    low and high are the output at the start and at the end of conduction, and
    overshoot the extra swing that an early turn-off left in Cp.
    """
    omega = 2 * math.pi * source.freq
    ratio = source.cp / load.crec
    load_a = vrec / load.rrec + float(parameters.quiescent_a(vrec))
    active = vrec >= parameters.active_min_v

    # Flip Cp from the last half's output to this one's. Conduction starts
    # where the path's drop at a vanishing current (its knee) is reached.
    knee = path_knee(parameters, vrec, active)
    cosine = 1 - omega * source.cp * (low + high + 2 * knee + overshoot) / source.ip
    if cosine <= -1:
        raise ModelError(f"the source cannot swing Cp to {vrec:.3g} V")
    start = math.acos(cosine)

    # Current through the switches, with the share that Cp takes as the output rises
    angle = np.linspace(start, math.pi + 0.5, POINTS)
    current = (source.ip * np.sin(angle) - vrec / source.rp + ratio * load_a) / (1 + ratio)
    slope = source.ip * omega / (1 + ratio)

    # Open the switch at its trip point, one delay later
    if active:
        ohm = float(parameters.switch_ohm(vrec))
        open_a = -parameters.trip_v / ohm - slope * parameters.off_delay_s
    else:
        ohm = math.inf
        open_a = 0.0
    falling = np.nonzero((current <= open_a) & (angle > math.pi / 2))[0]
    if len(falling) == 0 or falling[0] < 2:
        raise ModelError("the current never falls to the switch's opening level")
    last = falling[0]
    share = (current[last - 1] - open_a) / (current[last - 1] - current[last])
    stop = angle[last - 1] + share * (angle[last] - angle[last - 1])
    angle_in = np.append(angle[:last], stop)
    current_in = np.append(current[:last], open_a)

    def integral(values):
        return float(np.trapezoid(values, angle_in)) / omega

    # Drops along the path
    if active:
        switch_drop = current_in * ohm
    else:
        switch_drop = diode_drop(parameters, np.maximum(current_in, 0.0))
    pfet_drop = parameters.pfet(vrec, current_in)
    combiner_drop = parameters.combiner(vrec, current_in)
    wire_drop = current_in * parameters.wire_ohm
    energy = {"switch": integral(current_in * switch_drop), "pfet": integral(current_in * pfet_drop),
              "combiner": integral(current_in * combiner_drop), "wire": integral(current_in * wire_drop)}
    forward = integral(np.maximum(current_in, 0.0))
    reverse = integral(np.maximum(-current_in, 0.0))

    # Early turn-off: the rest of the forward current charges Cp until the
    # body diode takes it
    diode_c = 0.0
    energy["diode"] = 0.0
    left_over = 0.0
    if active and open_a > 0:
        after = (angle >= stop) & (current > 0)
        rest = float(np.trapezoid(current[after], angle[after])) / omega if np.count_nonzero(after) > 1 else 0.0
        diode_v = float(diode_drop(parameters, open_a))
        left_over = min(rest / source.cp, diode_v)
        diode_c = max(rest - source.cp * diode_v, 0.0)
        energy["diode"] = diode_c * diode_v

    # Turn-on: the drain keeps slewing until the gate rises, and the switch
    # then discharges that undershoot
    energy["turn_on"] = 0.0
    if active:
        slew = source.ip * math.sin(start) / source.cp
        undershoot = slew * parameters.on_delay_s
        diode_v = float(diode_drop(parameters, max(current_in[0], 0.0)))
        if undershoot > diode_v:
            energy["diode"] += current_in[0] * diode_v * (parameters.on_delay_s - diode_v / slew)
            undershoot = diode_v
        energy["turn_on"] = 0.5 * source.cp * undershoot ** 2

    # Output over the half cycle: charged in conduction, drained by the load
    output_c = forward - reverse + diode_c
    half = math.pi / omega
    times = (angle_in - start) / omega
    rise = np.concatenate(([0.0], np.cumsum(0.5 * (current_in[1:] + current_in[:-1]) * np.diff(times))))
    profile = rise / load.crec - load_a * times / load.crec
    rest_time = np.linspace(times[-1], half, 200)
    profile_rest = profile[-1] - load_a * (rest_time - times[-1]) / load.crec
    all_time = np.concatenate((times, rest_time[1:]))
    all_profile = np.concatenate((profile, profile_rest[1:]))
    offset = vrec - float(np.trapezoid(all_profile, all_time)) / half
    output_in = profile + offset
    differential = output_in + switch_drop + pfet_drop + combiner_drop + wire_drop
    input_j = integral(current_in * differential) + energy["turn_on"] + energy["diode"]
    return HalfCycle(active=active, start=start, stop=stop, forward_c=forward, reverse_c=reverse,
                     output_c=output_c, diode_c=diode_c, energy=energy,
                     peak_v=float(np.max(differential)), low_v=float(output_in[0]),
                     high_v=float(output_in[-1]), overshoot_v=left_over, input_j=input_j)


def settle(parameters, source, load, vrec):
    """Half cycle at a mean output, with its ripple and overshoot settled."""
    low = high = vrec
    overshoot = 0.0
    for _ in range(RIPPLE_PASSES):
        result = half_cycle(parameters, source, load, vrec, low, high, overshoot)
        change = abs(result.low_v - low) + abs(result.high_v - high) + abs(result.overshoot_v - overshoot)
        low, high, overshoot = result.low_v, result.high_v, result.overshoot_v
        if change < 1e-7:
            return result
    raise ModelError(f"the ripple did not settle at {vrec:.4g} V in {RIPPLE_PASSES} passes")


def solve(parameters, source=Source(), load=Load()):
    """Steady state: the output at which each half cycle's charge feeds the load and the draw."""
    def surplus(vrec):
        result = settle(parameters, source, load, vrec)
        draw = vrec / load.rrec + float(parameters.quiescent_a(vrec))
        return 2 * source.freq * result.output_c - draw, result

    low = max(parameters.quiescent_a.x[0], parameters.pfet.supply[0], parameters.combiner.supply[0])
    high = min(lossless_output(source, load) * 1.05, parameters.quiescent_a.x[-1],
               parameters.pfet.supply[-1], parameters.combiner.supply[-1])
    if low >= high:
        raise ModelError(f"no output between {low:.3g} and {high:.3g} V lies inside the tables")
    if surplus(low)[0] <= 0:
        raise ModelError(f"the rectifier cannot hold even {low:.3g} V")
    if surplus(high)[0] > 0:
        raise ModelError(f"the output would exceed {high:.3g} V, beyond the tables or the lossless bridge")
    for _ in range(BISECTION_STEPS):
        middle = 0.5 * (low + high)
        if surplus(middle)[0] > 0:
            low = middle
        else:
            high = middle
    vrec = 0.5 * (low + high)
    return figures(parameters, source, load, vrec, settle(parameters, source, load, vrec))


def figures(parameters, source, load, vrec, result):
    """PCE, VCE, output and each loss as a share of the input power."""
    per_second = 2 * source.freq
    quiescent_w = float(parameters.quiescent_a(vrec)) * vrec
    gate_w = 2 * source.freq * float(parameters.gate_charge_c(vrec)) * vrec
    load_w = vrec ** 2 / load.rrec
    input_w = result.input_j * per_second
    if input_w <= 0:
        raise ModelError("no input power")
    shares = {name: 100 * energy * per_second / input_w for name, energy in result.energy.items()}
    shares["gate_charge"] = 100 * gate_w / input_w
    shares["quiescent"] = 100 * (quiescent_w - gate_w) / input_w
    return {"vrec_v": vrec, "pce_pct": 100 * load_w / input_w, "vce_pct": 100 * vrec / result.peak_v,
            "input_uw": input_w * 1e6, "output_uw": load_w * 1e6,
            "reverse_pct": 100 * result.reverse_c / result.forward_c,
            "diode_pct": 100 * result.diode_c / result.forward_c,
            "active": 1.0 if result.active else 0.0,
            "conduction_deg": math.degrees(result.stop - result.start),
            "losses_pct": shares}
