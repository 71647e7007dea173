from dataclasses import dataclass, field

import numpy as np

from .measure import MeasureError, code_from_bits, edges, energy, rounds_above

BENCH_CLOCK_NS = 50.0
SLOT_CLOCKS = 10
CODE_BITS = 8

# The code register takes the count on the bench clock edge after start
# falls, so the code is read a little after that edge.
CAPTURE_CLOCKS = 1
READ_AFTER_CAPTURE_NS = 5.0


@dataclass
class Conversion:
    start: float
    done: float
    launches: np.ndarray
    vsense: np.ndarray
    vlow: np.ndarray
    won_pulses: int
    code: int | None = None
    valid: bool | None = None
    invalid: bool | None = None
    energy: float | None = None
    slot_start: float | None = None
    extras: dict = field(default_factory=dict)

    @property
    def tconv(self):
        return self.done - self.start

    @property
    def rounds(self):
        """Rounds that the sensed node took to fall to the reference, from the waveform."""
        return rounds_above(self.vsense, self.vlow)

    @property
    def vhigh(self):
        return float(self.vsense[0])

    @property
    def vlow_deciding(self):
        return float(self.vlow[-1])

    @property
    def vsense_deciding(self):
        return float(self.vsense[-1])

    @property
    def round_times(self):
        return np.diff(self.launches)

    @property
    def k_rounds(self):
        won = min(self.won_pulses, len(self.vsense) - 1)
        return 1.0 - self.vsense[1 : won + 1] / self.vsense[:won]


def supply(wave):
    """Final core supply, read off the vdd node."""
    level = float(wave["vdd"][-1])
    if not 0.5 < level < 2.0:
        raise MeasureError(f"core supply reads {level} V at the end of the run")
    return level


def total_power(wave):
    """Power delivered by the core supply, the rail source and the reference source."""
    return -(wave["vdd"] * wave["i(vdd)"]
             + wave["rail_src"] * wave["i(vrail)"]
             + wave["vlow_src"] * wave["i(vlow)"])


def timed_out(time, launches, vsense, start, end):
    """What a conversion that never ended did: its clk launches, mean round and vsense."""
    launched = launches[(launches > start) & (launches < end)]
    if len(launched) < 2:
        return f": {len(launched)} clk launches after it"
    level = np.interp([launched[0], launched[-1]], time, vsense)
    return (f": {len(launched)} clk launches from {launched[0] * 1e9:.1f} to {launched[-1] * 1e9:.1f} ns,"
            f" mean round {np.mean(np.diff(launched)) * 1e9:.3f} ns,"
            f" vsense {level[0]:.4f} V at the first and {level[1]:.4f} V at the last")


def won_widths(wave, conversion):
    """Width at half swing of each won pulse that rises inside the conversion."""
    time = wave.time
    vdd = supply(wave)
    rises = edges(time, wave["won"], vdd, "rise")
    falls = edges(time, wave["won"], vdd, "fall")
    widths = []
    for rise in rises[(rises > conversion.start) & (rises < conversion.done)]:
        after = falls[falls > rise]
        if len(after) == 0:
            raise MeasureError(f"the won pulse that rose at {rise * 1e9:.3f} ns never fell")
        widths.append(after[0] - rise)
    return np.array(widths)


def sample_offset(wave, conversion):
    """vsense at the first launch minus the rail as the switch opens, at the last fall of sample
    before the conversion's start."""
    time = wave.time
    falls = edges(time, wave["sample"], supply(wave), "fall")
    falls = falls[falls < conversion.start]
    if len(falls) == 0:
        raise MeasureError(f"sample never fell before the start at {conversion.start * 1e9:.1f} ns")
    level = float(np.interp(falls[-1], time, wave["vrail"]))
    if not 0 < level < 2.0:
        raise MeasureError(f"the rail reads {level} V as sample falls at {falls[-1] * 1e9:.1f} ns")
    return conversion.vhigh - level


def find_conversions(wave, core="xcore", with_logic=True):
    """Every conversion of a run: from each rising start to the done that follows it."""
    time = wave.time
    vdd = supply(wave)
    starts = edges(time, wave["start"], vdd, "rise")
    if len(starts) == 0:
        raise MeasureError("start never rose")
    start_falls = edges(time, wave["start"], vdd, "fall")
    dones = edges(time, wave["done"], vdd, "rise")
    launches = edges(time, wave[f"{core}.xfront.clk"], vdd, "rise")
    wins = edges(time, wave["won"], vdd, "rise")
    samples = edges(time, wave["sample"], vdd, "rise")

    found = []
    for index, start in enumerate(starts):
        end = starts[index + 1] if index + 1 < len(starts) else time[-1]
        done = dones[(dones > start) & (dones < end)]
        if len(done) == 0:
            raise MeasureError(f"done never rose after the start at {start * 1e9:.1f} ns"
                               + timed_out(time, launches, wave[f"{core}.vsense"], start, end))
        done = done[0]
        launched = launches[(launches > start) & (launches < done)]
        if len(launched) == 0:
            raise MeasureError(f"no clk launch before the done at {done * 1e9:.1f} ns")
        conversion = Conversion(
            start=start,
            done=done,
            launches=launched,
            vsense=np.interp(launched, time, wave[f"{core}.vsense"]),
            vlow=np.interp(launched, time, wave["vlow_int"]),
            won_pulses=int(np.count_nonzero((wins > start) & (wins < done))),
        )

        if with_logic:
            stops = start_falls[(start_falls > done) & (start_falls < end)]
            if len(stops) == 0:
                raise MeasureError(f"start never fell after the done at {done * 1e9:.1f} ns")
            moment = stops[0] + (CAPTURE_CLOCKS * BENCH_CLOCK_NS + READ_AFTER_CAPTURE_NS) * 1e-9
            if moment > time[-1]:
                raise MeasureError("the run ends before the code is captured")
            levels = [np.interp(moment, time, wave[f"code{bit}"]) for bit in range(CODE_BITS)]
            conversion.code = code_from_bits(levels, vdd)
            conversion.valid = code_from_bits([np.interp(moment, time, wave["valid"])], vdd) == 1
            conversion.invalid = code_from_bits([np.interp(moment, time, wave["invalid"])], vdd) == 1

        slot = samples[samples < start]
        if len(slot):
            conversion.slot_start = slot[-1]
            stop = slot[-1] + SLOT_CLOCKS * BENCH_CLOCK_NS * 1e-9
            if stop <= time[-1] and "i(vdd)" in wave:
                conversion.energy = energy(time, total_power(wave), slot[-1], stop)
        found.append(conversion)
    return found
