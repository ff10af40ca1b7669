"""Loss model of the rectifier."""

import json
import math
from dataclasses import dataclass, field

import numpy as np

from renflux.waveform import MeasureError

# Angle points of one half cycle
POINTS = 20001

# Steady state: bisection steps on the output, passes for its ripple, and
# passes for a clamped output and its mean
BISECTION_STEPS = 60
RIPPLE_PASSES = 12
CLAMP_PASSES = 40

# Widest clamp hysteresis that the model accepts
CLAMP_HYSTERESIS_V = 0.1

# A clamped half cycle may fall this far short of reaching the band, where
# the surplus vanishes at the edge of the clamped range
CLAMP_SHORTFALL_V = 1e-4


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
    clamp_onset_v: float       # output at which the clamp's shunt turns on
    clamp_release_v: float     # output at which it lets go again
    clamp_shunt_a: Table       # shunt current against the output, detector on
    corner: str = ""
    notes: dict = field(default_factory=dict)

    def __post_init__(self):
        for name in ("wire_ohm", "trip_v", "off_delay_s", "on_delay_s", "on_slew_v_per_s", "active_min_v",
                     "clamp_onset_v", "clamp_release_v"):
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
        self.check_clamp()

    @property
    def clamp_v(self):
        """Mean output while the clamp cycles between its release and its onset."""
        return 0.5 * (self.clamp_onset_v + self.clamp_release_v)

    def check_clamp(self):
        if not isinstance(self.clamp_shunt_a, Table):
            raise ModelError(f"clamp_shunt_a: {self.clamp_shunt_a!r} is not a table")
        hysteresis = self.clamp_onset_v - self.clamp_release_v
        if not 0 < hysteresis < CLAMP_HYSTERESIS_V:
            raise ModelError(f"clamp release {self.clamp_release_v:.4g} V must lie below its onset "
                             f"{self.clamp_onset_v:.4g} V by less than {CLAMP_HYSTERESIS_V * 1e3:g} mV")
        shunt = self.clamp_shunt_a
        if not (shunt.x[0] <= self.clamp_release_v and self.clamp_onset_v <= shunt.x[-1]):
            raise ModelError(f"the clamp's band {self.clamp_release_v:.4g}..{self.clamp_onset_v:.4g} V lies "
                             f"outside its shunt table ({shunt.x[0]:.4g}..{shunt.x[-1]:.4g} V)")
        if np.any(np.asarray(shunt.y) <= 0):
            raise ModelError("the clamp's shunt current must be positive")
        tops = {"quiescent draw": self.quiescent_a.x[-1], "gate charge": self.gate_charge_c.x[-1],
                "pfet drop": self.pfet.supply[-1], "combiner drop": self.combiner.supply[-1],
                "switch on-resistance": self.switch_ohm.x[-1]}
        for name, top in tops.items():
            if self.clamp_onset_v > top + 1e-9:
                raise ModelError(f"the clamp's onset {self.clamp_onset_v:.4g} V lies above the {name} "
                                 f"table ({top:.4g} V)")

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
            for name in ("switch_ohm", "switch_diode", "quiescent_a", "gate_charge_c", "clamp_shunt_a"):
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
    mean_v: float
    top_v: float
    bottom_v: float
    clamp_c: float = 0.0
    clamp_peak_a: float = 0.0
    shortfall_v: float = 0.0
    clamp_start: float = math.nan
    clamp_stop: float = math.nan


def falling_through(angle, values, level, what):
    """Index and angle at which values first fall through level after the peak."""
    falling = np.nonzero((values <= level) & (angle > math.pi / 2))[0]
    if len(falling) == 0 or falling[0] < 2:
        raise ModelError(f"the current never falls to {what}")
    last = falling[0]
    share = (values[last - 1] - level) / (values[last - 1] - values[last])
    return last, angle[last - 1] + share * (angle[last] - angle[last - 1])


def clamped_path(angle, current, ratio, start, stop, open_a, load_a, omega, crec, level):
    """Conduction with the output held at the clamp's level.

    current is the path current while the output rises. While it is held, Cp
    takes no share, so the path carries ratio * (current - load_a) more.
    Returns the angles, currents and a mask of the held samples from the
    start of conduction to the switch opening, that opening, the output at
    the start and how far the output fell short of the clamp's level.
    """
    half = math.pi / omega
    full = current + ratio * (current - load_a)

    def seconds(values):
        return (np.asarray(values) - start) / omega

    # The clamp lets go where the current falls to the load's. A switch that
    # opens first (an open load) ends the clamp with its own opening.
    if open_a > load_a:
        last, stop = falling_through(angle, full, open_a, "the switch's opening level")
        release = stop
        tail_angle = tail_current = np.array([])
    else:
        last, release = falling_through(angle, current, load_a, "the load current")
        later = (angle > release) & (angle < stop)
        tail_angle = np.concatenate(([release], angle[later], [stop]))
        tail_current = np.concatenate(([np.interp(release, angle, current)], current[later], [open_a]))
    rising_angle = np.append(angle[:last], release)
    rising_current = np.append(current[:last], np.interp(release, angle, current))

    # Output at the start: the clamp's level, less what the load takes from
    # the release to the next half's start
    after = float(np.trapezoid(tail_current - load_a, seconds(tail_angle))) if len(tail_angle) else 0.0
    rest = load_a * (half - seconds(stop)) / crec
    low = level + after / crec - rest

    # The output reaches the level where the rising charge makes up that fall
    net = np.concatenate(([0.0], np.cumsum(0.5 * (rising_current[1:] + rising_current[:-1] - 2 * load_a)
                                          * np.diff(seconds(rising_angle))))) / crec
    needed = level - low
    shortfall = needed - net[-1]
    if shortfall > 0:
        reach = release
    else:
        index = int(np.nonzero(net >= needed)[0][0])
        share = (needed - net[index - 1]) / (net[index] - net[index - 1])
        reach = rising_angle[index - 1] + share * (rising_angle[index] - rising_angle[index - 1])

    # Piece the path together: rising, held, then falling to the opening
    before = rising_angle < reach
    held = (rising_angle > reach) & (rising_angle < release)
    reach_current = np.interp(reach, rising_angle, rising_current)
    path_angle = np.concatenate((rising_angle[before], [reach, reach], rising_angle[held], [release], tail_angle))
    rising_full = rising_current + ratio * (rising_current - load_a)
    path_current = np.concatenate((rising_current[before],
                                   [reach_current, reach_current + ratio * (reach_current - load_a)],
                                   rising_full[held], [rising_full[-1]], tail_current))
    mask = np.concatenate((np.zeros(np.count_nonzero(before) + 1, dtype=bool),
                           np.ones(np.count_nonzero(held) + 2, dtype=bool),
                           np.zeros(len(tail_angle), dtype=bool)))
    return path_angle, path_current, mask, stop, low, max(shortfall, 0.0)


def half_cycle(parameters, source, load, vrec, low, high, overshoot, clamped=False):
    """Losses of one half cycle at a mean output vrec.

    low and high are the output at the start and at the end of conduction, and
    overshoot the extra swing that an early turn-off left in Cp. With clamped,
    the output is held at the clamp's level from the moment it reaches it
    until the current falls to the load's, and the shunt takes the surplus.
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
    last, stop = falling_through(angle, current, open_a, "the switch's opening level")
    angle_in = np.append(angle[:last], stop)
    current_in = np.append(current[:last], open_a)

    # Clamp: Cp keeps its voltage while the output is held, so the path
    # carries the whole source current
    tail = current
    held = np.zeros(len(angle_in), dtype=bool)
    clamp_low = shortfall = 0.0
    if clamped:
        angle_in, current_in, held, stop, clamp_low, shortfall = clamped_path(
            angle, current, ratio, start, stop, open_a, load_a, omega, load.crec, parameters.clamp_v)
        if held[-1]:
            tail = current + ratio * (current - load_a)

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
        after = (angle >= stop) & (tail > 0)
        rest = float(np.trapezoid(tail[after], angle[after])) / omega if np.count_nonzero(after) > 1 else 0.0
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

    # Output over the half cycle: charged in conduction, drained by the load.
    # A clamped output starts from its own low point and stays flat while held.
    output_c = forward - reverse + diode_c
    half = math.pi / omega
    times = (angle_in - start) / omega
    if clamped:
        stored = np.where(held, 0.0, current_in - load_a)
        profile = np.concatenate(([0.0], np.cumsum(0.5 * (stored[1:] + stored[:-1]) * np.diff(times))))
        profile = profile / load.crec
    else:
        rise = np.concatenate(([0.0], np.cumsum(0.5 * (current_in[1:] + current_in[:-1]) * np.diff(times))))
        profile = rise / load.crec - load_a * times / load.crec
    rest_time = np.linspace(times[-1], half, 200)
    profile_rest = profile[-1] - load_a * (rest_time - times[-1]) / load.crec
    all_time = np.concatenate((times, rest_time[1:]))
    all_profile = np.concatenate((profile, profile_rest[1:]))
    if clamped:
        offset = clamp_low
    else:
        offset = vrec - float(np.trapezoid(all_profile, all_time)) / half
    output_in = profile + offset
    differential = output_in + switch_drop + pfet_drop + combiner_drop + wire_drop
    input_j = integral(current_in * differential) + energy["turn_on"] + energy["diode"]

    # Shunt: the surplus over the load while held, at the clamp's level
    clamp_c = integral(np.where(held, current_in - load_a, 0.0)) if clamped else 0.0
    energy["clamp"] = clamp_c * parameters.clamp_v
    held_angle = angle_in[held]
    return HalfCycle(active=active, start=start, stop=stop, forward_c=forward, reverse_c=reverse,
                     output_c=output_c, diode_c=diode_c, energy=energy,
                     peak_v=float(np.max(differential)), low_v=float(output_in[0]),
                     high_v=float(output_in[-1]), overshoot_v=left_over, input_j=input_j,
                     mean_v=float(np.trapezoid(all_profile, all_time)) / half + offset,
                     top_v=float(np.max(all_profile)) + offset, bottom_v=float(np.min(all_profile)) + offset,
                     clamp_c=clamp_c,
                     clamp_peak_a=float(np.max(current_in[held] - load_a)) if np.any(held) else 0.0,
                     shortfall_v=shortfall,
                     clamp_start=float(held_angle[0]) if len(held_angle) else math.nan,
                     clamp_stop=float(held_angle[-1]) if len(held_angle) else math.nan)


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


def settle_clamped(parameters, source, load, vrec, low, high):
    """Mean output and half cycle of a clamped output, from a first guess of the mean and ripple.

    A pass may fall short of the clamp's level while the mean is still
    moving; the settled one must reach it.
    """
    overshoot = 0.0
    for _ in range(CLAMP_PASSES):
        result = half_cycle(parameters, source, load, vrec, low, high, overshoot, clamped=True)
        change = (abs(result.mean_v - vrec) + abs(result.low_v - low) + abs(result.high_v - high)
                  + abs(result.overshoot_v - overshoot))
        if change < 1e-7:
            if result.shortfall_v > CLAMP_SHORTFALL_V:
                raise ModelError(f"the output falls {result.shortfall_v * 1e3:.3g} mV short of the clamp "
                                 f"at {vrec:.4g} V")
            return vrec, result
        vrec, low, high, overshoot = result.mean_v, result.low_v, result.high_v, result.overshoot_v
    raise ModelError(f"the clamped output did not settle in {CLAMP_PASSES} passes")


def net_current(parameters, source, load, vrec):
    """Mean current left for Crec at an output held at vrec, with its settled half cycle."""
    result = settle(parameters, source, load, vrec)
    draw = vrec / load.rrec + float(parameters.quiescent_a(vrec))
    return 2 * source.freq * result.output_c - draw, result


def solve(parameters, source=Source(), load=Load()):
    """Steady state: the output at which each half cycle's charge feeds the load and the draw.

    Where that output's ripple would reach the clamp's level, the output is
    clamped instead, and the shunt takes the surplus.
    """
    def surplus(vrec):
        return net_current(parameters, source, load, vrec)

    level = parameters.clamp_v
    low = max(parameters.quiescent_a.x[0], parameters.pfet.supply[0], parameters.combiner.supply[0])
    high = min(lossless_output(source, load) * 1.05, parameters.quiescent_a.x[-1],
               parameters.pfet.supply[-1], parameters.combiner.supply[-1], level)
    if low >= high:
        raise ModelError(f"no output between {low:.3g} and {high:.3g} V lies inside the tables")
    if surplus(low)[0] <= 0:
        raise ModelError(f"the rectifier cannot hold even {low:.3g} V")
    above, result = surplus(high)
    if above > 0:
        if high < level:
            raise ModelError(f"the output would exceed {high:.3g} V, beyond the tables or the lossless bridge")
        return clamped_figures(parameters, source, load, result)
    for _ in range(BISECTION_STEPS):
        middle = 0.5 * (low + high)
        if surplus(middle)[0] > 0:
            low = middle
        else:
            high = middle
    vrec = 0.5 * (low + high)
    result = settle(parameters, source, load, vrec)
    if result.top_v > level:
        return clamped_figures(parameters, source, load, result)
    return figures(parameters, source, load, vrec, result)


def clamped_figures(parameters, source, load, unclamped):
    """Figures of a clamped output, refused where the shunt cannot sink the surplus.

    The unclamped half cycle whose top passed the clamp's level gives the
    first guess: its ripple, moved down until its top sits at the level.
    """
    shift = parameters.clamp_v - unclamped.top_v
    vrec, result = settle_clamped(parameters, source, load, unclamped.mean_v + shift,
                                  unclamped.low_v + shift, unclamped.high_v + shift)
    shunt = float(parameters.clamp_shunt_a(parameters.clamp_v))
    if result.clamp_peak_a > shunt:
        raise ModelError(f"the clamp's shunt sinks {shunt * 1e3:.3g} mA at {parameters.clamp_v:.4g} V, "
                         f"less than the {result.clamp_peak_a * 1e3:.3g} mA surplus")
    return figures(parameters, source, load, vrec, result)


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
            "clamped": 0.0 if math.isnan(result.clamp_start) else 1.0,
            "vrec_top_v": result.top_v, "vrec_low_v": result.bottom_v,
            "clamp_ua": 2 * source.freq * result.clamp_c * 1e6,
            "losses_pct": shares}
